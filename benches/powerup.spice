powerup: the first auto-zero after a 20 ns supply ramp, then four decisions at the band's slow edge
.param vcm=0.9 tramp=20n tinput=10n
.csparam vdd={vdd} tramp={tramp}
.include "$ROOT/build/comparator/bench.param"
.include "$ROOT/build/comparator/sequencer.spice"
.param tclk={tclk_slow}

xdut vdd_dut 0 inp inn vbp az eq clk out comparator
cout out 0 20f

* column bias line and supplies
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vsense vdd vdd_dut 0

* az is high from the start; after it falls, +74.5, -0.5, -74.5 and +0.5 mV
vinn inn 0 {vcm}
vtest test inn pwl(0 0 {taz} 0
+ {taz+tinput} 0.0745 {taz+tstep} 0.0745
+ {taz+tstep+tinput} -0.0005 {taz+2*tstep} -0.0005
+ {taz+2*tstep+tinput} -0.0745 {taz+3*tstep} -0.0745
+ {taz+3*tstep+tinput} 0.0005)
rinp test inp 100
cinp test 0 10f

.control
set num_threads=1
let half = vdd / 2
let sense = vector(4)
let sense[0] = 1
let sense[1] = -1
let sense[2] = -1
let sense[3] = 1

* az held 0.4 to 2.0 us after the ramp, every node from 0 V (uic)
let hold = 400n
let run = 1
while run le 9
  let taz_run = tramp + hold
  set taz_run = "$&taz_run"
  alterparam taz = $taz_run
  reset
  let stop = tramp + hold + 4 * tstep
  tran 0.2n $&stop 0 1n uic

  * each decision read at the end of its step
  let wrong = 0
  let step = 0
  while step lt 4
    let at_end = tramp + hold + (step + 1) * tstep - 1n
    meas tran level find v(out) at=$&at_end
    let right = sense[step] * (level - half) gt 0
    let wrong = wrong + 1 - right
    let step = step + 1
  end
  let hold_ns = hold * 1e9
  echo "hold_ns_$&run = $&hold_ns"
  echo "wrong_$&run = $&wrong"
  let hold = hold + 200n
  let run = run + 1
end
.endc
.end
