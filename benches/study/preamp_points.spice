unit devices of the preamplifier at their bias
* pair unit at 0.375 uA, the first stage's 1.5 uA per side over four units
xpair gpair gpair vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1
ipair gpair 0 0.375u

* first-stage load unit at 0.5 uA, the diode's 1 uA over two units
xload1 gload1 gload1 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=3
iload1 vdd gload1 0.5u

* second-stage load unit at 0.25 uA
xload2 gload2 gload2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4
iload2 vdd gload2 0.25u

* tail unit at the reference current
xtail gtail gtail vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
itail gtail 0 0.5u

vdd vdd 0 {vdd}

.control
set num_threads=1
op
let pair_gm_id = @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[gm] / @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[id]
let pair_gds_id = @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[gds] / @m.xpair.msky130_fd_pr__pfet_g5v0d10v5[id]
let pair_vsg = v(vdd) - v(gpair)
let load1_gm_id = @m.xload1.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xload1.msky130_fd_pr__nfet_g5v0d10v5[id]
let load1_gds_id = @m.xload1.msky130_fd_pr__nfet_g5v0d10v5[gds] / @m.xload1.msky130_fd_pr__nfet_g5v0d10v5[id]
let load1_vgs = v(gload1)
let load2_gm_id = @m.xload2.msky130_fd_pr__nfet_g5v0d10v5[gm] / @m.xload2.msky130_fd_pr__nfet_g5v0d10v5[id]
let load2_gds_id = @m.xload2.msky130_fd_pr__nfet_g5v0d10v5[gds] / @m.xload2.msky130_fd_pr__nfet_g5v0d10v5[id]
let load2_vgs = v(gload2)
let tail_vsg = v(vdd) - v(gtail)
let tail_vdsat = @m.xtail.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
print pair_gm_id pair_gds_id pair_vsg load1_gm_id load1_gds_id load1_vgs load2_gm_id load2_gds_id load2_vgs tail_vsg tail_vdsat
.endc
.end
