comparator residual offset after auto-zero, found at the end of the conversion
.param vcm=0.9
.include "$ROOT/build/comparator/bench.param"
* eq and clk rest from auto-zero until the search starts, because only
* leakage moves the charge on the floating plates in between: at tt the 40
* samples read within one step of the search of a conversion that strobes
* in every step, at half the cost
.include "$ROOT/build/comparator/sequencer_end.spice"
.include "$ROOT/build/comparator/search_end.spice"

* the fast edge of the clock band, where the equalisation residual is largest
.param tclk={tclk_fast}

xdut vdd 0 inp inn vbp az eq clk out comparator
cout out 0 20f
xref vbp vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w={ref_w} l={ref_l} mult={ref_m} m={ref_m}
iref vbp 0 {iref}
vdd vdd 0 {vdd}

* auto-zero at 0.9 V, then both inputs at vcm for the whole conversion; the
* search in the last eleven decision steps moves inp
vinn inn 0 pwl(0 0.9 {taz} 0.9 {taz+tinput} {vcm})
* 100 ohm in series and 10 fF at the source let ngspice follow the kick of
* the strobe edges on inp: the bare e source stopped runs at clk's falling
* edge with "timestep too small" on its branch in the kit's hsa mode
einp inpsrc inn dac 0 1
rinp inpsrc inp 100
cinp inpsrc 0 10f

* the plates' difference near the trip point is a few parts in 1e5 of their
* level, so the default relative tolerance of 1e-3 moves a sample by up to 17
* LSB; 5e-4 moves it by at most 3 LSB and the row's figure by 1.5 uV
.options reltol=5e-4

.control
set num_threads=1
let stop = search_end + 150n
set stop = "$&stop"
tran 1n $stop 0 10n

* what auto-zero stored, just before az falls
let stored = taz - 2n
meas tran pre_p_at find v(xdut.pre_p) at=stored
meas tran pre_n_at find v(xdut.pre_n) at=stored
let pre_stored_mv = (pre_p_at - pre_n_at) * 1000
echo "pre_stored_mv = $&pre_stored_mv"

* trip point from the middle of the search's last interval. A search that
* ends on its first or last code measured nothing, so it reads 1000 mV of
* its own sign, outside every limit
let final = search_end + 100n
meas tran dac_end find v(dac) at=final
let half_codes = 2 ^ (search_bits - 1)
let code = dac_end / search_lsb + half_codes
let clipped = (code lt 0.5) + (code gt 2 * half_codes - 1.5)
let sign = 2 * (dac_end gt 0) - 1
let offset_mv = (1 - clipped) * (dac_end + search_lsb / 2) * 1000 + clipped * sign * 1000
echo "search_clipped = $&clipped"
echo "offset_mv = $&offset_mv"
.endc
.end
