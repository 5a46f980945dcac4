startup: vdd ramps from 0 in 1 us with en tied to it; time from the end of the ramp to the fourth rising edge of out
vvdd vdd 0 pwl(0 0 1u {vdd})
xdut vdd 0 vdd out ring_oscillator
cout out 0 20f
.control
set num_threads=1
tran 0.25n 3.2u
let edge = 11e-6
meas tran edge when v(out)={vdd/2} rise=4 td=1u
let startup = 1e9 * (edge - 1u)
echo "startup_ns = $&startup"
.endc
.end
