comparator supply current over a whole conversion
.param vcm=0.9
.include "$ROOT/build/comparator/bench.param"
.include "$ROOT/build/comparator/sequencer.spice"
.param tclk={tclk_fast}

xdut vdd_dut 0 inp inn vbp az eq clk out comparator
cout out 0 20f
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}
vsense vdd vdd_dut 0

* the input toggles by 10 mV around the reference every step, so out does too
vinn inn 0 {vcm}
vinp inp 0 pulse({vcm+0.005} {vcm-0.005} {taz+tstep} 10n 10n {tstep-10n} {2*tstep})

.control
set num_threads=1
let stop = taz + 24 * tstep
set stop = "$&stop"
let worst = 0
foreach run 1 2
  if $run = 1
    set edge = fast
    alterparam tclk = $&tclk_fast
  else
    set edge = slow
    alterparam tclk = $&tclk_slow
  end
  reset
  tran 0.2n $stop
  meas tran supply avg i(vsense) from=0 to=$stop
  let current_ua = supply * 1e6
  echo "current_ua_$edge = $&current_ua"
  let worst = (worst + current_ua + abs(worst - current_ua)) / 2
end
echo "current_ua = $&worst"
.endc
.end
