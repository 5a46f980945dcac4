Preamplifier topology
=====================

The preamplifier equalises its second stage only (eq across pre_p and pre_n for half a clock from each step's start), behind a first stage of plain diode loads whose pair sits in the tails' vdd well. This page gives the measurements that chose it from five candidates and the rows that no candidate meets.

Candidates
----------

Every candidate is a design file under design/study/, written by the project's netlist writer.

=============  ======================================================================
Candidate      Topology
=============  ======================================================================
baseline       the first preamplifier (cross-coupled loads of ratio 0.5 in both stages) with eq across both stages
eq_both        eq across both stages, a light cross-coupled load (r = 0.17) in the first stage so that it does not collapse, and a 0.6 pF nfet capacitor on the first pair's common source
eq_second      eq across the second stage only, with dummies, plain diode loads, and a 1.2 pF nfet capacitor on the first pair's common source
eq_second_vdd  as eq_second, without the capacitor, with the first pair in the vdd well and its diodes sized for a 0.3 V input (the chosen one)
no_eq          no eq, two stages of plain diode loads
=============  ======================================================================

Three and more stages without eq were tried on the way to no_eq. With output offset storage the 3 sigma stored offset (about 30 mV at the input) sits amplified at every later stage's input, so a third stage saturated at the trip point (44 mV of residual at ss_cold with three stages of gain 3.8, 2.9 and 2.4) and the starved middle stage raised the noise to 430 to 470 uV.

A cascoded first pair was not built. At ss_cold a 0.3 V input leaves about 0.38 V for the pair and a cascode, which fits, but at ff_hot the plain pair keeps only 30 mV of margin with the diodes that its gain needs, so a cascode would halve the first stage's gain.

Testbenches
-----------

The benches (benches/study) drive the preamplifier as the column sequencer does: auto-zero for 400 ns at 0.9 V, then steps of 500 ns, eq from each step's start for half a clock, at 44 MHz, the fast edge of the clock band. The preamplifier drives two 200 fF cap_mim_m3_1 plates into 20 fF that stand for the latch input, and kit nfet switches from vrst reset the plates during auto-zero. ``bin/pengm study`` runs every bench of every candidate at the five corners of the comparator, side by side with one ngspice thread and one folder each.

============  =============================================================================================================
Figure        Method
============  =============================================================================================================
settled_3     v(lat_p, lat_n) three clocks (68 ns) after a step from 75 mV below the trip point to 0.5 mV above, and the mirror, over its value at the end of the step; the worse of the two
kickback_mv   the largest deviation of an input from its 20 kohm source while that source is still, over whole steps with every eq edge; both ramp directions, flipping and not, and a static 0.5 mV step
residual_mv   the shift of the trip point at the strobe when a 3 sigma series offset (vos3, from the mismatch table's A_VT and each device's area and operating point) is planted at inp, after a 75 mV step from either side
noise_uv      sqrt(2 onoise^2 / A0^2 + 2 k T / C_plate / (A0 alpha)^2), with the output noise of pre_p - pre_n from 10 kHz to 10 GHz
current_ua    the average supply current over four steps
============  =============================================================================================================

settled_3 and kickback_mv run with the inputs at 0.3, 0.9 and 1.5 V, and the others at 0.9 V. A corner written as ss_hot/0.3 is ss_hot with the inputs at 0.3 V.

Results
-------

The table gives the worst corner of each figure, from ``bin/pengm study`` at commit 97472d6 (schematic, not extracted). A figure past the limit that the study holds it to is marked.

.. include:: preamp_topology_results.rst

Choice
------

eq_second_vdd is chosen because it is the only candidate that settles with margin at every corner and input level (0.994 at worst) while its kickback and residual stay inside their limits. It misses the noise row, at 366 uV against 300 at ff_hot.

eq_both meets noise (289 uV) but closing eq on the first stage kicks 12.5 mV into the inputs. no_eq has less noise (332 uV) but settles to only 0.935 at ss_hot with 1.5 V inputs, and a design that starts with so little margin loses more after extraction. eq_second met every row at 0.9 V, but its diodes crush the first pair at a 0.3 V input (0.70 settled at ss_cold/0.3), and its common-source capacitor makes cs1 recover in about 23 ns. That slow common-mode tail becomes a differential error through any asymmetry: the same capacitor in the first layout lowered the extracted settled fraction at ss_hot to below 0.55.

The first pair of eq_second_vdd sits in the vdd well rather than a well tied to its common source. The gate then couples to a still node instead of the moving common source, and the body effect lifts cs1 at low inputs, which gives the pair 280 mV of margin at a 0.3 V input at ss_hot. The tail keeps 191 mV at a 1.5 V input at ss_cold.

No candidate meets every row. Noise binds: among the candidates that work over the whole input range and hold kickback under 1 mV, it reads 332 uV (no_eq) to 366 uV (eq_second_vdd) at ff_hot. The first-stage diodes that leave headroom at a 0.3 V input cap the first stage's gain at about 2.5, so the first loads and the second stage add to the pair's own noise, and the bandwidth that settling needs lets that noise through. The noise row stays open in signoff/pending with these figures, for the solver to trade against current and settling.

After extraction
----------------

The stretch rows preamp_settled and preamp_kickback hold the extracted preamplifier to the study's settled fraction and kickback at every corner and input level. They were made by ``make`` at commit 97472d6.

=======  ===========  ===========  ===========  ==============  ==============  ==============
Corner   settled 0.3  settled 0.9  settled 1.5  kick 0.3 (mV)   kick 0.9 (mV)   kick 1.5 (mV)
=======  ===========  ===========  ===========  ==============  ==============  ==============
tt       0.965        0.964        0.963        0.832           0.841           0.841
ss_hot   0.836        0.829        0.822        0.796           0.808           0.810
ss_cold  0.976        0.976        0.975        0.804           0.794           0.763
ff_hot   0.938        0.934        0.932        0.969           0.989           0.987
ff_cold  0.992        0.992        0.992        0.988           0.956           0.913
=======  ===========  ===========  ===========  ==============  ==============  ==============

The schematic settles to 0.994 at ss_hot, the extracted layout to 0.829. The first stage is still recovering from the 75 mV step when eq releases at 11.4 ns, because the input's own edge lasts 10 ns, and the second stage then amplifies that tail. About 9 fF of wiring on each of pre_p and pre_n and 11 to 13 fF on each of mid_p and mid_n slow both stages, and with all wiring capacitance removed from the extracted netlist the same bench reads 0.988. The solver must size the stages against the extracted node capacitance, which is an open item of signoff/pending.
