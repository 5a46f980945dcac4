drain capacitance per um of width, from the admittance at 1 MHz
vd dn 0 dc 0.9 ac 1
xn dn 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 pd=20
vd0 dn0 0 dc 0.9 ac 1
xn0 dn0 0 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1
vw w 0 {vdd}
vdp dp 0 dc 1.0 ac 1
xp dp w w w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 pd=20
vdp0 dp0 0 dc 1.0 ac 1
xp0 dp0 w w w sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.control
set num_threads=1
ac lin 1 1meg 1meg
let cn = abs(imag(i(vd)))/(2*pi*1e6)/10
let cn0 = abs(imag(i(vd0)))/(2*pi*1e6)/10
let cp = abs(imag(i(vdp)))/(2*pi*1e6)/10
let cp0 = abs(imag(i(vdp0)))/(2*pi*1e6)/10
let nfet_junction = cn - cn0
let pfet_junction = cp - cp0
echo "nfet_overlap = $&cn0"
echo "nfet_junction = $&nfet_junction"
echo "pfet_overlap = $&cp0"
echo "pfet_junction = $&pfet_junction"
.endc
.end
