comparator kickback into 20 kohm sources
.param vcm=0.9
.include "$ROOT/build/comparator/bench.param"
.include "$ROOT/build/comparator/sequencer.spice"
.param tclk={tclk_fast}

xdut vdd 0 inp inn vbp az eq clk out comparator
cout out 0 20f
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}

* steps 0 and 1: a static 0.5 mV difference; steps 2 to 5: inn's source
* steps by 75 mV across the trip point while inp's is still; steps 7 to 10:
* inp's source does the same while inn's is still. inp - inn in mV:
* +0.5, +0.5, -74.5, +0.5, -74.5, +0.5, +0.5 | -74.5, +0.5, +75.5, -0.5
* the schematic's trip point is taken as zero (no mismatch)
.param edge=10n
rsp inp sp 20k
rsn inn sn 20k
vsn sn 0 pwl(0 {vcm} {taz} {vcm} {taz+edge} {vcm-0.0005}
+ {taz+2*tstep} {vcm-0.0005} {taz+2*tstep+edge} {vcm+0.0745}
+ {taz+3*tstep} {vcm+0.0745} {taz+3*tstep+edge} {vcm-0.0005}
+ {taz+4*tstep} {vcm-0.0005} {taz+4*tstep+edge} {vcm+0.0745}
+ {taz+5*tstep} {vcm+0.0745} {taz+5*tstep+edge} {vcm-0.0005})
vsp sp 0 pwl(0 {vcm} {taz+7*tstep} {vcm} {taz+7*tstep+edge} {vcm-0.075}
+ {taz+8*tstep} {vcm-0.075} {taz+8*tstep+edge} {vcm}
+ {taz+9*tstep} {vcm} {taz+9*tstep+edge} {vcm+0.075}
+ {taz+10*tstep} {vcm+0.075} {taz+10*tstep+edge} {vcm-0.001})

.control
set num_threads=1
* every window opens 10 ns before az falls, so the auto-zero release is in
* it; inn's source moves by 0.5 mV over 10 ns at taz, whose lag of a few
* tens of uV through 20 kohm is counted as kickback
let static_from = taz - 10n
let static_to = taz + 2 * tstep
let inp_from = taz - 10n
let inp_to = taz + 7 * tstep
let inn_from = taz + 6 * tstep
let inn_to = taz + 11 * tstep
set stop = "$&inn_to"
let whole = 0
let linear = 0

* both edges of the clock band, then the linear part with az, eq and clk
* held low at the fast edge
foreach run 1 2 3
  if $run = 1
    alterparam tclk = $&tclk_fast
  end
  if $run = 2
    alterparam tclk = $&tclk_slow
  end
  if $run = 3
    alterparam tclk = $&tclk_fast
    alterparam switching = 0
  end
  reset
  tran 0.2n $stop 0 0.5n
  let still_p = abs(v(inp) - v(sp))
  let still_n = abs(v(inn) - v(sn))
  meas tran static_p max still_p from=static_from to=static_to
  meas tran static_n max still_n from=static_from to=static_to
  meas tran kick_p max still_p from=inp_from to=inp_to
  meas tran kick_n max still_n from=inn_from to=inn_to
  let one = (static_p + static_n + abs(static_p - static_n)) / 2
  let two = (kick_p + kick_n + abs(kick_p - kick_n)) / 2
  let kick = (one + two + abs(one - two)) / 2 * 1000
  echo "kickback_mv_$run = $&kick"
  if $run < 3
    let whole = (whole + kick + abs(whole - kick)) / 2
  else
    let linear = kick
  end
end
echo "kickback_mv = $&whole"
echo "kickback_linear_mv = $&linear"
.endc
.end
