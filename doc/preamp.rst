Preamplifier
============

The preamplifier is the first part of the column comparator. It has two gain stages, each a pfet input pair fed by a pfet tail mirrored from the column bias line vbp and loaded on each side by a diode-connected nfet. Neither stage has a cross-coupled load, so no stage output collapses toward vss when a 75 mV single-slope step steers a pair. The first pair sits in the tails' n-well at vdd. The second pair sits in its own n-well, tied to its common source cs2. An nfet switch across the second stage's outputs (pre_p, pre_n) is closed by eq for half a sequencer clock at the start of every decision step, with a shorted dummy of half its width beside it on each output, driven by eqb. pre_p and pre_n are the bottom plates of the coupling capacitors in the whole comparator.

The topology was chosen by the study of the topology page, and the sizes below are the first sizes of that study's chosen candidate, held in design/comparator.tcl. The solver will replace them with sizes computed from targets.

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
eq      input      closes the switch across pre_p and pre_n while high
eqb     input      complement of eq, drives the dummies
pre_p   output     rises when inp rises above inn
pre_n   output     complement of pre_p
======  =========  ==================================================

mid_p and mid_n, the first stage's outputs, are labelled in the layout's top cell, so that testbenches can probe them after extraction.

Sizes
-----

Every device is made of unit devices of the width and length given, in parallel. All sizes are on the 0.01 um grid and at or above the kit minimum of 0.42 um width and 0.5 um length.

========  ==============  =======  =======  =====  =====================================
Device    Type            W (um)   L (um)   Units  Note
========  ==============  =======  =======  =====  =====================================
tail1     pfet_g5v0d10v5  2        2        8      4.0 uA
in1       pfet_g5v0d10v5  4.5      0.5      2      per side, AB over BA, in the vdd well
load1     nfet_g5v0d10v5  1        2        1      per side
tail2     pfet_g5v0d10v5  2        2        3      1.5 uA
in2       pfet_g5v0d10v5  0.6      0.7      2      per side, AB over BA, well on cs2
load2     nfet_g5v0d10v5  0.42     6        1      per side
eq2       nfet_g5v0d10v5  0.42     1        1      across pre_p and pre_n
dummy2    nfet_g5v0d10v5  0.42     0.5      1      per side, shorted, on eqb
========  ==============  =======  =======  =====  =====================================

The testbenches make vbp with one tail unit, diode-connected and fed with 0.5 uA, which stands for the column bias generator. The tails are whole multiples of that unit, because the models are binned by width and a mirror of unequal unit widths does not hold its ratio. The preamplifier draws 5.5 uA.

Gain
----

The gain of one stage with diode loads only is

   A_i = gm_in / (gm_d + g_ds)

with gm_in the transconductance of one input device at I_tail / 2, gm_d that of the diode at the same current, and g_ds the sum of the output conductances on one output node. The operating points come from ``bin/pengm spice benches/study/preamp_points.spice -corner tt -temp 27`` at commit 97472d6.

=====================  ================  ================
Quantity               Stage 1           Stage 2
=====================  ================  ================
current per side       2.01 uA           0.754 uA
pair gm/ID             17.5 /V           12.2 /V
gm_in                  35.1 uS           9.19 uS
diode gm/ID            6.46 /V           3.79 /V
gm_d                   12.97 uS          2.85 uS
g_ds on one output     1.09 uS           0.157 uS
A_i                    2.50              3.05
=====================  ================  ================

The calculation gives A = 2.50 x 3.05 = 7.6 at tt and 27 C. The noise bench of the topology study reads 7.6 at 10 kHz on the schematic, and the preamp testbench 7.6 on the extracted layout.

The gains are low because the first stage's diodes must leave the first pair saturated with a 0.3 V input. A diode of higher gm/ID would give more gain but would sit above the pair's drain limit at that level.

Headroom
--------

The first pair's body sits at vdd, so its threshold rises at low inputs, which lifts cs1 and leaves the pair more room. The table gives the saturation margin, the magnitude of V_DS less that of V_DSAT, from ``bin/pengm spice benches/study/preamp_headroom.spice`` at each corner (commit 97472d6).

==============================  =========  =========  =========  =========  =========
Margin (mV)                     ss_cold    ss_hot     ff_hot     ff_cold    tt
==============================  =========  =========  =========  =========  =========
first pair, inputs at 0.3 V     485        280        333        537        428
tail1, inputs at 1.5 V          191        370        975        788        560
second pair                     849        440        385        784        653
==============================  =========  =========  =========  =========  =========

Layout
------

The layout is drawn by layout/preamp.tcl in Magic from the design file. From the top down it holds the tail mirrors in the vdd well with the first pair below them in the same well and an n-tap between them, the second pair in its own well, the diode loads, and the eq switch with its dummies on the substrate, all inside a p+ ring tied to vss. Each pair is drawn as two rows, AB over BA for one unit a side, with a dummy at each end of each row, so that both drains see the same source strips and the same junction area. Four metal1 columns on each side carry cs2 and vss, cs1, the first stage's outputs, and the inputs with pre, in that order from the inside, so that both sides of every differential net couple alike.

Extracted figures
-----------------

The stretch rows of the preamplifier print these figures of the extracted layout at every corner of the comparator. They were made by ``make`` at commit 97472d6, which runs ``signoff run signoff/comparator.toml``.

=======  ==========  ============  =============
Corner   Gain (V/V)  Current (uA)  Recovery (ns)
=======  ==========  ============  =============
tt       7.61        5.53          123          
ss_hot   8.54        5.50          164          
ss_cold  7.36        5.33          114          
ff_hot   7.75        5.75          137          
ff_cold  6.67        5.58          95           
=======  ==========  ============  =============

The layout is 11.36 um wide and 50.24 um tall, and signoff reports 601 um2 for the preamp cell, with the implant and thick-oxide margins.

Recovery is measured with eq held open. With eq driven as the sequencer does, the settled fraction three clocks after the step is the preamp_settled row of the topology page.
