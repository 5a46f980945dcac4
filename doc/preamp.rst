Preamplifier
============

The preamplifier is the first part of the column comparator. It has two gain stages, each a pfet input pair fed by a pfet tail mirrored from the column bias line vbp and loaded on each side by a diode-connected nfet. Neither stage has a cross-coupled load, so no stage output collapses toward vss when a 75 mV single-slope step steers a pair. The first pair sits in the tails' n-well at vdd, and beside each of its diodes an nfet current source (the bleed) takes part of the side's current, so that the diode runs at a lower current and a lower gate voltage. That keeps the first pair saturated at a 0.3 V input at 125 C (design review DR-47). The bleeds are five copies of a reference nfet diode, which a narrow pfet feeds from vbp. Two pfets in the vdd well, each with both strips on one of the first stage's outputs (mid_p, mid_n) and its gate on the input whose own device drains into the other output, cancel the first pair's drain overlap, and an nfet capacitor on each of mid_p and mid_n slows the first stage. The second pair sits in its own n-well, tied to its common source cs2. An nfet switch across the second stage's outputs (pre_p, pre_n) is closed by eq for half a sequencer clock at the start of every decision step. It has no dummies, because the comparator would drive them through its own inverter half a nanosecond late, which kicks pre (design review RC-20). pre_p and pre_n are the bottom plates of the coupling capacitors in the whole comparator.

The topology was chosen by the study of the topology page. The sizes are computed by the comparator's equation set (``bin/pengm size comparator``) from the targets in design/comparator.tcl, and are listed with every prediction on the comparator sizing page.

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
pre_p   output     rises when inp rises above inn
pre_n   output     complement of pre_p
======  =========  ==================================================

mid_p and mid_n, the first stage's outputs, are labelled in the layout's top cell, so that testbenches can probe them after extraction.

Sizes
-----

Every device is made of unit devices of the width and length given, in parallel. All sizes are on the 0.01 um grid and at or above the kit minimum of 0.42 um width and 0.5 um length. The netlist gives every unit its share of the drain and source junctions of the device's fingers drawn as one row of the kit's 0.29 um strips, starting on a drain strip, because the kit's subcircuits leave ad, as, pd and ps at zero (design review DR-46). The layout matches that row for single fingers and for the pairs, and draws the tails with the drain strip in the middle of each row of two fingers and the bleed and the neutralising capacitors one finger to a row. The table is the solver's output at commit 199d486.

==========  ==============  =======  =======  =====  ==============================================
Device      Type            W (um)   L (um)   Units  Target
==========  ==============  =======  =======  =====  ==============================================
tail1       pfet_g5v0d10v5  3.72     4        8      4.0 uA, eight bias units
in1         pfet_g5v0d10v5  2.76     0.5      4      gm/ID 18.5 at its own vsb, in the vdd well
load1       nfet_g5v0d10v5  1.2      4        1      gm/ID 5.9 at 1.375 uA, what the bleed leaves
bleed1      nfet_g5v0d10v5  0.42     8        5      five copies of bleedref1, 0.625 uA
bleedref1   nfet_g5v0d10v5  0.42     8        1      diode at 0.125 uA, sets vbn1
bleedsrc1   pfet_g5v0d10v5  0.45     4        1      0.125 uA at the unit's gate voltage, from its own width's tables
neutral1    pfet_g5v0d10v5  2.76     0.5      2      twice its overlap equals in1's drain overlap
cap1        nfet_g5v0d10v5  4.5      2        1      capacitor on mid_p and on mid_n
tail2       pfet_g5v0d10v5  3.72     4        4      2.0 uA
in2         pfet_g5v0d10v5  0.95     0.7      2      gm/ID 13.5, well on cs2
load2       nfet_g5v0d10v5  0.42     3        1      gm/ID 4 (4.8 at the kit's minimum width)
eq2         nfet_g5v0d10v5  0.42     1        1      across pre_p and pre_n
==========  ==============  =======  =======  =====  ==============================================

The testbenches make vbp with one tail unit, diode-connected and fed with 0.5 uA, which stands for the column bias generator. The tails are whole multiples of that unit, because the models are binned by width and a mirror of unequal unit widths does not hold its ratio. The unit is 4 um long, which holds the mirrors' error at 3.6 V to about 1.5 percent. The preamplifier draws 6 uA and the bleed's reference 0.125 uA.

Gain and headroom
-----------------

The gain of one stage with diode loads only is

   A_i = gm_in / (gm_d + g_ds)

with gm_in the transconductance of one input device at I_tail / 2, gm_d that of the diode at the current that the bleed leaves it, and g_ds the sum of the output conductances on one output node, the bleed's among them. The solver evaluates it from the tables at each corner, with the first pair at the source-bulk voltage that its vdd well gives and every device at its own finger width. The bleed lowers the diode's current without lowering its gm/ID much, so the first stage's gain rises while the diode's gate voltage, and with it the first pair's drains, falls. The schematic's gain from the inputs to pre is 8.5 to 11.2 over the corners and input levels.

The first pair's source follows the input at its source-gate voltage, which falls with temperature and with a lower supply (its well is at vdd), while its drains sit at the diodes' gate voltage. The bottom of the input range at 125 C and 3.0 V is therefore the worst, most of all at fs. There the pair keeps 179 mV of V_SD at a 0.3 V input on the schematic (340 to 559 mV at the specification's other corners). The solver checks the pair at 0.3 V and its tail at 1.5 V at every process section, both supply ends and both temperature ends, and prints both (comparator sizing page). Its tables hold the pair at a drain voltage of vdd/2, so it reads the pair's V_SD at 0.3 V 10 to 35 mV below the schematic's operating point (prediction check, vsd_pair1_low), and lists its margin there in the sizing page. A bleed must stay below the starved side's current on a 75 mV step, or that side's diode cuts off and mid falls to the bleed's saturation voltage, which kicked the inputs and made decisions wrong in the design study; the solver refuses a bleed above 1/0.95 of the starved side's current from the tables.

Layout
------

The layout is drawn by layout/preamp.tcl in Magic from the sizes file. From the top down it holds the tail mirrors and the bleed's pfet source in the vdd well, the first pair below them in the same well with an n-tap between them, the second pair in its own well, and the nfet rows on the substrate (the bleed fingers around the first stage's diode loads, the bleed's reference diode, the second stage's loads, the capacitors on mid and the eq switch), all inside a continuous p+ ring tied to vss. The tail rows are as wide as the rows below them, and an n-tap is placed between rows wherever a row would otherwise lie more than 14 um from a tap of its well, within the kit's latch-up rule (LU.3) of 15 um.

Each pair is drawn as two rows, AB over BA for one unit a side and ABBA over BAAB for more, with a dummy at each end of each row, so that both drains see the same source strips and the same junction area. The first stage's pfet neutralising capacitors sit beyond the dummies in the first pair's rows, mid_p's on the left and mid_n's on the right, half of each on either row, with their gates on the rows' input lanes. A pair of nfet devices goes side by side where one finger a side fits the width, and otherwise as rows of the p side over rows of the n side, nested about the diode loads. The n rows have their gate contacts below and their strips in mirrored order, so that each side is the other's mirror image. Neutralising nfets, where a design asks for them, sit between the pairs.

Four metal1 columns on each side carry the first stage's outputs, the inputs with pre, cs1, and cs2 with vss, in that order from the inside, so that both sides of every differential net couple alike. The outermost column runs 0.16 um from the guard ring over the whole cell, so it carries the common sources and vss rather than a signal. In the tail block, which the inputs do not reach, the second columns carry vdd and vbp, and the rows are tied to them on metal2. The bleed's bias vbn1 runs on metal3 down the middle from its pfet source to every bleed gate, and vbp leaves on metal4 down the middle, so that neither favours a side. pre leaves on metal3 from the second columns, clear of the comparator's supply rails over the cell's edge.

Guard ring check
----------------

Extraction cannot see the guard ring, so ``make check-guard-ring`` reads build/comparator/comparator.gds in Magic (layout/check_guard_ring.tcl) and fails unless a closed p+ ring tied to vss surrounds every device of the preamp cell. ``make test`` runs it on the built layout, and sign-off plants the fault guard_ring_removed (a preamplifier script that draws no ring) and expects the check to say "guard ring missing".

The check saves every cell that Magic read from the GDS and reads the saved cells back. Each instance in the preamp cell that holds diffusion or a gate is one device, bounded by those layers. The p+ tap of the whole comparator, contacts included, is joined into shapes through shared edges, never through a corner alone. A shape is a closed ring when it encloses an area that no path from outside reaches without crossing it, so a gap of one 0.005 um grid step opens it. A device is inside a ring when its box lies wholly in that enclosed area, and a diffusion that meets the ring's inner edge still counts as inside. The ring's net is found with Magic's ``select net`` from a point of the ring, and only a ring whose labels are all vss passes. Magic derives a p-well around p+ tap when it reads GDS and treats it as a conductor, which put a ring drawn 0.66 um from another p+ tap on that tap's net as well. The check therefore erases that p-well in its own copy of the layout before the net search, so the ring must reach vss through its contacts and metal.

The check prints the ring's layers, its outer and inner edge, its net and the devices outside it, and ends with one of these lines:

===================================================  ==========================================================
Finding                                              Last line
===================================================  ==========================================================
a closed p+ ring on vss around every device          guard ring: pass
no p+ tap spans a device                             guard ring missing
p+ tap spans the devices but encloses nothing        guard ring open
no p+ ring, but an n+ tap ring around the devices    guard ring of n+ tap, not p+
the ring around every device is on another net       guard ring tied to NET, not vss
a device lies outside every ring                     guard ring leaves devices of preamp outside, with their names
no layout, a file Magic cannot read, no preamp cell  cannot read, or holds no instance of preamp
===================================================  ==========================================================

Every line but the first begins with "guard ring check failed" and ends the check with status 1. On the comparator drawn from the sizes of commit d4cf583 the check found one ring of mvpsubdiff and mvpsubdiffcont tied to vss, with its outer edge at x = 0.085 to 13.915 um and y = 0 to 79.855 um of the comparator cell and its inner edge 0.34 um further in, around all 41 devices, which span x = 2.475 to 11.525 um and y = 2.295 to 78.155 um. The outer edge is the preamp cell's bounding box in comparator.mag, because the script ends the cell's rails at the ring's outer edge, and a test compares the two on every build.

Extracted figures
-----------------

The stretch rows of the preamplifier printed these figures of the extracted layout of the first sizes, before stage 1 was re-sized, at every corner of the comparator, from ``signoff run signoff/comparator.toml`` on the netlists and layout of commit c7553af. Settled is the least over the three input levels of the settled fraction three clocks of 44 MHz after a 75 mV step to 0.5 mV overdrive (eq driven, 200 fF plates into 20 fF, the topology study's network rather than the comparator's plates and pre-latch), and kickback the greatest over them.

=======  ==========  ============  =============  =======  =============
Corner   Gain (V/V)  Current (uA)  Recovery (ns)  Settled  Kickback (mV)
=======  ==========  ============  =============  =======  =============
tt       11.1        5.99          75             0.945    1.37
ss_hot   13.1        5.96          98             0.406    1.14
ss_cold  11.3        5.88          69             0.968    1.16
ff_hot   11.0        6.08          85             0.845    1.65
ff_cold  9.43        6.02          59             0.986    1.58
=======  ==========  ============  =============  =======  =============

signoff reports 1038 um2 for the preamp cell, with the implant and thick-oxide margins, and 159 fF of wiring over all its nets.

Recovery is measured with eq held open. The settled fraction of this stretch row counts the first stage's memory of the 75 mV step, which the capacitors on mid lengthen on purpose, and its network has no plate capacitors or pre-latch, so it is not the comparator's figure. On the schematic the comparator's own decision bench decided right after the same steps at every corner, and after extraction it does not (comparator page, design review RC-36). The study's kickback deck has neither the comparator's plates nor its pre-latch either. It takes at most 0.5 ns a time step, which read up to 0.025 mV more than at 0.1 ns, the largest step that ngspice took before from the deck's print step, on the extracted preamplifier at tt and ff_hot and the three input levels (1.027 to 1.272 mV against 1.003 to 1.268 mV) in a fifth of the time (about 17 s a run against 77 s, on the decks of ``signoff run`` at commit 67b1e30).
