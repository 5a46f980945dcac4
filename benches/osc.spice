osc: the ring oscillator running from 0.6 us, with its start-up node
vvdd vdd 0 {vdd}
ven en 0 pwl(0 0 10n 0 11n {vdd})
xdut vdd 0 en out ring_oscillator
cout out 0 20f
.control
set num_threads=1
tran 0.25n 1.6u
meas tran t1 when v(out)={vdd/2} rise=1 td=0.6u
meas tran t2 when v(out)={vdd/2} rise=11 td=0.6u
meas tran tf when v(out)={vdd/2} fall=1 td=$&t1
let freq = 10 / (t2 - t1) / 1e6
let duty = 100 * (tf - t1) * 10 / (t2 - t1)
meas tran supply avg i(vvdd) from=0.6u to=1.6u
let current = -1e6 * supply
meas tran startup_node max v(xdut.su) from=0.6u to=1.6u
let node = 1e3 * startup_node
echo "freq_mhz = $&freq"
echo "duty_pct = $&duty"
echo "current_ua = $&current"
echo "startup_node_mv = $&node"
.endc
.end
