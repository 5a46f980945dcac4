preamplifier kickback into 20 kohm sources
* the candidate with its bias and eq drive, and the plate network, go below
* this title
.param taz=400n tstep=500n fclk=44meg tclk={1/fclk} switching=1 edge=10n
.csparam taz={taz} tstep={tstep}

* inn's source steps while inp's is still (steps 1 to 5), then inp's steps
* while inn's is still (steps 6 to 9); differences inp - inn in mV:
* +0.5, +74.5, -0.5, -74.5, +0.5 | -73.5, +0.5, +74.5, -0.5
rsp inp sp 20k
rsn inn sn 20k
vsn sn 0 pwl(0 {vcm} {taz} {vcm} {taz+edge} {vcm-0.0005}
+ {taz+tstep} {vcm-0.0005} {taz+tstep+edge} {vcm-0.0745}
+ {taz+2*tstep} {vcm-0.0745} {taz+2*tstep+edge} {vcm+0.0005}
+ {taz+3*tstep} {vcm+0.0005} {taz+3*tstep+edge} {vcm+0.0745}
+ {taz+4*tstep} {vcm+0.0745} {taz+4*tstep+edge} {vcm-0.0005})
vsp sp 0 pwl(0 {vcm} {taz+5*tstep} {vcm} {taz+5*tstep+edge} {vcm-0.074}
+ {taz+6*tstep} {vcm-0.074} {taz+6*tstep+edge} {vcm}
+ {taz+7*tstep} {vcm} {taz+7*tstep+edge} {vcm+0.074}
+ {taz+8*tstep} {vcm+0.074} {taz+8*tstep+edge} {vcm-0.001})

.control
set num_threads=1
let first = taz
let middle = taz + 5 * tstep
let last = taz + 9 * tstep
set first = "$&first"
set middle = "$&middle"
set last = "$&last"

* the figure, then the linear part with az and eq held low, then 1 ns edges
foreach run 1 2 3
  if $run = 2
    alterparam switching=0
    reset
  end
  if $run = 3
    alterparam switching=1
    alterparam edge=1n
    reset
  end
  * at most 0.5 ns a step: 4.5 times faster than at the print step of 0.1 ns, and
  * up to 0.025 mV higher on the extracted preamplifier at tt and ff_hot
  tran 0.1n $last 0 0.5n
  let still_p = abs(v(inp) - v(sp))
  let still_n = abs(v(inn) - v(sn))
  meas tran kick_p max still_p from=$first to=$middle
  meas tran kick_n max still_n from=$middle to=$last
  let kick = (kick_p + kick_n + abs(kick_p - kick_n)) / 2 * 1000
  if $run = 1
    echo "kickback_mv = $&kick"
  end
  if $run = 2
    echo "kickback_linear_mv = $&kick"
  end
  if $run = 3
    echo "kickback_1ns_mv = $&kick"
  end
end
.endc
.end
