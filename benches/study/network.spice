* plates of 200 fF cap_mim_m3_1, top plate (c0) on the latch side, into 20 fF
* that stands for the latch input; auto-zero nfets from vrst close until taz
xcp lat_p pre_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcn lat_n pre_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
clp lat_p 0 20f
cln lat_n 0 20f
xazp lat_p az vrst 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
xazn lat_n az vrst 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5
vrst vrst 0 {vdd/2}
vaz az 0 pwl(0 {vdd*switching} {taz-1n} {vdd*switching} {taz} 0)
