Comparator
==========

The column comparator decides once per 500 ns step whether the signal input inp is above the reference input inn. It follows the comparator of Low-Power CMOS Image Sensor Based on Column-Parallel Single-Slope/SAR Quantization Scheme (section II-C): the two-stage preamplifier of the preamplifier page, two coupling capacitors at its outputs that store its offset during auto-zero, and a latch. The netlist is written by ``bin/pengm netlist comparator`` from the sizes of the equation set (comparator sizing page) into build/comparator/comparator.spice, and views/comparator.spice is a copy of it that sign-off compares with every build. How the sizes were reached is on the comparator design study page.

The coupling capacitors are cap_mim_m3_1 of 9.85 x 9.85 um (200 fF), with the top plate (c0) on the plates (lat_p, lat_n) and the bottom plate on the preamplifier's outputs (pre_p, pre_n). A plate capacitor of 3.01 x 3.01 um (20 fF) from each plate to vss holds the plates' common mode against the edges that reach them.

The plates drive an always-on pre-latch: a pfet pair in its own well (four fingers of 2.78/1 um a side) on a tail of two bias units, with nfet diode loads of 0.45/3 um. Two nfets of 0.42/2 um tie each plate to its own pre-latch drain while az is high, so during auto-zero each side of the pre-latch is a diode-connected pfet on its load, and the plates store the preamplifier's offset and the pre-latch's own. No clocked device touches the plates. An nfet of 0.42/1 um across the pre-latch outputs (pl_p, pl_n) is closed by eq together with the preamplifier's, which clears the previous decision from both.

The latch is a double-tail latch driven by the pre-latch: an nfet input pair of 1.68/1 um on pl_p and pl_n with a clocked nfet tail of 1.68/3 um, whose drains are precharged to vdd by pfets while clk is low, and a cross-coupled output stage with a clocked pfet of 0.42/2 um, held low through nfets that those drains drive. The clocked pfet is small because it feeds the output stage while the reset nfets still hold it, for as long as the input stage integrates. A nor set-reset latch holds the decision while the latch resets, with az as a third input of one gate so that out is low through auto-zero, and an inverter drives out. An inverter inside makes clkb for the output stage.

Ports
-----

======  =========  ============================================================
Port    Direction  Function
======  =========  ============================================================
vdd     supply     3.0 to 3.6 V
vss     ground
inp     input      signal input, common mode 0.3 to 1.5 V
inn     input      reference input (ramp or DAC), same range
vbp     input      gate bias of the tail mirrors from the column bias line
az      input      auto-zero, active high
eq      input      clears the second stage and the pre-latch while high
clk     input      latch strobe, evaluate while high
out     output     high when inp is above inn, held from one strobe to the next
======  =========  ============================================================

mid_p, mid_n, pre_p, pre_n, lat_p, lat_n, pl_p and pl_n are the nets that the benches probe.

Timing
------

Auto-zero takes 400 ns with both inputs at 0.9 V. az must be high whenever the comparator is not converting. After power-up it must stay high for at least 1.0 us after the supply has settled, because a fast supply ramp carries vbp up towards vdd, every tail stays off until the column bias pulls vbp back, and only then do the plates and the pre-latch charge to their auto-zero point. The conversion that follows has 24 steps of 500 ns, and every step but the sixteenth (the SAR array's sampling step) is a decision. The table gives one decision step, with T the sequencer clock and the strobe count n = 3 that the equation set emits.

==================  ===============  =====================================================
Time from the step  Signal           Event
==================  ===============  =====================================================
0                   inp or inn       new input level, a 10 ns linear edge
0                   eq               rises (1 ns edge)
T/2                 eq               falls, the second stage and the pre-latch are released
3 T                 clk              rises, the latch evaluates
3 T + a few ns      out              the new decision
250 ns              clk              falls, the latch resets and out holds
==================  ===============  =====================================================

The 1.0 us comes from the powerup bench (Testbenches) on the extracted netlist (``signoff sim signoff/comparator.toml powerup --corner C`` at tt, ss_cold and ff_cold, on the layout of commit eff0d40 with the bench as committed with this page). Holds of 0.8 us and less left one or two of the four decisions wrong at tt and ss_cold, and holds of 0.6 us and less one at ff_cold. The hold depends on the column bias line, which the bench makes with one tail unit on 0.5 uA.

The band of sequencer clock that the comparator accepts is one entry of the bench values that the equation set writes (build/comparator/bench.tcl): 33.72 to 44.38 MHz (T of 29.65 and 22.53 ns). Its fast edge is the fastest clock at which the settled fraction at the strobe still reaches 0.95 at every corner, and its slow edge leaves the decision limit less the measured strobe-to-output time of 8.04 ns and a margin of 3 ns (comparator sizing page). The sequencer include (build/comparator/sequencer.spice) is written from the bench values and gives both edges as tclk_fast and tclk_slow, and every bench that strobes runs at them; none types a clock. The oscillator must hold the band at every corner and over mismatch.

Testbenches
-----------

Each bench instantiates ``comparator``, makes vbp with one diode-connected tail unit fed with 0.5 uA, loads out with 20 fF, and drives az, eq and clk through the sequencer include.

=========  ===============  ========================================================================================================
Bench      Figure           Method
=========  ===============  ========================================================================================================
decision   decision_ns      A successive-approximation search in the first eleven decision steps (search include, 11 bits) finds the trip point. The input then goes 75 mV below it, 0.5 mV above it, 75 mV above it and 0.5 mV below it. The figure is the later of the two 0.5 mV steps' times from the step to out crossing vdd/2, or 500 ns when out did not start on the old side, did not cross, did not hold until the next strobe, or the search ended on its first or last code; the worst of both clock edges.
kickback   kickback_mv      Both inputs through 20 kohm. A static 0.5 mV difference for two steps, then inn's source steps by 75 mV across the trip point four times while inp's is still, then inp's source does the same. The figure is the largest difference of a still input from its own source over whole steps, from 10 ns before az falls, at both clock edges. The linear part is the same with az, eq and clk held low.
supply     current_ua       Auto-zero and all 24 steps with inp toggling by 10 mV around inn every step. The figure is the average current into vdd, the larger of both clock edges.
offset     offset_mv        Auto-zero at 0.9 V, then both inputs at vcm until the end of the conversion at the fast edge, where the equalisation residual is largest. The search (search_end include, 11 bits) runs in the last eleven decision steps, so the droop of the plates over the conversion is included, and eq and clk rest until it starts (sequencer_end include). A search that ends on its first or last code reads 1000 mV of its own sign. It also prints the stored difference of the preamplifier's outputs just before az falls (pre_stored_mv). It probes no node inside the preamplifier, because a layout fault that fails LVS keeps the layout's net names, and a missing node would void every run.
noise      noise_uv         With az, eq and clk low, .noise of pre_p - pre_n and of pl_p - pl_n (each copied to a top-level net), from 10 kHz to 10 GHz, the gains A0 to pre and A_op to the pre-latch outputs from an .ac point at 10 kHz, and C_plate and alpha from an AC probe of the plates. The pre-latch's own noise is its output spectrum less the preamplifier's output spectrum times the gain from pre to the pre-latch outputs, frequency by frequency. The figure is sqrt(2 onoise_pre^2 / A0^2 + own_op^2 / A_op^2 + 2 k T / C_plate / (A0 alpha)^2).
settled    settled          The prediction check's own bench: the decision bench's steps with clk held low at the fast edge, and v(lat_p, lat_n) at the strobe over its value at the end of the step.
operating  vsd_pair1_mv     The prediction check's operating point of the first stage at vcm with az closed: the smaller source-drain voltage of the first pair's two sides, and the first tail's (vsd_tail1_mv).
powerup    wrong_N          Run by hand, and read by no row of the sign-off. A 20 ns supply ramp from 0 V with every node at 0 V (uic), az held for hold_ns_N after it (0.4 to 2.0 us in steps of 0.2 us), then +74.5, -0.5, -74.5 and +0.5 mV at the band's slow edge. The figure is the count of decisions whose out, read at the end of the step, has the wrong sign.
=========  ===============  ========================================================================================================

The noise bench holds each plate at its own pre-latch drain through 10 Gohm, because with az low the plates float and the operating point would otherwise leave them where the switches' leakage puts them.

The search includes keep the register digital and sum its bits as currents into 1 ohm with a 1 nF capacitor, so the dac node lags the bridges' 10 ns edges by 1 ns. The decision and offset benches drive inp from inn through a voltage-controlled source of gain one from the dac, 100 ohm in series and 10 fF at the source. Only linear elements lie between the register and inp, so every step of the search is a finite edge that the time-step control follows. ``bin/pengm netlist comparator`` refuses to write an include whose bridges have an edge of zero or whose dac node is driven by anything but bridge-controlled currents, a resistor and a capacitor (``pengm::bench::check_search``).

Both searches take steps of 10 uV at the SAR common mode of 0.9 V and of 100 uV at every other level, which span 10.23 and 102.3 mV either side, twice the offset row's 3 mV and offset_ss's 37.5 mV. ``bin/pengm netlist comparator`` refuses a search whose span falls short of twice its row's limit (``pengm::bench::spans``). An end code is no measurement, so it reads far outside every limit: 36 of 40 samples of the first pre-latch comparator ended there at fs_hot_low and 0.3 V, where 11 bits of 10 uV had printed the end code as an offset of 10.2 mV (design review DR-51).

The offset bench holds eq and clk low from the end of auto-zero until the search starts, because only leakage moves the charge on the floating plates in between, and takes at most 10 ns a time step. At tt the 40 samples of the offset row read within 0.01 mV of a bench that strobes in every step at 2 ns (one step of the search, 1.053 against 1.049 mV of \|mean\| + 3 sigma), and at ss_hot and ff_cold within 0.03 and 0.04 mV (1.018 against 1.011 and 1.174 against 1.175 mV), with a run of 3.3 s at tt on one core against 8.1 s (``signoff sim signoff/comparator.toml offset --schematic --samples 40 --at vcm=0.9`` on the netlists of commit f4a444e, against the offset row of ``signoff run`` on the same netlists). The decision bench takes at most 1 ns a time step instead of 0.5 ns, 10.4 s against 19.5 s a run at tt; its 18 runs read within 0.05 ns at 0.9 and 1.5 V, and within 0.36 ns at 0.3 V, where the first pair of those netlists ran in triode and the trip point that the search found moved by up to 1.2 mV.

The schematic's trip point is taken as zero in the kickback bench, because without mismatch the search finds it within 0.02 mV. The plates' difference near the trip point is a few parts in 1e5 of their level, so the offset bench's relative tolerance sets its numerical scatter. At the default of 1e-3 one sample of the extracted netlist at tt moved by 170 uV (0.555 against 0.385 mV). At 5e-4 the 40 samples of the offset row at tt read within 30 uV of those at 1e-4 (33 of them within 10 uV), and the row's figure within 1.5 uV (1.5995 against 1.6010 mV), at about 7 s of one core a run against 9 to 10 s, so the offset bench runs at 5e-4. The comparison reran the decks of ``signoff run signoff/comparator.toml`` on the extracted netlist of commit d52355b with ngspice in the same compatibility mode (``ngbehavior=hsa``), changing only the tolerance.

Measured figures
----------------

Sign-off judges every row of the comparator on the netlist that it extracts from the layout. The figures below are from ``signoff run signoff/comparator.toml`` on the layout and netlists of commit d52355b, each the worst over the three input levels (0.3, 0.9 and 1.5 V; supply at 0.9 V). A decision of 500 ns is a wrong decision at one of the band's edges or both.

==========  ==============  =============  ===========  ==========  ===============  ===============
Corner      Decision, slow  Kickback (mV)  Supply (uA)  Noise (uV)  Offset, 0.9 V    Offset, 0.3 and
            edge (ns)                                               (mV)             1.5 V (mV)
==========  ==============  =============  ===========  ==========  ===============  ===============
tt          103.9           6.33           7.98         180         1.60             1.74
ss_hot      500             5.79           7.63         188         2.25             2.79
ss_cold     102.3           5.13           7.66         156         1.52             1.61
ff_hot      500             7.68           8.37         212         1.77             2.05
ff_cold     102.6           7.03           8.28         176         1.73
fs_hot_low  500             6.37           7.92         207         1.97             4.15
==========  ==============  =============  ===========  ==========  ===============  ===============

The offset, offset_ss and noise rows are met at every corner and level after extraction. The decision is wrong at the band's fast edge (44.38 MHz) at every corner, and also at the slow edge at ss_hot, ff_hot and fs_hot_low, where the other corners decide in 101.8 to 103.9 ns, over the 100 ns limit. Kickback is 4.8 to 7.7 mV against 1 mV, and the supply is 8.28 and 8.37 uA at ff_cold and ff_hot against 8 uA. These rows stay on the pending list with their figures. Design review RC-36 and RC-37 give their causes: the extracted wiring slows the second stage and the pre-latch beyond the band's fast edge, and the eq wire, which runs beside vbp and pre up the capacitors, kicks both inputs in common mode at every eq edge.

Before the layout, the schematic met every row. The figures below are from ``signoff run signoff/comparator.toml`` on the netlists of commit 199d486, whose devices had no junctions (design review DR-46). The decision figure is the worst of both edges of the band, which was always the slow edge (33.72 MHz).

==========  =============  =============  ===========  ==========  ===============  ===============
Corner      Decision (ns)  Kickback (mV)  Supply (uA)  Noise (uV)  Offset, 0.9 V    Offset, 0.3 and
                                                                   (mV)             1.5 V (mV)
==========  =============  =============  ===========  ==========  ===============  ===============
tt          96.2           0.64           7.56         242         1.20             1.35
ss_hot      96.7           0.57           7.35         251         1.16             1.54
ss_cold     95.7           0.64           7.32         207         1.14             1.24
ff_hot      97.0           0.72           7.80         287         1.31             1.56
ff_cold     96.1           0.69           7.72         236         1.31
fs_hot_low  96.7           0.58           7.48         279         1.25             3.10
==========  =============  =============  ===========  ==========  ===============  ===============

The limits are 100 ns, 1 mV, 8 uA, 300 uV, 3 mV at 0.9 V and 37.5 mV at the ends of the single-slope range. The offset is \|mean\| + 3 sigma of 40 samples of each corner's mismatch models, with auto-zero at 0.9 V and the search at the end of the conversion at the band's fast edge; the offset_ss row does not list ff_cold. Every search ended inside its span, on the schematic and after extraction.

Faults
------

The faults are patches applied to a copy; sign-off builds the copy and runs the row that each must fail. Figures are from the same run.

============================  ==========================================================================  ===================================================
Fault                         Patch                                                                       Result on the schematic
============================  ==========================================================================  ===================================================
tail_quarter_width            the first preamplifier stage's tail at a quarter of its width               caught: decision 500 ns at every corner and level, because each side's 0.5 uA is below the bleed and the diodes cut off
latch_tail_quarter_width      the latch input stage's clocked tail at a quarter of its width              not caught: decision at most 99.2 ns (ss_hot, 0.3 V)
prelatch_tail_quarter_width   the pre-latch's tail at a quarter of its width                              caught: decision 103.4 ns (ff_hot, 0.3 V)
coupling_caps_tenth           both coupling capacitors at a tenth of their area                           caught at offset_ff: 3.55 mV at ff_cold and 3.30 mV at ff_hot against 1.31 mV without the fault
============================  ==========================================================================  ===================================================

After extraction (``signoff run`` on the layout and netlists of commit d52355b) the coupling-capacitor fault is caught at offset_ff with 5.64 mV at ff_cold and 5.10 mV at ff_hot against 1.73 and 1.77 mV without it. Sign-off judges none of the tail faults there, because the decision row already fails without a fault (design review RC-36), so each stays on the pending list with its schematic figure. On the schematic the latch's tail at a quarter width only lengthened the integration by about 2 ns, inside the 3 ns of margin that the band's slow edge keeps (design review DR-49), and stays on the pending list with that figure.

The patches act on the reading of the sizes file (tests/faults), which the netlist and the layout stages share, so the extracted layout that sign-off simulates carries the planted device as well, and each fault is rebuilt with ``make netlist layout``. The bias reference and the strobe count stay as the equation set emitted them.

Two faults act on the layout scripts alone and leave the sizes as they are. guard_ring_removed draws no guard ring, and sign-off runs ``make check-guard-ring`` on its copy, which must end with "guard ring missing" (guard ring check on the preamplifier page). az_switch_open ties the gates of both auto-zero switches to vss, so the switches never close while their junctions keep the plates at a DC level (design review DR-10), and it must fail offset_tt. Its layout no longer matches the schematic, so sign-off simulates the extracted netlist with the layout's own net names, which is why the offset bench probes no node inside the preamplifier. With the bench's former probes of mid moved to the top cell's labels in a scratch copy, ``signoff sim signoff/comparator.toml offset --corner tt --at vcm=0.9`` read -499.7 mV on the faulted layout (one of the 40 searches clipped at -1000 mV, the other 39 from -9.3 to 6.4 mV) against -1.62 mV on the layout without the fault, both from the sizes of commit d4cf583.
