preamplifier input noise by the noise bench's method
* the candidate with its bias and eq drive, and the plate network, go below
* this title; every switch is held off
.param taz=400n tstep=500n fclk=44meg tclk={1/fclk} switching=0 edge=10n
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

* pre_p - pre_n on a top-level net, because ngspice 45 aborts .noise whose
* output names a net inside an instance
eout out 0 pre_p pre_n 1
iprobe 0 lat_p dc 0 ac 0

.control
set num_threads=1
op
let current_ua = i(vsense) * 1e6
echo "current_ua = $&current_ua"

* gain, stage gains and plate division at 10 kHz
ac lin 1 10k 10k
let gain = mag(v(out))
let alpha = mag(v(lat_p) - v(lat_n)) / gain
let gain1 = mag(v(mid_p) - v(mid_n))
echo "gain = $&gain"
echo "gain1 = $&gain1"
echo "alpha = $&alpha"
let transfer = v(lat_p) / v(pre_p)
set gain_plot = $curplot

* plate capacitance from a current into lat_p with the inputs at rest
alter vinp ac = 0
alter vinn ac = 0
alter iprobe ac = 1
ac lin 1 10k 10k
let transfer = {$gain_plot}.transfer
let coupling = mag(1 / (j(2 * pi * 1e4) * (v(lat_p) / transfer - v(pre_p))))
let c_plate_ff = coupling / mag(transfer) * 1e15
set c_plate = "$&c_plate_ff"
echo "c_plate_ff = $&c_plate_ff"
alter iprobe ac = 0
alter vinp ac = 0.5
alter vinn ac = -0.5

noise v(out) vinp dec 20 10k 10g
let output_uv = onoise_total * 1e6
echo "output_uv = $&output_uv"
let gain = {$gain_plot}.gain
let alpha = {$gain_plot}.alpha
let white = 2 * (onoise_total / gain) * (onoise_total / gain)
let plate = 2 * 1.380649e-23 * kelvin / ($c_plate * 1e-15) / (gain * alpha) / (gain * alpha)
let noise_uv = sqrt(white + plate) * 1e6
let plate_uv = sqrt(plate) * 1e6
echo "plate_uv = $&plate_uv"
echo "noise_uv = $&noise_uv"
.endc
.end
