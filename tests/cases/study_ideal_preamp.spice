* an ideal preamplifier for the bench tests: gain 20 and one pole of 20 ns,
* its output reset to balance while eq is high, around 1.5 V
eamp x 0 inp inn 20
ramp x y 20k
camp y 0 1p
sreset y 0 eq 0 reset_switch
.model reset_switch sw vt=1.5 vh=0 ron=1 roff=1e12
epre_p pre_p 0 value={1.5 + v(y) / 2}
epre_n pre_n 0 value={1.5 - v(y) / 2}
veq eq 0 pulse(0 {vdd*switching} {taz} 1n 1n {tclk/2-1n} {tstep})
vsense vdd 0 {vdd}
.control
set vos3 = PLANTED
.endc
