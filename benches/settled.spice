comparator settled fraction of the plates at the strobe, latch held off
.param vcm=0.9
.include "$ROOT/build/comparator/bench.param"
.include "$ROOT/build/comparator/sequencer.spice"
.param tclk={tclk_fast}
.csparam tclk={tclk}

xdut vdd 0 inp inn vbp az eq clk out comparator
cout out 0 20f
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}

* inp - inn: 75 mV below, 0.5 mV above, 75 mV above, 0.5 mV below, with the
* strobe held off so that the latch does not disturb the plates
.param edge=10n
vinn inn 0 {vcm}
vinp inp 0 pwl(0 {vcm} {taz} {vcm} {taz+edge} {vcm-0.075}
+ {taz+tstep} {vcm-0.075} {taz+tstep+edge} {vcm+0.0005}
+ {taz+2*tstep} {vcm+0.0005} {taz+2*tstep+edge} {vcm+0.075}
+ {taz+3*tstep} {vcm+0.075} {taz+3*tstep+edge} {vcm-0.0005})

.control
set num_threads=1
alterparam strobing = 0
reset
let stop = taz + 4 * tstep
set stop = "$&stop"
tran 0.1n $stop
let lat = v(xdut.lat_p) - v(xdut.lat_n)
let strobe = nstrobe * tclk
let least = 1e9
foreach step 1 3
  let start = taz + $step * tstep
  let at_strobe = start + strobe
  let at_end = start + tstep - 1n
  meas tran lat_strobe find lat at=at_strobe
  meas tran lat_end find lat at=at_end
  let settled = lat_strobe / lat_end
  let least = (least + settled - abs(least - settled)) / 2
end
echo "settled = $&least"
.endc
.end
