operating points of the preamplifier's devices, for the hand calculation
.include "build/comparator/preamp.spice"
.include "build/comparator/bench.param"

xdut vdd 0 inp inn vbp eq eqb pre_p pre_n preamp
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}
veq eq 0 0
veqb eqb 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9

.control
set num_threads=1
op
let in1p_id = abs(@m.xdut.xin1p.msky130_fd_pr__pfet_g5v0d10v5[id])
let in1p_gm = @m.xdut.xin1p.msky130_fd_pr__pfet_g5v0d10v5[gm]
let in1p_gds = @m.xdut.xin1p.msky130_fd_pr__pfet_g5v0d10v5[gds]
echo "in1p_id = $&in1p_id"
echo "in1p_gm = $&in1p_gm"
echo "in1p_gds = $&in1p_gds"
let load1p_id = abs(@m.xdut.xload1p.msky130_fd_pr__nfet_g5v0d10v5[id])
let load1p_gm = @m.xdut.xload1p.msky130_fd_pr__nfet_g5v0d10v5[gm]
let load1p_gds = @m.xdut.xload1p.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "load1p_id = $&load1p_id"
echo "load1p_gm = $&load1p_gm"
echo "load1p_gds = $&load1p_gds"
let in2p_id = abs(@m.xdut.xin2p.msky130_fd_pr__pfet_g5v0d10v5[id])
let in2p_gm = @m.xdut.xin2p.msky130_fd_pr__pfet_g5v0d10v5[gm]
let in2p_gds = @m.xdut.xin2p.msky130_fd_pr__pfet_g5v0d10v5[gds]
echo "in2p_id = $&in2p_id"
echo "in2p_gm = $&in2p_gm"
echo "in2p_gds = $&in2p_gds"
let load2p_id = abs(@m.xdut.xload2p.msky130_fd_pr__nfet_g5v0d10v5[id])
let load2p_gm = @m.xdut.xload2p.msky130_fd_pr__nfet_g5v0d10v5[gm]
let load2p_gds = @m.xdut.xload2p.msky130_fd_pr__nfet_g5v0d10v5[gds]
echo "load2p_id = $&load2p_id"
echo "load2p_gm = $&load2p_gm"
echo "load2p_gds = $&load2p_gds"
.endc
.end
