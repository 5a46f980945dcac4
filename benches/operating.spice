comparator operating point of the first stage
.param vcm=0.9
.include "$ROOT/build/comparator/bench.param"

xdut vdd 0 inp inn vbp az eq clk out comparator
cout out 0 20f
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}

* auto-zero closed, both inputs at the level
vaz az 0 {vdd}
veq eq 0 0
vclk clk 0 0
vinp inp 0 {vcm}
vinn inn 0 {vcm}

.control
set num_threads=1
op

* the smaller source-drain voltage of the first pair's two sides, and the tail's
let pair_p = v(xdut.xpre.cs1) - v(xdut.xpre.mid_n)
let pair_n = v(xdut.xpre.cs1) - v(xdut.xpre.mid_p)
let vsd_pair1_mv = 1000 * (pair_p + pair_n - abs(pair_p - pair_n)) / 2
let vsd_tail1_mv = 1000 * (v(vdd) - v(xdut.xpre.cs1))
echo "vsd_pair1_mv = $&vsd_pair1_mv"
echo "vsd_tail1_mv = $&vsd_tail1_mv"
.endc
.end
