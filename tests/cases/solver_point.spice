one sized device at the gate voltage the solver gave
.param width=1 length=1 units=1 gate=1
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l={length} mult={units} m={units}
vd d 0 {vdd/2}
vg g 0 {gate}
.control
set num_threads=1
op
let current = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[id]
let ratio = @m.xm.msky130_fd_pr__nfet_g5v0d10v5[gm] / current
echo "current = $&current"
echo "gm_id = $&ratio"
.endc
.end
