single devices at one bias, for the characterisation check
.param vgs=1.2 noise_vgs=1.0
vdd vdd 0 {vdd}

* nfet, source and bulk grounded, and with the source 1 V above the bulk
xn0 dn0 gn0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vdn0 dn0 0 {vdd/2}
vgn0 gn0 0 {vgs}
xn1 dn1 gn1 sn1 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vsn1 sn1 0 1.0
vdn1 dn1 0 {1.0 + vdd/2}
vgn1 gn1 0 {1.0 + vgs}

* pfet, source and bulk at vdd, and with the source 1 V below the bulk
xp0 dp0 gp0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
vdp0 dp0 0 {vdd/2}
vgp0 gp0 0 {vdd - vgs}
xp1 dp1 gp1 sp1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
vsp1 sp1 0 {vdd - 1.0}
vdp1 dp1 0 {vdd - 1.0 - vdd/2}
vgp1 gp1 0 {vdd - 1.0 - vgs}

* nfet for the noise point, drain current read by a 1 V/A transresistance
xq dq gq 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vdq dq 0 {vdd/2}
vgq gq 0 dc {noise_vgs} ac 1
hq oq 0 vdq 1

.control
set num_threads=1
op
let n_id = @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[id]
let n_gm = @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[gm]
let n_gds = @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[gds]
let n_cgg = @m.xn0.msky130_fd_pr__nfet_g5v0d10v5[cgg]
let n_vth_vsb1 = @m.xn1.msky130_fd_pr__nfet_g5v0d10v5[vth]
let p_id = @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[id]
let p_gm = @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[gm]
let p_gds = @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[gds]
let p_cgg = @m.xp0.msky130_fd_pr__pfet_g5v0d10v5[cgg]
let p_vth_vsb1 = @m.xp1.msky130_fd_pr__pfet_g5v0d10v5[vth]
let q_id = @m.xq.msky130_fd_pr__nfet_g5v0d10v5[id]
let q_gm = @m.xq.msky130_fd_pr__nfet_g5v0d10v5[gm]
echo "n_id = $&n_id"
echo "n_gm = $&n_gm"
echo "n_gds = $&n_gds"
echo "n_cgg = $&n_cgg"
echo "n_vth_vsb1 = $&n_vth_vsb1"
echo "p_id = $&p_id"
echo "p_gm = $&p_gm"
echo "p_gds = $&p_gds"
echo "p_cgg = $&p_cgg"
echo "p_vth_vsb1 = $&p_vth_vsb1"
echo "q_id = $&q_id"
echo "q_gm = $&q_gm"
noise v(oq) vgq dec 1 10k 10meg
setplot previous
let q_sid_10k = onoise_spectrum[0] * onoise_spectrum[0]
let q_sid_10m = onoise_spectrum[3] * onoise_spectrum[3]
echo "q_sid_10k = $&q_sid_10k"
echo "q_sid_10m = $&q_sid_10m"
.endc
.end
