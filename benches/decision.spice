comparator decision time at 0.5 mV overdrive after a 75 mV step
.param vcm=0.9
.csparam vdd={vdd}
.include "$ROOT/build/comparator/bench.param"
.include "$ROOT/build/comparator/sequencer.spice"
.include "$ROOT/build/comparator/search.spice"
.param tclk={tclk_fast}

xdut vdd_dut 0 inp inn vbp az eq clk out comparator
cout out 0 20f

* column bias line and supplies
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}
vsense vdd vdd_dut 0

* the search in steps 0 to 10 finds the trip point; then, from the middle of
* its last interval: 75 mV below, 0.5 mV above, 75 mV above, 0.5 mV below
vinn inn 0 {vcm}
vtest test inn pwl(0 0 {search_end} 0
+ {search_end+tinput} {search_lsb/2-0.075} {search_end+tstep} {search_lsb/2-0.075}
+ {search_end+tstep+tinput} {search_lsb/2+0.0005} {search_end+2*tstep} {search_lsb/2+0.0005}
+ {search_end+2*tstep+tinput} {search_lsb/2+0.075} {search_end+3*tstep} {search_lsb/2+0.075}
+ {search_end+3*tstep+tinput} {search_lsb/2-0.0005})
* 100 ohm in series and 10 fF at the source, as in the offset bench
einp inpsrc test dac 0 1
rinp inpsrc inp 100
cinp inpsrc 0 10f

.control
set num_threads=1
let worst = 0
let least_settled = 1e9
let least_lat = 1e9
let half = vdd / 2
let first = search_end + tstep
let second = search_end + 3 * tstep
let stop = search_end + 4 * tstep + nstrobe * tclk_slow
set stop = "$&stop"

* fast edge of the clock band first, then the slow edge
foreach run 1 2
  if $run = 1
    set edge = fast
    let period = tclk_fast
  else
    set edge = slow
    let period = tclk_slow
  end
  set period = "$&period"
  alterparam tclk = $period
  reset
  tran 0.2n $stop 0 1n
  let strobe = nstrobe * $period
  let lat = v(xdut.lat_p) - v(xdut.lat_n)

  * trip point from the middle of the last interval of the search; the last
  * trial bit leaves the dac at the step after the search
  let end_search = search_end + 100n
  meas tran dac_end find v(dac) at=end_search
  let trip_mv = (dac_end + search_lsb / 2) * 1000
  echo "trip_mv_$edge = $&trip_mv"

  * a search that ends on its first or last code has not found the trip
  * point, so neither decision after it counts
  let half_codes = 2 ^ (search_bits - 1)
  let code = dac_end / search_lsb + half_codes
  let found_trip = (code gt 0.5) * (code lt 2 * half_codes - 1.5)
  let clipped = 1 - found_trip
  echo "search_clipped_$edge = $&clipped"

  * a step must start on the old side, cross vdd/2 within it, and hold until
  * the next strobe; anything else reads 500 ns
  foreach case 1 2
    if $case = 1
      let start = first
      let sense = 1
    else
      let start = second
      let sense = -1
    end
    let hold = start + tstep + strobe - 1n
    let window = (time ge start) * (time lt start + tstep)
    let across = sense * (v(out) - half) gt 0
    let reached = across * window
    let candidates = reached * time + (1 - reached)
    let crossing = vecmin(candidates)
    meas tran level_start find v(out) at=start
    meas tran level_hold find v(out) at=hold
    let before = sense * (level_start - half) lt 0
    let after = sense * (level_hold - half) gt 0
    let found = crossing lt 1
    let right = before * after * found * found_trip

    * the crossing between the last sample on the old side and the first on the new
    let reach = found * crossing + (1 - found) * (start + 1n)
    let earlier = (time lt reach) * (time ge start) * time
    let previous = vecmax(earlier)
    meas tran level_previous find v(out) at=previous
    meas tran level_reach find v(out) at=reach
    let step = level_reach - level_previous
    let share = (half - level_previous) / (step + (step eq 0))
    let crossing = previous + share * (reach - previous)
    let decision = right * (crossing - start) + (1 - right) * 500n
    let decision_ns = decision * 1e9
    echo "decision_ns_{$case}_$edge = $&decision_ns"
    let worst = (worst + decision + abs(worst - decision)) / 2

    * plates at the strobe against their value at the end of the step
    let at_strobe = start + strobe
    let at_end = start + tstep - 1n
    meas tran lat_strobe find lat at=at_strobe
    meas tran lat_end find lat at=at_end
    let settled = lat_strobe / lat_end
    let lat_mv = sense * lat_strobe * 1000
    echo "settled_{$case}_$edge = $&settled"
    echo "lat_strobe_mv_{$case}_$edge = $&lat_mv"
    let least_settled = (least_settled + settled - abs(least_settled - settled)) / 2
    let least_lat = (least_lat + lat_mv - abs(least_lat - lat_mv)) / 2
  end
end
let decision_ns = worst * 1e9
echo "decision_ns = $&decision_ns"
echo "lat_strobe_mv = $&least_lat"
echo "settled = $&least_settled"
.endc
.end
