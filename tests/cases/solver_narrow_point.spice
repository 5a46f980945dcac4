narrow devices at the table's bias, for the width and source-bulk checks
* nfet of 0.42/4 um, drain at vdd/2, gate swept for the voltage at 2 uA
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4
vdn dn 0 {vdd/2}
vgn gn 0 0

* pfet of 1/1 um with its source 2.5 V below the bulk, at |vgs| 1.5 V
xp dp gp sp vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1
vsp sp 0 {vdd - 2.5}
vdp dp 0 {vdd - 2.5 - vdd/2}
vgp gp 0 {vdd - 2.5 - 1.5}
vdd vdd 0 {vdd}

.control
set num_threads=1
save v(gn) @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id]
op
let p_id = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[id]
echo "p_id_vsb = $&p_id"
dc vgn 0.5 2.5 0.001
let n_id = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[id]
meas dc n_vgs find v(gn) when n_id=2e-6
echo "n_vgs_2ua = $&n_vgs"
.endc
.end
