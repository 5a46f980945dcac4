osc: the ring oscillator with its bias settled, ten periods of out
vvdd vdd 0 {vdd}
ven en 0 {vdd}
xdut vdd 0 en out ring_oscillator
cout out 0 20f

* en is high in the operating point, so the bias starts where it settles;
* n1 held low there starts the ring at full swing
.ic v(xdut.n1)=0

.control
set num_threads=1
tran 0.25n 0.8u
meas tran t1 when v(out)={vdd/2} rise=1 td=0.1u
meas tran t2 when v(out)={vdd/2} rise=11 td=0.1u
meas tran tf when v(out)={vdd/2} fall=1 td=$&t1
let freq = 10 / (t2 - t1) / 1e6
let duty = 100 * (tf - t1) * 10 / (t2 - t1)
meas tran supply avg i(vvdd) from=$&t1 to=$&t2
let current = -1e6 * supply
meas tran startup_node max v(xdut.su) from=$&t1 to=$&t2
let node = 1e3 * startup_node
echo "freq_mhz = $&freq"
echo "duty_pct = $&duty"
echo "current_ua = $&current"
echo "startup_node_mv = $&node"
.endc
.end
