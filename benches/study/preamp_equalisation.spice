preamplifier recovery with the stage outputs equalised at the step start
.param vcm=0.9 equalise=25n
.include "build/comparator/preamp_probe.spice"
.include "build/comparator/bench.param"

xdut vdd 0 inp inn vbp pre_p pre_n mid_p mid_n preamp_probe
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}

* equalising switches across both stages, closed for one pulse at the step start
xeq1 mid_p eq mid_n 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xeq2 pre_p eq pre_n 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
veq eq 0 pwl(0 0 500n 0 501n {vdd} {501n+equalise} {vdd} {502n+equalise} 0)

* plate load as in the recovery testbench
ccp pre_p lat_p 200f
ccn pre_n lat_n 200f
clp lat_p 0 20f
cln lat_n 0 20f
rlp lat_p 0 1g
rln lat_n 0 1g
cbp pre_p 0 15f
cbn pre_n 0 15f

vinp inp 0 {vcm}
vinn inn 0 pwl(0 {vcm+0.075} 500n {vcm+0.075} 501n {vcm-0.0005})

.control
set num_threads=1
tran 0.2n 1500n
let difference = v(pre_p) - v(pre_n)
meas tran settled find difference at=1499n
let target = 0.9 * settled
meas tran crossed when difference=target rise=last
let recovery_ns = (crossed - 501e-9) * 1e9
echo "recovery_ns = $&recovery_ns"
.endc
.end
