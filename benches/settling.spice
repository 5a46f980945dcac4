settling: the clock after en rises on a settled supply, and after a 1 us supply ramp with en tied to vdd
.param ramp=0
.csparam vdd={vdd}
* the band's edges come from the sequencer include; its az, eq and clk
* sources drive nets that nothing here uses
.include "$ROOT/build/comparator/sequencer.spice"
.param tclk={tclk_fast}
vvdd vdd 0 pwl(0 {vdd*(1-ramp)} 1u {vdd})
ven en 0 pwl(0 0 10n {ramp*vdd*0.01} {ramp*1u+(1-ramp)*11n} {vdd})
xdut vdd 0 en out ring_oscillator
cout out 0 20f

.control
set num_threads=1
let half = vdd / 2
let slow_edge = 1 / tclk_slow
let fast_edge = 1 / tclk_fast

foreach run 1 2
  if $run = 1
    set case = en
    let start = 10n
    let stop = 3u
    alterparam ramp = 0
  else
    set case = power
    let start = 1u
    let stop = 4u
    alterparam ramp = 1
  end
  reset
  tran 0.25n $&stop

  * rising edges of out after the start
  let up = v(out) gt half
  let points = length(up)
  let rises = up[1, points - 1] * (1 - up[0, points - 2]) * (time[1, points - 1] gt start)
  let edges = mean(rises) * (points - 1) + 0.5
  let edges = floor(edges)
  let times = vector(edges)
  let k = 0
  while k lt edges
    let rise = k + 1
    meas tran edge when v(out)=$&half rise=$&rise td=$&start
    let times[k] = edge
    let k = k + 1
  end

  * the settled clock from the last ten periods, which must agree within
  * 0.5 percent; a run too short to settle voids itself on an unknown vector
  let final = 10 / (times[edges - 1] - times[edges - 11])
  let first_of_ten = 1 / (times[edges - 10] - times[edges - 11])
  let last_of_ten = 1 / (times[edges - 1] - times[edges - 2])
  let drift_pct = 100 * abs(first_of_ten / last_of_ten - 1)
  echo "drift_pct_$case = $&drift_pct"
  if drift_pct gt 0.5
    echo "Error: the clock still drifts over the last ten periods"
    let final = not_settled
  end

  * the last cycle outside 2 percent, outside the band and above its fast edge
  let settle = times[0]
  let inside = times[0]
  let below = times[0]
  let fastest = 1 / (times[1] - times[0])
  let greatest = 0
  let k = 0
  while k lt edges - 1
    let cycle = 1 / (times[k + 1] - times[k])
    let greatest = (greatest + cycle + abs(greatest - cycle)) / 2
    if abs(cycle / final - 1) gt 0.02
      let settle = times[k + 1]
      let fastest = greatest
    end
    if (cycle gt fast_edge) or (cycle lt slow_edge)
      let inside = times[k + 1]
    end
    if cycle gt fast_edge
      let below = times[k + 1]
    end
    let k = k + 1
  end
  let last = 1 / (times[edges - 1] - times[edges - 2])
  let never = (last gt fast_edge) or (last lt slow_edge)
  let settle_ns = 1e9 * (settle - start)
  let inside_ns = never * 10000 + (1 - never) * 1e9 * (inside - start)
  let below_ns = 1e9 * (below - start)
  let fastest_mhz = fastest / 1e6
  let final_mhz = final / 1e6
  echo "settle_ns_$case = $&settle_ns"
  echo "fastest_mhz_$case = $&fastest_mhz"
  echo "band_ns_$case = $&inside_ns"
  echo "fast_edge_ns_$case = $&below_ns"
  echo "final_mhz_$case = $&final_mhz"
end
.endc
.end
