preamplifier residual offset with a planted series offset
* the candidate with its bias and eq drive, and the plate network, go below
* this title; the harness sets vos3, three sigma
* of the preamplifier's input offset
.param taz=400n tstep=500n fclk=44meg tclk={1/fclk} switching=1 edge=10n
.param vos=0 delta=2m strobe=3
.csparam taz={taz} tstep={tstep} tclk={tclk} delta={delta} strobe={strobe}

* the offset in series with inp; differences inp - inn in mV, each test level
* after a 75 mV step from below and from above:
* -75, +delta, -75, -delta, +75, +delta, +75, -delta
vos inp source {vos}
vsource source 0 {vcm}
vinn inn 0 pwl(0 {vcm} {taz} {vcm} {taz+edge} {vcm+0.075}
+ {taz+tstep} {vcm+0.075} {taz+tstep+edge} {vcm-delta}
+ {taz+2*tstep} {vcm-delta} {taz+2*tstep+edge} {vcm+0.075}
+ {taz+3*tstep} {vcm+0.075} {taz+3*tstep+edge} {vcm+delta}
+ {taz+4*tstep} {vcm+delta} {taz+4*tstep+edge} {vcm-0.075}
+ {taz+5*tstep} {vcm-0.075} {taz+5*tstep+edge} {vcm-delta}
+ {taz+6*tstep} {vcm-delta} {taz+6*tstep+edge} {vcm-0.075}
+ {taz+7*tstep} {vcm-0.075} {taz+7*tstep+edge} {vcm+delta})

.control
set num_threads=1
let last = taz + 8 * tstep
set last = "$&last"
set index = 0
foreach planted 0 $vos3 -$vos3
  alterparam vos = $planted
  reset
  tran 0.1n $last
  let lat = v(lat_p) - v(lat_n)

  * trip point by interpolation between +delta and -delta at the strobe
  foreach history 1 5
    let plus = taz + $history * tstep + strobe * tclk
    let minus = plus + 2 * tstep
    meas tran at_plus find lat at=$&plus
    meas tran at_minus find lat at=$&minus
    let slope = (at_plus - at_minus) / (2 * delta)
    let trip = delta - at_plus / slope
    set trip_$index = "$&trip"
    let next = $index + 1
    set index = "$&next"
  end
end
let vos3_mv = $vos3 * 1000
echo "vos3_mv = $&vos3_mv"
let trip_mv = ($trip_0 + $trip_1) / 2 * 1000
let memory_mv = ($trip_0 - $trip_1) / 2 * 1000
echo "trip_mv = $&trip_mv"
echo "memory_mv = $&memory_mv"
let residual_plus_mv = (($trip_2 - $trip_0) + ($trip_3 - $trip_1)) / 2 * 1000
let residual_minus_mv = (($trip_4 - $trip_0) + ($trip_5 - $trip_1)) / 2 * 1000
echo "residual_plus_mv = $&residual_plus_mv"
echo "residual_minus_mv = $&residual_minus_mv"
let residual_mv = (abs(residual_plus_mv) + abs(residual_minus_mv) + abs(abs(residual_plus_mv) - abs(residual_minus_mv))) / 2
echo "residual_mv = $&residual_mv"
.endc
.end
