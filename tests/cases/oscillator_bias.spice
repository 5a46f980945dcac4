beta multiplier of the ring oscillator alone, with an ideal mirror
xm1 vbn1 vbn1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 mult=1 m=1
xm2 d2 vbn1 sb 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 mult=4 m=4
xrb sb 0 0 sky130_fd_pr__res_generic_nd w=0.42 l=300
vd2 vdd d2 0
f1 vdd vbn1 vd2 1
vvdd vdd 0 {vdd}
rstart vdd vbn1 1e9
.control
set num_threads=1
op
print -i(vd2)
.endc
.end
