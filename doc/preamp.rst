Preamplifier
============

The preamplifier is the first part of the column comparator. It has two gain stages of the same form. Each stage is a pfet input pair fed by a pfet tail that is mirrored from the column bias line vbp, and loaded on each side by a diode-connected nfet and a cross-coupled nfet of ratio r = W_cross / W_load = 0.5. The input pair sits in its own n-well, which is tied to the pair's common source, so that the pair has no body effect at the top of the input range. The second stage is driven by the first stage's outputs (mid_p, mid_n) and drives pre_p and pre_n, which are the bottom plates of the coupling capacitors in the whole comparator.

The sizes below are first sizes, held in design/comparator.tcl and written by hand from the calculation on this page. The solver will replace them with sizes computed from targets.

Ports
-----

======  =========  ==================================================
Port    Direction  Function
======  =========  ==================================================
vdd     supply     3.0 to 3.6 V
vss     ground
inp     input      signal input, common mode 0.3 to 1.5 V
inn     input      reference input, same range
vbp     input      gate bias of the tail mirrors, no DC current
pre_p   output     rises when inp rises above inn
pre_n   output     complement of pre_p
======  =========  ==================================================

mid_p and mid_n are labelled in the layout's top cell, so that testbenches can probe them after extraction.

Sizes
-----

Every device is made of unit devices of the width and length given, in parallel. All lengths and widths are on the 0.01 um grid and at or above the kit minimum of 0.42 um width and 0.5 um length.

========  ==============  =======  =======  =====  ================================
Device    Type            W (um)   L (um)   Units  Note
========  ==============  =======  =======  =====  ================================
tail1     pfet_g5v0d10v5  2        2        6      3.0 uA
in1       pfet_g5v0d10v5  4        1        4      per side, ABBA / BAAB, 4 dummies
load1     nfet_g5v0d10v5  1        3        2      per side
cross1    nfet_g5v0d10v5  1        3        1      per side, r = 0.5
tail2     pfet_g5v0d10v5  2        2        3      1.5 uA
in2       pfet_g5v0d10v5  4        1        2      per side, interdigitated, 2 dummies
load2     nfet_g5v0d10v5  1        4        2      per side
cross2    nfet_g5v0d10v5  1        4        1      per side, r = 0.5
========  ==============  =======  =======  =====  ================================

The testbenches make vbp with one tail unit, diode-connected and fed with 0.5 uA, which stands for the column bias generator. The tails are whole multiples of that unit, because the models are binned by width and a mirror of unequal unit widths does not hold its ratio. The tail currents are therefore 3.0 uA and 1.5 uA, and the preamplifier draws 4.5 uA.

Gain
----

The gain of one stage is

   A_i = gm_in / (gm_d (1 - r) + g_ds)

with gm_in the transconductance of one input device at I_tail / 2, gm_d that of the diode at its own current I_tail / (2 (1 + r)), and g_ds the sum of the output conductances on one output node. With equal gm/ID in the pair and the diode, and no g_ds, a stage gives (1 + r) / (1 - r) = 3 at r = 0.5. The pair is in weak inversion and the loads are in moderate inversion, so each stage gives more.

The gm/ID and g_ds/ID of each unit at its bias were taken from one operating-point run of single diode-connected units (benches/study/preamp_points.spice, run as ``bin/pengm spice benches/study/preamp_points.spice -corner tt -temp 27``). These points stand in for the characterisation tables, which are not written yet.

=====================  ================  ================
Quantity               Stage 1           Stage 2
=====================  ================  ================
I_tail                 3.0 uA            1.5 uA
pair gm/ID             17.7 /V           17.7 /V
gm_in                  26.6 uS           13.3 uS
diode current          1.0 uA            0.5 uA
diode gm/ID            9.8 /V            11.3 /V
gm_d (1 - r)           4.90 uS           2.82 uS
g_ds on one output     0.21 uS           0.10 uS
A_i                    5.20              4.55
=====================  ================  ================

The calculation gives A = 5.20 x 4.55 = 23.7 at tt and 27 C. The preamp testbench gives 23.8 at tt, on the schematic and on the extracted layout alike, because the extraction adds only capacitance and the gain is read at 100 Hz.

Headroom
--------

Headroom is tightest at ss_cold (ss, 3.0 V, -40 C), where the thresholds are highest. The operating-point run at that corner (``bin/pengm spice benches/study/preamp_points.spice -corner ss -temp -40 -vdd 3.0``) gives a V_SG of 1.18 V for a pair unit at its bias, a V_GS of 1.06 V and 1.03 V for the two load units, and a V_DSAT of 0.13 V for the tail unit.

==============================  ================  ================
At ss_cold                      Input at 0.3 V    Input at 1.5 V
==============================  ================  ================
stage 1 common source           1.48 V            2.68 V
V_SD of tail1                   1.52 V            0.32 V
V_SD of in1 (drain at 1.06 V)   0.42 V            1.62 V
stage 2 common source           2.24 V            2.24 V
V_SD of tail2                   0.76 V            0.76 V
V_SD of in2 (drain at 1.03 V)   1.21 V            1.21 V
==============================  ================  ================

At the top of the input range tail1 keeps 0.32 V, which is 0.19 V above its V_DSAT. At the bottom the pair's drain sits 0.76 V above its gate, less than its threshold, so the pair stays saturated with 0.42 V across it. The second stage's input is the first stage's output common mode, which is set by the diodes and does not follow the input, so the second stage has the same headroom over the whole range.

Extracted figures
-----------------

The stretch rows preamp_gain, preamp_current and preamp_recovery print these figures of the extracted layout at every corner of the comparator. They were made by ``make`` at commit da09d07, which runs ``signoff run signoff/comparator.toml``.

=======  ==========  ============  =============
Corner   Gain (V/V)  Current (uA)  Recovery (ns)
=======  ==========  ============  =============
tt       23.8        4.56          355
ss_hot   24.1        4.54          391
ss_cold  23.8        4.39          357
ff_hot   22.8        4.80          353
ff_cold  22.8        4.62          323
=======  ==========  ============  =============

The layout is 13.11 um wide and 44.84 um tall, and signoff reports 616 um2 for the preamp cell, with the implant and thick-oxide margins.

Recovery
--------

A single-slope step of 75 mV drives both stages far outside their linear range, and the cross-coupled loads clip the outputs near V_GS of the diodes. After a step from 75 mV below the trip point to 0.5 mV above it, the output of these first sizes needs 266 ns on the schematic at tt to come within 10 percent of its final value (``signoff sim signoff/comparator.toml preamp_recovery --corner tt --schematic``), and 323 to 391 ns on the extracted layout. That is far beyond the three sequencer clocks (75 ns) that a decision of 100 ns allows. The cure is part of the comparator's equation set and is described in the design review.
