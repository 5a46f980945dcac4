Design review
=============

The plan was reviewed against the requirements before design work, and a second round followed the move to a two-stage preamplifier and a double-tail latch. A later set of cases came from a reading of the plan and the specification. Where the part exists, such a case was run as the shortest simulation that shows it, and where it does not, its rule is recorded for the part and the case is an open item. Every finding is kept below with its failing case, its severity, the fix, and the test or run that covers it. A cover marked planned does not exist yet.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Integrating the input-referred .noise density up to 10 GHz reads about 3 mV for any design, because the density stays flat above the preamplifier's pole. The stored auto-zero sample and the division of plate kT/C by alpha were also missing.
     - high
     - The noise bench integrates the output noise between pre_p and pre_n, divides by the gain from an .ac point, doubles it for the stored sample and adds 2kT/C_plate/(A alpha)^2 with C_plate and alpha probed in the same deck.
     - noise row; noise prediction at tt (planned)
   * - DR-2
     - The MIM top plate was on the preamplifier side in the circuit and on the latch side in the layout, so LVS fails on every build.
     - high
     - Top plate (c0, metal 4) on lat_p and lat_n, bottom plate on pre_p and pre_n.
     - netlist pin-order test of the capacitors and signoff's LVS (planned with the capacitors)
   * - DR-3
     - After a 75 mV step the clipped preamplifier slews before it settles, so a strobe at 7.6 pole time constants repeats the old decision, and a bench that strobes at the solver's own time cannot see it.
     - high
     - A slew term in the recovery time, a strobe at 1.3 times the recovery at the slowest corner, v(pre_p, pre_n) printed at the strobe, and the earliest right strobe found by bisection in the prediction check.
     - stretch row preamp_recovery (355 ns on the extracted first sizes at tt); decision row and recovery prediction (planned)
   * - DR-4
     - The oscillator was predicted about twice too fast, because the beta multiplier's second device was taken at zero source-bulk voltage and the stage travel was taken as vdd/2.
     - high
     - A source-bulk axis in the characterisation, the bias current solved at the device's own source-bulk voltage, and a period built from the travels to the table thresholds.
     - frequency prediction at every corner (planned)
   * - DR-5
     - A tail fault planted in the design file lets the solver restore the current or move the strobe past the clock edge, so the fault is hidden or voids the run.
     - medium
     - The patch acts on the netlist and layout stages after sizing, and the decision bench prints 500 ns for a wrong or missing decision.
     - fault tail_quarter_width (planned)
   * - DR-6
     - With a model load of 8 s per run the offset rows alone take 80 core-minutes.
     - medium
     - Models are loaded by expanding the corner's section of the combined library (bin/pengm spice and the characterisation do this), the offset faults aim at offset_tt, and the budget is kept as runs times measured cost.
     - unit tests of the section expansion; CI run timed on 2 cores with the offset bench (planned)
   * - DR-7
     - The latch offset was allotted to its input pair only, while its regenerative pairs add about 5.6 mV at the latch input at minimum size.
     - high
     - The budget gives 1.3 mV to each of the input pair and the regenerative pairs, each sized from A_VT.
     - offset rows; unit test of the budget (planned)
   * - DR-8
     - A plain beta multiplier with an xhigh_po resistor spans about 25 to 73 MHz over the corners.
     - high for the stretch row
     - The bias resistor mixes two resistor types of opposite temperature coefficient and the stage swing is held below vdd.
     - stability row (stretch) and frequency row (planned)
   * - DR-9
     - Auto-zero plus 24 steps made a conversion of 12.5 us instead of 12 us.
     - medium
     - Auto-zero precedes the conversion during the column amplifier's settling, and the conversion is exactly 24 steps.
     - supply and offset benches (planned)
   * - DR-10
     - Cutting the wire to the auto-zero switches leaves the plates floating, so every run of the fault is an ngspice error and no catch.
     - high
     - The patch ties the switch gates to vss, so the switch junctions keep a DC path.
     - fault az_switch_open, on the pending list until the offset bench runs under a layout fault
   * - DR-11
     - An nfet pair at 1.2 V input leaves the tail in triode at ss_cold and 3.0 V.
     - medium
     - A pfet pair in its own n-well tied to its common source, an input range of 0.3 to 1.5 V, and a headroom check at ss_cold at both ends.
     - headroom table of the preamplifier section (0.32 V across tail1 at 1.5 V); decision and kickback rows at 0.3, 0.9 and 1.5 V, headroom unit test (planned)
   * - DR-12
     - Without resistor values per corner, oscillator predictions miss by 1.35 to 1.8 times at ss_cold and 0.44 to 0.66 times at ff_hot.
     - medium
     - A passive table of xhigh_po sheet resistance and MIM capacitance per setting and temperature.
     - frequency prediction; passive table against the model's temperature law (planned)

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-13
     - One stage gave a gain of 7.2, so the latch pair needed 20 um2 per device, while a StrongARM latch of 2 um2 already kicked 3.9 mV back into a 20 kohm source.
     - high
     - Two gain stages and a double-tail latch.
     - preamp_gain stretch row (23.8 extracted at tt); kickback and offset rows (planned)
   * - DR-14
     - ngspice 45 aborts .noise when the output names a net inside an instance.
     - medium
     - The noise bench copies pre_p - pre_n to a top-level net through a unity controlled source.
     - noise row at every corner (planned)
   * - DR-15
     - The gain equation counted (1 + r) twice, which overstated two stages 2.25 times and undersized the latch pairs five times.
     - high
     - A_i = gm_in / (gm_d (1 - r) + g_ds) with the diode's own gm in every row.
     - hand calculation of the preamplifier section (23.7 against 23.8 simulated); unit test of a stage gain of 3 (planned)
   * - DR-16
     - Noise sized at 27 C rises at 125 C, and more current or a slower preamplifier then breaks the supply or decision row.
     - high
     - Noise is evaluated at the hot corners and solved together with the strobe delay and the supply current.
     - noise row at ss_hot and ff_hot (planned)
   * - DR-17
     - Output offset storage leaves A_1 V_os1 + V_os2 at the second stage's input, and about one sample in 7 to 26 would sit beyond the collapse point of the cross-coupled load.
     - high
     - 3.5 sigma of that offset is held below ln(1/r_2) / (gm/ID) at -40 C, and the offset bench prints the stage outputs at the end of auto-zero.
     - offset rows; unit test of the stage-2 range (planned)
   * - DR-18
     - A continuous strobe delay of 78 ns passes a bench at 95 ns while the sequencer, which counts whole 25 ns clocks, strobes at 100 ns.
     - medium
     - t_strobe = n T_clk, checked over the oscillator's spread, and the decision bench strobes at the nominal and the fastest clock.
     - decision row; unit test of the rounding (planned)
   * - DR-19
     - A flipping ramp step swings a first-stage output by about V_GS, which couples through C_gd into the 20 kohm source, while the bench read only the strobe edges.
     - medium
     - The kickback bench adds the flipping-step case and reports the worse of the two.
     - kickback row (planned)

Third round
-----------

The first preamplifier was built, laid out and extracted, and the plan's recovery model was run with the coupling capacitors and auto-zero around it. The output latch case of this round (DR-20 of the plan's review) is RC-1 below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-21
     - The cross-coupled loads let the off-side output fall almost to vss on a 75 mV step, so the first sizes take 323 to 391 ns extracted to come within 10 percent of the final output. 75 ns after a step from 75 mV below the trip point to the trip point the plates still held -643 mV.
     - high
     - The stage outputs are equalised (port eq) for the first half clock of every decision step, or the topology is chosen so that no stage collapses.
     - stretch row preamp_recovery; settled fraction of the topology study (settle bench, every corner); decision row (planned)
   * - DR-22
     - Equalising from the previous clk fall and releasing on the clock edge on which the input changes left a wrong-sign excursion of 24 mV and settled later (98 ns against 86 ns).
     - medium
     - eq starts on the input's edge and lasts half a clock.
     - the study harness drives eq from each step's start for half a clock; decision row (planned)
   * - DR-23
     - Equalising sets the stage outputs to zero difference while the plates hold A V_os, so a strobe at a settled fraction f sees V_os,pre (1 - f) / f. 5 mV of preamplifier offset at f = 0.84 gave 1.22 mV.
     - high
     - f of at least 0.95 at the slowest corner and fastest clock, and 3 sigma(V_os,pre) (1 - f) / f carried in the offset budget (0.5 mV).
     - residual bench of the topology study with a planted 3 sigma offset at every corner; tests study-residual-1 to 4 on an ideal preamplifier against the hand value; offset rows (planned)
   * - DR-24
     - The CI budget let the offset_ss samples be reduced, while the sample counts belong to the locked rows.
     - medium
     - Only the search is shortened.
     - the lock check of every signoff run
   * - DR-25
     - With eq a first-stage tail at a quarter width only lowers f (about 0.96 to 0.88), the latch still decides right at nominal, and the fault survives as residual offset.
     - medium
     - The clocked tail of the latch's input stage is planted as well (DR-30).
     - faults tail_quarter_width and latch_tail_quarter_width (planned)

Fourth round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-26
     - A cross-coupled stage slows as its stored input offset nears collapse, so at ss_cold 6 mV of preamplifier offset moved the trip point by 2.0 mV at a 75 ns strobe against 0.40 mV from the balanced formula. Forty samples seldom hold one past 2.5 sigma, so the offset rows can pass while a 3 sigma part fails.
     - high
     - f is taken at the operating point of the 3 sigma stored offset, that offset is held to at most half the collapse point, and a 3 sigma series offset is planted to compare the trip shift with the solver's figure.
     - residual bench of the topology study (planted 3 sigma at every corner); prediction check's planted-offset case (planned)
   * - DR-27
     - eq takes half a clock, so the preamplifier settles in (n - 1/2) T_min while n T_max + t_regen + t_buffer must stay within 100 ns. Over the uncompensated oscillator's 25 to 73 MHz, n = 2 leaves 20.5 ns.
     - high
     - The solver emits the clock band that the comparator accepts, and the oscillator holds it at every corner (row clock_band).
     - the study benches run at 44 MHz, the band's fast edge; clock_band row of the oscillator and the decision row at both edges (planned, pending row ring_oscillator:spec:clock_band)
   * - DR-28
     - The decision bench strobed only at the nominal and fastest clocks and the offset bench at the nominal one, while the decision is latest at the slowest clock and the equalisation residual largest at the fastest (0.96 mV at 75 ns, 1.3 mV at 68 ns, ss_hot).
     - medium
     - The decision bench strobes at both band edges and the offset bench runs at the fast edge.
     - settle and residual benches of the study at 44 MHz; decision and offset rows (planned)
   * - DR-29
     - Closing eq on a clipped first stage put -29 and +57 mV on inputs driven through 20 kohm, and the bench's flipping case read the RC lag of its own stepping source (23 mV after a 1 ns step) instead of kickback. A 1 ns ramp step alone put 9.3 mV on the still input.
     - high
     - Each input is measured only while its own source is still, over whole steps with every eq and strobe edge, analog sources step in 10 ns, the linear part is printed beside the whole, and the topology is chosen by a study.
     - kickback bench of the topology study; tests study-kickback-1 (no comparator, stepping inputs' lag left out) and study-kickback-2 (2 fF against the hand value); kickback row (planned)
   * - DR-30
     - The specification names a tail without saying which, and DR-25 aimed the fault at the one that is caught.
     - medium
     - Both tails are planted as separate faults on spec:decision, and a survivor stays pending with its analysis.
     - faults tail_quarter_width and latch_tail_quarter_width (planned, pending rows under pengm:fault)

Cases read from the plan and the specification, or measured
-----------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-1
     - A NAND set-reset latch after the double-tail latch sees both inputs low while the latch resets with clk low, so both NAND outputs go high and out falls at 250 ns. A sequencer that reads out at the end of the step always reads 0, and a decision bench that times only a rising edge from a low start passes.
     - high
     - The latch is not built yet. Its output stage must hold through the reset (a NOR set-reset latch, or inverters ahead of the NAND latch), and the decision bench must time both output directions and check that out holds until the next strobe.
     - pending row pengm:block:comparator:output_latch; decision row in both directions (planned)
   * - RC-2
     - The plan lets switches equalise the stage outputs at the step start and then counts no slew, but no port drives them, and a pulse of one 25 ns clock would still eat a third of a 75 ns strobe delay. On the first preamplifier sizes, the recovery after a 75 mV clipping step to 0.5 mV overdrive is 266 ns on the schematic and 355 ns on the extracted layout at tt without equalisation. With a one-clock pulse on nfet switches across both stages it is 86 ns at tt and 103 ns at ss_hot on the schematic (``bin/pengm spice benches/study/preamp_equalisation.spice -corner ss -temp 125 -vdd 3.0``), so the pulse alone does not fit the decision row either.
     - high
     - The preamplifier has an eq port (topology study): a switch across the second stage, closed for half a clock from each step's start, behind a first stage that does not collapse. It settles to 0.994 three clocks after the step on the schematic at ss_hot, and to 0.83 after extraction, which stays open as RC-6.
     - stretch rows preamp_recovery (eq held open) and preamp_settled (eq driven) at every corner; pending row pengm:block:comparator:settling
   * - RC-3
     - The plan (DR-8, DR-12) expects the xhigh_po sheet resistance to fall by a factor of 1.5 from -40 to 125 C and mixes in a poly resistor of positive coefficient to cancel it. The kit's xhigh_po body is a resistor whose value is an expression, and ngspice 45 applies no tc1 or tc2 to such a resistor, so in every simulation the sheet resistance stays at 2000 ohm/sq from -40 to 125 C, where the kit's temperature law gives 2344 to 1560 ohm/sq (passive table of ``bin/pengm char`` at commit f2e6439). In the same simulator res_high_po rises from 2514 to 2726 ohm, res_generic_nd from 1071 to 1352 ohm and res_generic_po from 482 to 559 ohm over the range (w of 1 to 1.41 um, l of 10 um, tt). A bias compensated for the real xhigh_po slope would therefore be signed off with a slope that silicon does not have, and a compensation shown in simulation would not hold on silicon.
     - high for the oscillator
     - Open, for the oscillator's equation set. Its resistor values come from the passive table, which records what the simulator does. The bias resistor should be of a type whose model carries its coefficient in ngspice (res_high_po or a diffusion resistor), so that the signed-off temperature behaviour is the one silicon has, and the passive table gains that type before the oscillator is sized. Every datasheet figure that rests on xhigh_po must say that its temperature coefficient is absent.
     - test char-passive-3 (listed as a miss in signoff/pending); frequency and stability rows of the oscillator (planned)
   * - RC-4
     - The plan (DR-11) ties the first pair's n-well to its common source. That well turns the pair's gate-to-body capacitance into a second path from the moving common source into a still input (2.8 mV against 1.9 mV on a 20 kohm input for a 16 um2 pair with no tail capacitor, tt), and the drains' junctions in that well carry the common source's motion into mid_p and mid_n, unequally where the drains differ in area. With diodes that keep enough gain, the pair was also crushed at a 0.3 V input (margin -25 to -304 mV over the corners for the topology study's eq_second).
     - medium
     - The first pair sits in the tails' vdd well. Its body effect lifts cs1 at low inputs, which leaves 280 to 537 mV of margin at 0.3 V, and the tail keeps 191 mV at 1.5 V at ss_cold (headroom table of the preamplifier page, commit 97472d6). The second pair keeps its own well.
     - headroom table; settle and kickback benches of the study at 0.3, 0.9 and 1.5 V; stretch rows preamp_settled and preamp_kickback at the three levels
   * - RC-5
     - A capacitor on the first pair's common source (1.2 pF) cut the kickback to 0.69 mV on the schematic, but cs1 then recovers in about 23 ns, and the slow common-mode tail becomes a differential error through any asymmetry of the two sides. In the first layout, where cs1 coupled 3.5 fF into mid_n and 2.0 fF into mid_p, the extracted settled fraction at ss_hot fell from 0.96 to below 0.55. Device mismatch does the same on silicon.
     - high
     - No common-source capacitor. The kickback is held by the pair's area and the vdd well, and every differential net is laid out with both sides alike (two-row pairs, mirrored columns).
     - topology study (preamplifier topology page); stretch row preamp_settled
   * - RC-6
     - The chosen preamplifier settles to 0.994 at ss_hot on the schematic but much less on the extracted layout (preamplifier topology page). The first stage is still recovering when eq releases at 11.4 ns, since the input's own edge takes 10 ns, and wiring of about 5 fF on pre and 10 fF on mid slows both stages.
     - high
     - Closed. The solver counts the wiring of the extracted layout on mid and pre (11.3 and 9.1 fF, design targets), the drain junctions (kit constants measured by admittance, test comparator-kit-1) and the latch's load through the plates, and models the first stage's leftover of the old step at the eq release. With the second stage at 3 uA the extracted preamplifier settles to 0.994 or more at every corner and input level (``signoff run signoff/comparator.toml`` at commit 70336c0), against 0.994 to 0.997 that the solver predicts for the bench's 20 fF latch load at ss_hot.
     - stretch row preamp_settled (extracted, every corner and input level); tests comparator-settled-1 to 4
   * - RC-7
     - No preamplifier candidate meets the noise row with the others. Diodes that leave the first pair saturated at a 0.3 V input cap the first stage's gain at about 2.5, so the first loads and the second stage add to the pair's own noise: 366 uV at ff_hot for the chosen topology, 332 uV without eq (which settles to 0.935), and 289 uV only for eq on both stages, which kicks 12.5 mV.
     - high
     - Open. The equation set predicts 288 uV at ss_hot for its sizes, with the second stage's larger current and the latch's load narrowing the noise bandwidth, but on the first sizes it read 11 to 17 percent below the study's noise bench (RC-10), so the row stays pending until the noise bench measures the comparator.
     - noise bench of the topology study; noise row (planned)
   * - RC-8
     - The plan's stage-2 range (3 sigma of the stored offset at most half of ln(1 / r_2) / (gm/ID)_in2) has no bound for the chosen preamplifier, whose loads are diodes alone (r = 0). Such a stage does not collapse, but a stored offset still steers its pair, and each side then settles with its own diode at its own current: at the stored offset of 85 mV the slower side's pole is 13.2 ns against 10.5 ns balanced at ss_hot (comparator sizing page, commit d12f1ae).
     - medium
     - For r = 0 the collapse point is taken where the pair steers 90 percent of its tail to one side, ln(19) / (gm/ID)_in2, and half of it is the range (103 mV at ff_cold against 80 mV stored). The settled fraction is computed with each side's pole at its own current, weighted by its gain, instead of the plan's slowdown factor, which the equations keep for cross-coupled loads.
     - tests comparator-range-1 and 2; settled fraction at every corner
   * - RC-9
     - The offset allotment gives the equalisation residual 0.5 mV, which needs 3 sigma(V_os,pre) of at most 9.9 mV at f = 0.95. Auto-zero stores the whole preamplifier's offset, 32 to 33 mV at 3 sigma for a first pair of 3.52/0.5 um (two units a side), and a pair large enough for 9.9 mV (about 35 um2) would raise the kickback past 1 mV through its gate capacitance by the solver's kickback estimate (0.70 mV for today's 3.5 um2, nearly all of it through that capacitance).
     - medium
     - None in the sizes. The solver reports the term over its allotment (1.62 mV at ss_hot) and holds the total, 2.35 mV against the limit of 3.0 mV (offset budget page). The offset rows under mismatch decide.
     - offset, offset_tt and offset_ss rows (planned)
   * - RC-10
     - The plan's noise table covers gm/ID of 5 to 20, but the chosen second-stage diode sits near 4, and at 125 C the pfet's gm/ID peaks at 16.4, so a first pair at 17.5 and 27 C runs at 15 to 16 when hot and above 20 when cold. On the first sizes the equation set read 307 and 302 uV at ss_hot and ff_hot against 344 and 366 uV from the study's noise bench (11 and 17 percent low, wiring left out as in the bench).
     - medium
     - The noise table adds gm/ID points of 3, 16 and 25. The noise prediction is compared with the noise bench at every corner by the prediction check (pending row pengm:predict:noise).
     - noise prediction against the noise bench (planned)
   * - RC-11
     - The device tables are read from 10 um devices, and the solver's operating points of narrow devices inherit their current density: a 1 um nfet at the gate voltage found for 2 uA carries 1.88 uA (6 percent less, tt). The loads (0.42 to 0.97 um), the switches and the latch's output stage are that narrow.
     - low
     - Open. The error is within the prediction check's 25 percent, and test solver-operate-4 stays as a listed miss.
     - test solver-operate-4 (listed miss)
   * - RC-12
     - The plan's settling model starts the second stage from zero difference when eq opens. The eq switch (0.42/1 um) has a finite on-conductance beside the diodes, so the second stage still follows part of the first stage's leftover while eq is closed: on the extracted first sizes at ss_hot, pre held -6.8 mV and mid -20 mV of the old step when eq opened, and the linear model with both gave the measured settled fraction within 2 percent.
     - medium
     - The solver holds the second stage at its free output times g_d2 / (g_d2 + 2 g_eq) until release, with g_eq the switch's triode conductance from the tables, and ramps the first stage over the input's 10 ns edge.
     - test comparator-settled-3; stretch row preamp_settled
   * - RC-13
     - With the 36 to 44 MHz band, the decision limit allows only n = 3 clocks (4 clocks at 36 MHz take 111 ns). The chosen sizes settle to 0.952 at ss_hot with the fast edge at 44 MHz, so the band that the comparator accepts, 30.8 to 44.2 MHz, holds the assumed band with 0.5 percent to spare at the top.
     - medium
     - The solver emits the band, and the oscillator's clock_band row must hold it at every corner. A faster second stage would widen the top of the band at the cost of supply current (7.8 uA predicted against 8).
     - clock_band row of the oscillator (planned); decision row at both edges (planned)
   * - RC-14
     - The double-tail latch's input pair is sized from its offset allotment at f A alpha of about 5.5, so each device is 38.5 um2 (8 x 4.81/1 um). Its channel couples the floating plates to its drains and common source: when clk falls and the precharge pulls the drains to vdd, the pair's channel and common source follow and bootstrap both plates by up to 1.5 V in common mode (lat_p from 1.23 to 2.7 V at tt). pre follows through the coupling capacitors, drives the second pair out of saturation, and the first stage's gate capacitances put the kick on the inputs: 5.4 to 27.9 mV through 20 kohm on the schematic (``.ci/run`` at commit 274f181), against 0.63 mV for the linear part alone.
     - high
     - Open. Three latch input stages were simulated on the schematic at tt (kickback bench, decision bench at 44 and 36 MHz): the double-tail stage of the plan, 16.4 mV and a right decision in 72 ns; the pair always on from vss with clocked switches in its drains, 0.77 mV, but the drains share charge with the pair's inverted channel and fall at once, so the search never converges and every decision reads 500 ns; the clocked tail kept and switches added in the drains, 1.34 mV and the same failure. A static gain stage between the plates and a much smaller latch, or a higher preamplifier gain that lets the latch pair shrink, are the ways left; the first adds supply current, which RC-15 has no room for.
     - kickback row on the schematic (pending row comparator:spec:kickback/schematic)
   * - RC-15
     - The supply row holds the whole comparator to 8 uA. The preamplifier takes 7 uA (4 and 3 uA), because the second stage must settle behind the latch's load on the plates, and the latch input stage recharges about 200 fF each decision, most of it the bootstrapped channel and common source of RC-14. The schematic draws 8.2 to 9.3 uA (8.44 uA at tt, 7.07 uA of it with az, eq and clk held low), against 7.7 to 7.8 uA that the equation set predicts.
     - high
     - Open. The supply bench runs every corner at 0.9 V, and the row stays pending with its figure. The equation set's switched charge leaves out the bootstrap.
     - supply row on the schematic (pending row comparator:spec:supply/schematic)
   * - RC-16
     - The plan asks every bench to run at both edges of the comparator's clock band, but that band is computed from the predicted decision time, so its slow edge is where the decision meets 100 ns by construction, and any prediction error decides the row.
     - low
     - The benches run at the edges of the band that the oscillator is to hold, 36 and 44 MHz, which the solver's band must contain (30.8 to 44.2 MHz). When the oscillator exists its own band replaces these edges.
     - decision, kickback and supply benches; clock_band row of the oscillator (planned)
   * - RC-17
     - The plan's equalisation residual, 3 sigma(V_os,pre) (1 - f) / f, with f at the operating point of the stored offset, is ten to forty times too small for the chosen preamplifier. A series source of 3 sigma (32 to 33 mV) at the input, stored by auto-zero, moves the trip point by up to 3.87 mV (ff_cold, schematic, ``bin/pengm predict`` at commit 274f181), where the formula with the equations' f gives 0.105 mV and the balanced settling on the schematic is 0.999. With the stored offset the second stage starts each step far from its balanced operating point, and its low-current side settles much more slowly than one pole per side. Under mismatch (40 samples, schematic) \|mean\| + 3 sigma is 3.27 to 4.22 mV over the corners against the limit of 3 mV.
     - high
     - Open. The stored offset must shrink (a larger first pair, against the kickback row) or the second stage must settle further before the strobe (more current, against the supply row, or a fourth clock, against the decision row). The offset rows stay pending with their figures, and the prediction row pengm:predict:residual with both figures.
     - offset rows on the schematic; prediction check's planted offset

Sixth round: the pre-latch
--------------------------

The first comparator's latch sat on the plates (RC-14), and DR-31 to DR-39 came from simulating variants of its netlist and from a reading of the changed plan. The fixes below are in the comparator of the netlist writer and the equation set, and every figure was measured on the schematic by ``signoff sim`` or by the prediction check.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-31
     - The latch's input pair on the plates bootstraps them by about 0.85 V when clk falls and moves both inputs by 16 to 28 mV.
     - high
     - An always-on pre-latch (pfet pair on the plates, nfet diode loads) between the plates and a small double-tail latch, auto-zeroed in unity feedback, with plate capacitors to vss. No clocked device touches the plates.
     - kickback row at every corner and input level
   * - DR-32
     - The strobe's edge, not the settling before it, left most of a planted 32 mV offset (3.85 mV of trip shift at tt).
     - high
     - DR-31's latch side. The equation set's residual is compared with a planted 3 sigma offset by the prediction check.
     - offset rows; prediction check (residual)
   * - DR-33
     - xhigh_po has no temperature coefficient in ngspice 45, so a part whose gain rests on it is signed off at the wrong resistance.
     - high
     - The pre-latch's loads are long nfet diodes, so the comparator holds no xhigh_po and needs no resistor-temperature check.
     - netlist (no resistor in the comparator)
   * - DR-34
     - The kickback window opened at taz, after the auto-zero release.
     - medium
     - Every window opens 10 ns before az falls. inn's own 0.5 mV ramp at taz is inside its window, and its lag of a few tens of uV counts as kickback.
     - kickback row
   * - DR-35
     - Offset against supply and noise: no point of the first grid met all three.
     - high
     - Closed on the schematic by the sizes of the comparator design page: long first-stage loads for gain, neutralising capacitors for the first pair's drain overlap, eq without dummies, and the currents split 8:4:2 bias units.
     - offset, supply and noise rows at every corner
   * - DR-36
     - 2 of 240 offset runs stopped with "Timestep too small" on the B source that added the search's dac to the input.
     - medium
     - The dac is a sum of bridge-controlled currents into 1 ohm with a 1 ns lag, and inp is driven from inn through a linear e source. The old failure did not reproduce on the old netlists; all 440 runs of the offset rows gave a value on the pre-latch design.
     - offset and offset_ss rows at every sample; tests bench-path-1 to 5
   * - DR-37
     - The pre-latch remembers the previous decision, and its pole with the latch's load can leave the old sign at the strobe.
     - high
     - An eq switch across the pre-latch's outputs clears it with the second stage, and its pole (drain junctions, the latch pair's gates, the loads' gates and wiring) enters the settled fraction through a first-order lag after release.
     - decision row; test comparator-through-1; prediction check (settled)
   * - DR-38
     - The noise bench and the equations left out the pre-latch's own noise.
     - high
     - The bench takes a second .noise at the pre-latch outputs and keeps only what is left after the preamplifier's noise carried through the plates, frequency by frequency (RC-19), and the equations add a pre-latch term over its own pole.
     - noise row; prediction check (noise)
   * - DR-39
     - A resistor-temperature check on every xhigh_po row would break the CI budget.
     - medium
     - No xhigh_po in the comparator (DR-33), so no such check runs.
     - CI time on 2 cores in the README

Cases measured on the pre-latch design
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - RC-18
     - The kit's ff model of pfet_g5v0d10v5 at 0.5 um length gives a bulk current of up to 0.7 of the drain current for finger widths of 3.06 to 3.18 um, and under 0.01 at every other width from 0.42 to 10 um (single device at -40 C, vsd 0.65 V; tt and ss give none). A first pair of 3.08 um fingers drew 3.6 uA from its vdd well at ff_cold, so the supply read 11.8 uA and the first stage's gain fell from 4.4 to 2.5.
     - high
     - The kit entry pfet_avoid names the window, and the equation set gives a pair two more fingers when its finger width falls in it.
     - supply and noise rows at ff; pair sizes in the sizing page
   * - RC-19
     - The plan's noise figure, sqrt(2 onoise_pre^2 / A0^2 + onoise_op^2 / A_op^2 + kT/C), counts the preamplifier's noise three times, because the noise at the pre-latch's outputs holds the preamplifier's noise carried through the plates as well as the pre-latch's own.
     - medium
     - The bench subtracts, frequency by frequency, the preamplifier's output spectrum times the gain from pre to the pre-latch outputs, and adds only the remainder, the pre-latch's own noise, to twice the preamplifier's. With az low the plates float, so the bench holds them at the auto-zero level through 10 Gohm (1 Tohm let leakage pull them 0.5 V down at ff and 125 C).
     - noise row; prediction check (noise)
   * - RC-20
     - The eq dummies are driven by eqb from the comparator's own inverter, which switches half a nanosecond after eq, and each edge put a 40 mV common-mode spike on pre that reached the inputs (1.39 mV of kickback at ff_cold against 0.91 mV without dummies). Without plate capacitors every eq, az and strobe edge moved the plates and pre in common mode (3.9 mV).
     - high
     - No dummies on eq (the switch is 0.42/1 um), plate capacitors of 20 fF, nfet capacitors of 1.5/2 um on mid, which slow the first stage's response to what reaches it from pre, and neutralising nfets that cancel the first pair's drain overlap (the linear part fell from 0.87 to 0.39 mV on the first trial).
     - kickback row
   * - RC-21
     - The first-stage loads carry as much thermal noise as the input pair in the kit's models, although their gm is a third of the pair's, and the second stage adds its noise over A1^2. A first stage on loads of gm/ID 6.5 read 349 uV at ff_hot.
     - high
     - Loads of 0.42/4 um at gm/ID 3 double A1. The first pair then leaves saturation at a 0.3 V input, which only lowers its gain there, so the equation set holds the pair's headroom at the middle of the range (0.9 V) and reports the figure at 0.3 V. The decision, kickback and offset_ss rows are held at 0.3 V on the benches.
     - noise row; decision, kickback and offset_ss rows at 0.3 V
   * - RC-22
     - The set-reset latch rests at its balance point in the operating point from which every transient starts: with az high and clk low the comparator drew 77 uA at tt and 217 uA at ff_cold in that operating point, against 7 uA of tails, and out sat at mid-rail until the first decision. How much of that reached the supply bench was not measured apart from the bulk current of RC-18.
     - low
     - az is a third input of q's nor gate, so out is low through auto-zero.
     - supply row
   * - RC-23
     - Offset runs stopped with "timestep too small" on the branch of the e source that drives inp from the search's dac, at clk's falling edge, in the kit's hsa mode (2 of 200 runs on two candidates). The same deck ran to the end without the kit's spinit, which is why the earlier failure of DR-36 did not reproduce outside sign-off.
     - medium
     - The decision and offset benches drive inp through 100 ohm with 10 fF at the source. The failing runs then gave a value.
     - offset rows at every sample; tests bench-path-5 and 6
   * - RC-24
     - The plan defines the settled fraction from the end of the eq pulse, with stage 1 at rest, while the equation set started it from the previous 75 mV step through the input's edge, which mixes the memory of stage 1 into the residual of the stored offset.
     - medium
     - f is taken from the eq release with stage 1 holding its level, as the plan defines it, through the pre-latch's lag. The memory of a 75 mV step is the separate figure settled_balanced, compared with the settled bench by the prediction check, and the decision bench shows that the decision after such a step is right and in time.
     - prediction check (settled); decision row

Ninth round: the search span, the solver's headroom and the fs_hot_low corner
-----------------------------------------------------------------------------

The offset search, the tables that the solver reads and the corners of the headroom check were found short when the pre-latch comparator was run at the bottom of the input range (DR-47). The figures below come from ``signoff run signoff/comparator.toml`` on the netlists of commit f4a444e, whose searches already had the span of DR-51, and from the characterisation of the device tables at the devices' own widths.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-51
     - The offset search had 11 bits of 10 uV, so it could print only -10.235 to +10.235 mV and printed an end code as a measurement. Forty such values give at most about 32.7 mV of \|mean\| + 3 sigma, so offset_ss (limit 37.5 mV) could never fail.
     - high
     - Both searches take 10 uV steps at the SAR common mode (a span of 10.23 mV, twice the offset row's 3 mV) and 100 uV at every other level (102.3 mV, twice offset_ss's 37.5 mV). The netlist stage refuses a search whose span falls short of twice its row's limit. A search that ends on its first or last code reads 1000 mV of its own sign in the offset bench and 500 ns in the decision bench. With that span the pre-latch comparator ended on an end code for 36 of 40 samples at fs_hot_low and 0.3 V, 29 at ss_hot and 7 at ff_hot, and offset_ss read 2883 mV.
     - tests bench-span-1 to 4; offset_ss at every corner and level
   * - DR-52
     - The solver read 0.42/4 um loads from 10 um tables and clamped the first pair's source-bulk voltage at 1.5 V, so its headroom at the bottom of the range was about 100 mV too high at ss and it named ff_hot the worst corner.
     - high
     - Device tables at finger widths of 0.42, 1 and 10 um, read linearly in 1/W, and a source-bulk grid to 2.5 V; a lookup outside a grid fails with the request. The V_GS of a 0.42/4 um nfet at 2 uA and 125 C from the tables matches ngspice within 0.05 mV at every process (the 10 um rows were 101 mV low at ss). Every device of the equation set is read at its own finger width. With these tables the design of commit 2178769 is refused at ss_hot (f = 0.941 at three clocks of 44 MHz), because its narrow loads and switches are slower than the 10 um rows said.
     - tests solver-operate-5, solver-vsb-1 and 2, solver-width-1 to 4; prediction check (vsd_pair1_low, vsd_tail1_top)
   * - DR-53
     - The bottom of the input range is worst at fs, 3.0 V and 125 C, a corner outside every check.
     - high
     - The lock adds fs_hot_low, at which every comparator row without a corner list runs. The equation set checks the first pair at 0.3 V and its tail at 1.5 V at every process section, both supply ends and both temperature ends, and ``bin/pengm size`` prints both at each of the twenty points. The check lists a shortfall until stage 1 is re-sized. On the pre-latch comparator the noise row read 24,938 uV at fs_hot_low and 0.3 V.
     - rows at fs_hot_low; tests comparator-ends-1 and comparator-corners-1; the headroom table of the sizing page

Stage 1 re-sized for the bottom of the input range
--------------------------------------------------

The first stage was re-sized on the specification's rows, with the attempts of the comparator design study page. Every figure below comes from ``signoff sim`` or ``signoff run`` on the schematic, the last from ``signoff run signoff/comparator.toml`` on the netlists of commit d41246d.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-47
     - At 0.3 V and 125 C the first pair's source sat 10 to 23 mV above its drains, the gain to pre fell to 0.065 at fs_hot_low, and the noise row read 24,938 uV there.
     - high
     - A bleed of 0.625 uA a side beside 1.2/4 um diodes carrying 1.375 uA. The pair keeps 179 mV at fs_hot_low and 0.3 V (340 to 559 mV at the other corners), the gain to pre is 9.5 to 11.2 over the range, and noise reads 205 to 287 uV at every corner and level. The equation set checks the pair at 0.3 V and its tail at 1.5 V at twenty points of process, supply and temperature.
     - noise and offset_ss rows at 0.3 V; the headroom table of the sizing page; prediction check (vsd_pair1_low)
   * - DR-55
     - The coupling-capacitor fault's catch depends on A alpha, which a bleed raises.
     - medium
     - Re-run at offset_ff on the re-sized schematic: 3.55 mV at ff_cold and 3.30 mV at ff_hot against 1.31 mV without it, caught.
     - faults check
   * - DR-56, DR-57
     - A bleed larger than the starved side of a 75 mV step cuts its diode off; wider diodes alone cost A1.
     - high
     - A bleed of about three quarters of the starved side's current at -40 C, held there by the equation set's check (RC-27).
     - decision and kickback rows at every corner and level
   * - RC-25
     - With a bleed, mid sits near 1.0 V, and at a 1.5 V input the neutralising nfets' channels form (gate 0.5 to 1 V above mid): 5.2 mV of kickback at ff_cold where pfets gave 1.9 mV and no neutralising devices 2.4 mV.
     - high
     - The neutralising capacitors are pfets in the vdd well, whose body effect keeps them off over the whole input range.
     - kickback row at 1.5 V
   * - RC-26
     - A pfet of a quarter of the bias unit's width carried 0.22 uA instead of 0.125 uA, so the bleed was 75 percent above its nominal value.
     - medium
     - The equation set sizes the bleed's reference pfet from the tables at its own width (0.45 um for 0.125 uA).
     - test comparator-mirror-1 against ngspice
   * - RC-27
     - The tables hold the pair at a drain voltage of vdd/2 and give the starved side of a 75 mV step 0.66 uA at ss_cold where the schematic's operating point reads 0.82 to 0.93 uA, so a check of twice the bleed would refuse a bleed that kicks 0.7 mV.
     - medium
     - The check holds the starved side at 0.95 of the bleed by the tables, set from the kickback of bleeds of 0.66, 0.84 and 0.88 uA (0.78, 0.96 and 1.58 mV at -40 C and 1.5 V).
     - test comparator-bleed-2; kickback row
   * - RC-28
     - The plan allots 1.2 mV to the latch input and 1.2 mV to the latch output stage. With the re-sized preamplifier's lower gain the latch pair grew to 3.99/1 um, which took the supply to 7.98 uA, while the output stage's term is 0.11 to 0.19 mV.
     - medium
     - The latch side's allotment is split 1.6 and 0.8 mV; the total of the budget rises from 2.3 to 2.4 mV against the 3 mV limit.
     - offset rows; test comparator-budget-2
   * - RC-29
     - DR-49 expects the first tail's quarter-width fault to survive, because stage 1's pole is far faster than the strobe.
     - low
     - With a bleed of 0.625 uA a side, a first tail of 1 uA leaves each diode nothing, stage 1 stops and the decision reads 500 ns at every corner and level: the fault is caught on the schematic.
     - faults check (tail_quarter_width)

The clock band and the strobe-to-output time
--------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-44, DR-54
     - The benches strobed at a typed 36 and 44 MHz while the equation set emitted a band whose slow edge rested on the predicted strobe-to-output time, so no bench ran where a tail fault would fail.
     - high
     - One band in bench.tcl: the fast edge from the settled fraction, the slow edge from the decision limit less the measured strobe-to-output time (8.04 ns, a design-file entry that names its run) and 3 ns of margin, 33.72 to 44.38 MHz. The sequencer include writes both edges, and the decision, offset, kickback, supply and settled benches strobe at them.
     - tests bench-band-1, comparator-band-3 and bench-read-1
   * - DR-48
     - The prediction check compared the whole decision time, whose strobe delay is an input.
     - medium
     - The check compares the decision less n clocks of its edge with the equations' regeneration and buffer times at every corner (strobe_output). It reads 6.7 to 8.0 ns against 1.3 to 1.7 ns predicted and is listed (RC-30).
     - prediction check (strobe_output); test predict-strobe-1
   * - DR-49
     - Only the pre-latch's tail was expected to fail the decision row.
     - medium
     - At the band's slow edge the three tail faults read as the faults check lists them; the first tail is caught as RC-29 says.
     - faults check
   * - DR-59
     - The prediction check compared equations that carry the wiring expected after extraction with a schematic that has none.
     - medium
     - The equation set evaluates the final sizes twice: with the design file's wiring for its checks and the sizing page, and without it for predictions.tcl, which records the wiring it assumes; the prediction check refuses predictions that assume any wiring on the schematic.
     - test predict-wiring-1
   * - RC-30
     - The equations give 1.3 to 1.7 ns from the strobe to out, the schematic 6.7 to 8.0 ns. At ss_hot the latch's drains first rise 0.19 V above vdd through the precharge pfets' overlap as clk rises, then take 4.5 ns to fall to vdd/2 and about 5.5 ns to release the reset nfets, against the 0.74 ns of integration that the equations give; regeneration and the set-reset latch take the remaining 2.5 ns. The drains fall at about 0.6 V/ns, where the equations' integration time implies about 3 V/ns (waveform of the decision bench at ss_hot and 0.9 V, netlists of commit 199d486).
     - medium
     - Open: the slow edge uses the measured time, and pengm:predict:strobe_output lists the miss with both figures. The latch pair's current while its tail leaves triode, with its gates at the pre-latch's output level (0.88 V at ss_hot), and the kick of the precharge are the terms to examine.
     - prediction check (strobe_output)

The whole comparator's layout
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-37
     - The pre-latch's outputs were expected to be the node that extraction slows most.
     - medium
     - The pre-latch pair is drawn as a common centroid whose drain lanes keep a slot apart. Its outputs carry 9.6 fF after extraction against the 3 fF that the design file assumes, and pre and the plates carry more (RC-36).
     - test layout-wiring-1, listed as a miss
   * - DR-46
     - The kit's subcircuits leave ad, as, pd and ps at zero, so no schematic run saw a junction.
     - high
     - The netlist stage writes every device's junction areas and perimeters from the strips that the layout draws, and the equation set's junction constants per um of width were compared with ngspice.
     - tests netlist-junctions-1 and comparator-kit-1; LVS compares the device sizes
   * - RC-36
     - After extraction the comparator decides wrongly at the band's fast edge at every corner, and at the slow edge at ss_hot, ff_hot and fs_hot_low; elsewhere it takes 101.8 to 103.9 ns (signoff run on the layout of commit d52355b). The extraction puts 28.7 to 34.0 fF on pre, 26.0 fF on the plates and 9.6 fF on the pre-latch outputs, against 7.7, 5.0 and 3.0 fF in the design file. With the extracted figures in the design file the equation set gives a second-stage pole of 24.8 ns and a settled fraction of 0.823 at ss_hot, and refuses the sizes. A waveform of the decision bench at ss_hot, 0.9 V and the fast edge (extracted netlist of commit b89996e) shows the same: before the step mid holds -259 mV and pre -602 mV, mid has recovered only to -102 mV when eq falls 11 ns into the step and crosses zero at about 40 ns, and pre follows it with a time constant of about 24 ns, so the plates still hold the old sign at the strobe (67.6 ns). Where the slow edge decides (tt, ss_cold, ff_cold), out follows the strobe by 12.9 to 14.9 ns against the 8.04 ns measured on the schematic, so the latch side is slower after extraction as well. The eq kick of RC-37 is not the cause: with every capacitance of eq's wiring removed from the extracted netlist, the decision at tt stays wrong at the fast edge and takes 103.6 ns at the slow edge.
     - high
     - Open. Five variants of the design file were extracted and simulated, and each decided wrongly at ss_hot, and a sixth was refused by the equation set (comparator design study, attempts 27 to 32). The comparator must be re-sized with the extracted wiring in the design file, which the equation set then holds to the settled fraction. The decision row stays pending with its figures.
     - decision row; test layout-wiring-1
   * - RC-37
     - After extraction the kickback is 4.8 to 7.7 mV against 1 mV, on the schematic 0.57 to 0.72 mV. The largest excursion of a still input comes 11.8 ns into every step, when eq falls, and is common to both inputs (tt, 0.9 V, fast edge). The eq wire runs up beside the capacitors next to vbp and pre and carries 3.7 fF to vbp, 2.5 and 2.7 fF to pre_n and pre_p, 1.9 fF to the pre-latch's common source and 0.5 to 0.9 fF to each pre-latch output. With every capacitance of eq's wiring removed from the extracted netlist the same run kicks 0.99 mV, with only that to vbp removed 3.23 mV, and with only that to pre, the plates and the pre-latch removed 3.77 mV. vbp is the tails' gate line, so each eq edge moves every tail's current and with it the first stage's common source, which the pair's gate capacitance couples to both inputs.
     - high
     - Open. eq must be drawn away from vbp and pre, with a supply wire between them, and vbp needs its own decoupling in the column. The kickback row stays pending with its figures.
     - kickback row
   * - RC-38
     - An offset run of the extracted netlist took about 9 to 10 s of one core at tt on a loaded machine against 3.3 s on the schematic, and sign-off runs 640 of them and the faults 120 more. A whole CI run pinned to 2 cores took 6625 s at commit 3263bc4, against the budget of 3600 s.
     - medium
     - Open. The offset bench runs at a relative tolerance of 5e-4 instead of 1e-4 (the row's figure within 1.5 uV at tt, comparator page) and the preamplifier's kickback deck at 0.5 ns steps. The README's budget table gives where the rest of the time goes.
     - README budget table

The ring oscillator on its schematic
------------------------------------

The oscillator has no layout yet, so every row below holds its schematic. The figures of the current design come from ``signoff run -j 6 signoff/ring_oscillator.toml`` and ``bin/pengm predict-oscillator`` on the netlist that design/ring_oscillator.tcl gives (ring oscillator page), and those of rejected designs from hand-written netlists run at the same corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-40
     - An xhigh_po bias resistor is simulated without its temperature coefficient.
     - high
     - Every resistor is res_generic_nd, whose coefficients ngspice applies about its own tnom of 27 C. The equation set takes the sheet resistance, coefficients and widening from the kit's parameter files, and a test compares them with ngspice at tt and ss_cold within 1 percent.
     - test oscillator-resistor-simulated; frequency row
   * - DR-41, DR-58
     - Mismatch spreads the frequency past the band.
     - high
     - Open: over 40 samples the mean and 3 sigma span 32.20 to 40.30 MHz at tt, against 33.72 to 44.38 MHz. The beta multiplier's current, copied fifteen times into the nfet reference, carries most of it, because it works in weak inversion, where a threshold step of m1 against m2 moves I_B by its ratio to I_B R_B (about 56 mV).
     - clock_band_mismatch (pending)
   * - DR-42
     - A start-up that leaks moves the frequency.
     - medium
     - The start-up switch's gate is held low by a detector of four m1 units against four stacked 0.42/8 um pull-ups. The osc bench prints the start-up node.
     - startup row; startup_removed fault (pending until a layout exists)
   * - DR-43
     - The seven corners hide the oscillator's extremes.
     - high
     - Four corners cross the resistor setting with the devices. The schematic runs at 31.52 to 37.61 MHz over the seven corners, at 43.92 MHz at ss_res_low (3.0 V, -40 C) and at 27.83 MHz at ff_res_high (3.6 V, 125 C), so clock_band stays pending with its slow-side misses.
     - clock_band at every corner, both supplies
   * - DR-44
     - The band had no margin at its slow edge and was typed in each bench.
     - high
     - The oscillator reads the band from the comparator's bench values, and its equation set writes the clock_band rows of the sign-off from them (build/ring_oscillator/band.toml).
     - test oscillator-band-from-bench
   * - DR-45
     - Mismatch is sampled only at tt.
     - medium
     - clock_band_mismatch samples tt and the equations' slowest and fastest corners (ff_res_high, ss_res_low): 25.06 to 30.45 MHz and 38.51 to 48.97 MHz.
     - clock_band_mismatch (pending)
   * - DR-46
     - No schematic run sees the junctions.
     - medium
     - The netlist writes ad, as, pd and ps of every transistor, and C_L counts the drain junctions of each stage.
     - frequency prediction
   * - RC-31
     - With a beta multiplier and a V_GS / R current summed into the references, the frequency fell by 17 to 18 percent from 3.0 to 3.6 V at tt with 0.42/4 um sources, because a starved node travels from its rail to the next stage's switching point, about vdd less a V_GS. The feasibility's flat supply came from the short mirrors' output conductance.
     - high
     - A res_generic_nd strip from the far rail feeds each reference diode, so its current follows vdd less its V_GS as the travels do. The V_GS / R branch and its 0.54 Mohm are gone. At tt the schematic reads 32.69 to 38.32 MHz over supply and temperature (stability, a stretch row).
     - stability row
   * - RC-32
     - With 1.25/8 um stage sources and 1/1 um inner devices, hand-written rings ran at 93 to 143 MHz with nodes between 0.33 and 2.72 V, or at 364 MHz with nodes between 1.12 and 1.69 V (ff_cold), at corners where others ran near 30 MHz. Charge on the node between a wide source and its inner device couples each input to the output faster than the starved current does.
     - high
     - One-unit stage sources of 0.42 um width, minimum inner devices and separate gate loads. Every corner of the sign-off oscillates rail to rail.
     - frequency and duty rows
   * - RC-33
     - A 0.42 by 3300 um res_generic_nd strip read 687 kohm at ss and 125 C against 1035 kohm from its sheet resistance, because its substrate diodes leak about 50 nA at 0.1 V.
     - low
     - None in the design (about 2 percent of r3's current); the resistor test compares at -40 C.
     - test oscillator-resistor-simulated
   * - RC-34
     - The schematic's settled frequency lies at 0.86 (ss_hot) to 1.12 (ff_res_high) times the equations' figure, inside the prediction check's 25 percent but as wide as the band's half width, so the band cannot be enforced by the equations.
     - medium
     - Open: the solver refuses a design outside the 20 to 80 MHz row and prints the band's misses as binding.
     - prediction check (frequency)
   * - RC-35
     - The supply reads 40.05 uA at ff_hot, because the fifteen copies of I_B carry about 10 uA into the nfet reference.
     - medium
     - Open: a stronger beta multiplier current with fewer copies, or a divided copy, would cut it.
     - current row (pending)
   * - RC-39
     - The osc bench read the clock 0.6 us after en, before the bias settled, so every figure read a faster clock.
     - high
     - The osc bench starts with the bias settled, and a settling bench times the recovery.
     - settling rows
   * - RC-40
     - With en low the stages keep running on r3 and r4, and a 20 ns supply ramp carries vbp up near vdd, so decisions fail until az has been held 1.0 us.
     - medium
     - Stated on both pages.
     - powerup bench
