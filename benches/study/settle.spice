preamplifier settling at the strobe after a single-slope step
* the candidate with its bias and eq drive, and the plate network, go below
* this title
.param taz=400n tstep=500n fclk=44meg tclk={1/fclk} switching=1 edge=10n
.csparam taz={taz} tstep={tstep} tclk={tclk}

* inn: 75 mV below the trip point, 0.5 mV above it, then the mirror
vinp inp 0 {vcm}
vinn inn 0 pwl(0 {vcm} {taz} {vcm} {taz+edge} {vcm+0.075}
+ {taz+tstep} {vcm+0.075} {taz+tstep+edge} {vcm-0.0005}
+ {taz+2*tstep} {vcm-0.0005} {taz+2*tstep+edge} {vcm-0.075}
+ {taz+3*tstep} {vcm-0.075} {taz+3*tstep+edge} {vcm+0.0005})

.control
set num_threads=1
tran 0.1n 2400n
let lat = v(lat_p) - v(lat_n)

* settled fraction at two and three clocks, against the end of the step
let rise = taz + tstep
let fall = taz + 3 * tstep
let rise_end = rise + tstep - 10n
let fall_end = fall + tstep - 10n
meas tran final_rise find lat at=$&rise_end
meas tran final_fall find lat at=$&fall_end
foreach clocks 2 3
  let rise_strobe = rise + $clocks * tclk
  let fall_strobe = fall + $clocks * tclk
  meas tran strobe_rise find lat at=$&rise_strobe
  meas tran strobe_fall find lat at=$&fall_strobe
  let up = strobe_rise / final_rise
  let down = strobe_fall / final_fall
  let settled = (up + down - abs(up - down)) / 2
  echo "settled_{$clocks} = $&settled"
end
let final_mv = (final_rise - final_fall - abs(final_rise + final_fall)) / 2 * 1000
echo "final_mv = $&final_mv"

* supply over the four steps
let start = taz
let stop = taz + 4 * tstep
meas tran supply avg i(vsense) from=$&start to=$&stop
let current_ua = supply * 1e6
echo "current_ua = $&current_ua"
.endc
.end
