preamplifier headroom at the ends of the input range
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
* saturation margin |vds| - |vdsat| of every device in the signal path, in mV
foreach level 0.3 1.5
  alter vinp dc = $level
  alter vinn dc = $level
  op
  let tail1 = (abs(@m.xdut.xtail1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xtail1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let in1 = (abs(@m.xdut.xin1p.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xin1p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let tail2 = (abs(@m.xdut.xtail2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xtail2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let in2 = (abs(@m.xdut.xin2p.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xin2p.msky130_fd_pr__pfet_g5v0d10v5[vdsat])) * 1000
  let common = v(xdut.cs1)
  let middle = v(xdut.mid_p)
  echo "margin_tail1_$level = $&tail1"
  echo "margin_in1_$level = $&in1"
  echo "margin_tail2_$level = $&tail2"
  echo "margin_in2_$level = $&in2"
  echo "cs1_$level = $&common"
  echo "mid_$level = $&middle"
end
.endc
.end
