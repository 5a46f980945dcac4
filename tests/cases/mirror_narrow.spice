a narrow pfet mirrored from the bias unit
.param unit_w=3.72 unit_l=4 width=0.45
xref g g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={unit_w} l={unit_l} mult=1 m=1
iref g 0 0.5u
xm d g vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={width} l={unit_l} mult=1 m=1
vd d 0 1.5
vdd vdd 0 {vdd}
.control
set num_threads=1
op
let current = abs(@m.xm.msky130_fd_pr__pfet_g5v0d10v5[id])
echo "current = $&current"
.endc
.end
