Comparator design study
=======================

The comparator of the comparator page was reached from the first point of the pre-latch (design review DR-31) by the attempts below. Each attempt was simulated on the schematic with the project's own benches through ``signoff sim signoff/comparator.toml BENCH --schematic`` (``--samples 40`` for the offset row), on hand-edited copies of the netlists of commit 2a12ab6 in a scratch copy of the project, or, from attempt 9 on, on netlists that ``bin/pengm size comparator`` and ``bin/pengm netlist comparator`` wrote from a changed design file. A figure is the worst over the five corners and, for decision and kickback, over 0.3, 0.9 and 1.5 V. The noise figures carry the pre-latch's own noise (design review DR-38) from attempt 2 on. Units are bias units of 0.5 uA.

Attempts
--------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 10 10 10 10

   * - No.
     - Change against the line above
     - Noise (uV)
     - Supply (uA)
     - Kickback (mV)
     - Offset (mV)
     - Decision (ns)
   * - 1
     - The issue's first point with nfet diode loads of 0.42/2 um on a pre-latch of one unit: stages of 8 and 6 units, first-stage loads 0.97/2 um, 40 fF plate capacitors, the latch's clocked pfet 4/1 um
     - 419 (ff_hot)
     - 11.95 (ff_cold)
     - 0.94
     - not run
     - 95.5
   * - 2
     - The latch's clocked pfet 0.42/1 um, which the reset nfets fight for the whole integration
     - 419
     - 9.32 (ff_cold)
     - 0.94
     - not run
     - 95.5
   * - 3
     - Pre-latch of two units on 0.42/8 um loads (gain 3 instead of 1.4)
     - 342
     - not run
     - not run
     - not run
     - not run
   * - 4
     - First-stage loads 0.42/4 um (gm/ID 3), which doubles A1, and the second stage at 4 units
     - 234
     - 7.82 (ff_hot)
     - 1.17
     - 2.58 (ss_hot)
     - 88.6
   * - 5
     - No plate capacitors, the second stage at 3 units
     - 275
     - 7.39
     - 3.93
     - not run
     - 89.3
   * - 6
     - Plate capacitors of 19 fF, neutralising capacitors on the first pair, eq without dummies
     - not run
     - not run
     - 0.90 (ff_cold only)
     - not run
     - not run
   * - 7
     - nfet capacitors of 5/2 um on mid
     - 222
     - 7.86
     - 0.66
     - not run
     - 500 (wrong at ss_hot)
   * - 8
     - Plate capacitors of 40 fF, neutralising capacitors, no dummies, no capacitors on mid
     - 236
     - 7.85
     - 0.71
     - 2.06 (ss_hot)
     - 89.0
   * - 9
     - From the design file: stages of 7 and 6 units, pre-latch of one unit, 25 fF plates, a bias unit of 4 um length
     - 383
     - 11.82 (ff_cold)
     - 0.89
     - 1.68
     - 97.2
   * - 10
     - The first pair's fingers moved off 3.08 um, and az resets the set-reset latch
     - 345
     - 8.18
     - 0.96
     - not run
     - 97.2
   * - 11
     - Stages of 8 and 4 units, pre-latch of two units, 40 fF plates, the latch's clocked tail at 3 um length
     - 263
     - 7.58
     - 0.59
     - 1.44 (ss_hot)
     - 89.1
   * - 12
     - Stage 2 at 5 units, pre-latch of one unit, 20 fF plates, nfet capacitors of 2/2 um on mid
     - 301
     - 7.89
     - 0.58
     - 1.07
     - 93.1
   * - 13
     - Stage 2 at 4 units, pre-latch of two units, 10 fF plates, 2/2 um on mid
     - 288
     - 7.55
     - 0.75
     - not measured (one run stopped)
     - 89.1
   * - 14
     - First pair at gm/ID 19 (four fingers of 3.26 um), 20 fF plates, pre-latch loads 0.42/3 um
     - 250
     - 7.76
     - 0.94
     - 1.21
     - 91.3
   * - 15
     - Pre-latch of one unit on 0.42/3 um loads (gain 1.9), first pair at gm/ID 18
     - 295
     - 8.37
     - 0.63
     - 1.32
     - 106.4 (every corner late)
   * - 16
     - The chosen point: first pair at gm/ID 18.5 (four fingers of 2.6 um), nfet capacitors of 1.5/2 um on mid, pre-latch of two units, the latch's clocked pfet 0.42/2 um (``signoff run`` on the netlists of commit c7553af)
     - 264
     - 7.66
     - 0.91
     - 1.19
     - 92.2

Attempt 1 drew 2.6 uA of crowbar current in the latch's output stage, whose clocked pfet was 4/1 um. The pre-latch of attempt 1 had a gain of only 1.4, so its own noise was 228 uV at the input. The first-stage loads carry as much thermal noise as the input pair in this kit's models (their share stayed 0.4 of the output noise at a third of the pair's gm), so a lower gm/ID there cut the noise most. Removing the plate capacitors cut the spread of the offset at ss_hot from 0.83 to 0.25 mV (1 sigma, 40 samples, second stage at 4 units), but every eq, az and strobe edge then moved the plates' common mode, and the second stage carried it to the inputs (attempt 5). The eq dummies, switched through the comparator's own eqb inverter half a nanosecond after the switch, put a 40 mV common-mode spike on pre at every eq edge, and the eq switch alone kicked less than with them (attempt 6). The kit's ff model of the 0.5 um pfet gives a bulk current of up to 0.7 of the drain current at finger widths of 3.06 to 3.18 um, which loaded the first stage of attempt 9 (design review RC-18).

Attempt 11 met every row with margin on the schematic, but its 40 fF plates leave the settled fraction that the equation set computes behind the wiring expected after extraction at 0.886 at ss_hot, under the 0.95 that the equation set holds, and its offset total at 4.2 mV. Smaller plate capacitors settle faster and let more of the edges' common mode through to the inputs, which the capacitors on mid take back, and a wider first pair lowers the stored offset and the noise at the cost of kickback. Attempt 16 is the point of that trade that the equation set accepts (f of 0.956 at ss_hot) with every row met on the schematic. Its margins are 12 percent on noise, 4 percent on supply, 9 percent on kickback, 8 percent on decision and 60 percent on offset. A pre-latch of one unit (attempt 15) has too little gain and current to drive the latch in time.

Every attempt used MOS loads in the pre-latch, so the comparator holds no xhigh_po and the resistor-temperature check of the plan has nothing to check (design review DR-33).

Stage 1 at the bottom of the input range
----------------------------------------

At a 0.3 V input and 125 C the first pair of attempt 16 runs in triode at every process, because its source-gate voltage at gm/ID 18.5 falls with temperature while the 0.42/4 um loads at gm/ID 3 hold their gate voltage near 1.5 V (design review DR-47). The attempts below start from its netlists (commit 2178769) and were simulated on hand-edited copies of them with ``signoff sim signoff/comparator.toml BENCH --schematic`` (``--samples 40`` for the offset rows), the last from the netlists that the design file of commit d41246d gives. A bleed is a set of nfet current sources from each first-stage output to vss beside the diode load, mirrored from a reference diode that a narrow pfet feeds from vbp; its current is the reference pfet's measured current times the number of copies. V_SD is the first pair's source-drain voltage at 0.3 V at fs, 3.0 V and 125 C (fs_hot_low). Noise is the worst over every corner at 0.9 V (and over 0.3, 0.9 and 1.5 V where marked), kickback the worst at 1.5 V of ff_cold, ss_cold and ff_hot (or of every corner and level where marked), and decision the worst at every corner and level with the strobe at three clocks of 36 MHz.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 8 8 10 8 10

   * - No.
     - Change against attempt 16, or against the line above
     - V_SD (mV)
     - Noise (uV)
     - Supply (uA)
     - Kickback (mV)
     - Decision (ns)
     - Offset (mV)
   * - 17
     - Attempt 16 as it stands
     - 9.6
     - 24,938 (0.3 V)
     - 7.66
     - 0.91 (all)
     - 92.2
     - 1.19, 2883 at 0.3 V
   * - 18
     - Three 0.84/8 um bleeds a side from a 1.83/4 um pfet, 1.2/4 um diodes (design review DR-57)
     - 233
     - 310 (all levels)
     - 8.01
     - 4.97 (all)
     - 91.9
     - not run
   * - 19
     - Four 0.84/8 um bleeds from a 0.91/4 um pfet (0.88 uA), 1.5/4 um diodes
     - 263
     - 332 (all levels)
     - 7.91
     - 4.05 (all)
     - 91.9
     - not run
   * - 20
     - Three 0.42/8 um bleeds (0.66 uA), 1.2/4 um diodes, pfet neutralising capacitors in the vdd well
     - 183
     - 314
     - not run
     - 0.77
     - not run
     - not run
   * - 21
     - The second pair at 1.2/0.7 um (two fingers a side)
     - 183
     - 292
     - 7.91
     - 0.78
     - 91.9
     - not run
   * - 22
     - The second stage's loads at 4 um length
     - 183
     - 273 (all levels)
     - 7.90
     - 0.85 (all)
     - 91.9
     - 0.93, 3.02 at 0.3 V
   * - 23
     - As 21, with nfet capacitors of 4.5/2 um on mid
     - 183
     - 279 (all levels)
     - 7.90
     - 0.74 (all)
     - 91.9
     - 1.01, 2.99 at 0.3 V
   * - 24
     - As 23, stage 1 at seven bias units
     - 215
     - 287 (all levels)
     - 7.40
     - 0.76 (all)
     - 500 (ss_hot, 1.5 V)
     - 1.06, 2.00 at 0.3 V
   * - 25
     - As 23, stage 2 at three bias units
     - 183
     - 277 (all levels)
     - 7.39
     - 0.75 (all)
     - 500 (ss_hot, 1.5 V)
     - 1.15, 3.17 at 0.3 V
   * - 26
     - The chosen point, from the design file: five 0.42/8 um bleeds of a 0.125 uA reference (0.45/4 um pfet), 1.2/4 um diodes, pfet neutralising capacitors, 4.5/2 um on mid, the second pair at gm/ID 13.5 (0.95/0.7 um), and the latch pair sized from a latch-input allotment of 1.6 mV (``signoff run`` on the netlists of commit d41246d)
     - 179
     - 287 (all levels)
     - 7.80
     - 0.72 (all)
     - 91.4
     - 1.31, 3.10 at 0.3 V

The neutralising nfets of attempt 16 carry the first pair's drain overlap while they are off. With a bleed, mid sits near 1.0 V and its starved side falls further on a 75 mV step, so at a 1.5 V input each nfet's gate is 0.5 to 1 V above its source and drain, its channel forms, and its gate capacitance rather than its overlap couples the input to mid. That, and not the bleed's cut-off alone, made attempts 18 and 19 kick 4 to 5 mV at -40 C and 1.5 V: without neutralising devices attempt 20's bleed kicked 2.41 mV there, with the nfets 5.20 mV and with pfets 1.91 mV. A pfet in the vdd well has its bulk 2 to 2.6 V above mid, so its threshold with body effect stays above the 0.3 to 1.2 V that its gate can reach below mid, and it holds only its overlap over the whole input range.

A bleed near the starved side's current on a 75 mV step leaves the diode nearly off, and the output then swings far and back on every step. At -40 C, where the pair steers hardest, the schematic's starved side carries 0.82 to 0.93 uA of the 4 uA tail. Bleeds of 0.66, 0.84, 0.88 and 0.94 uA read 0.70 to 0.78, 0.96, 1.58 and 1.91 mV of kickback there. The equation set's check of the starved side against the bleed is set from these runs (comparator sizing page).

The reference pfet of attempts 19 to 25 was drawn at a quarter of the bias unit's width for a quarter of its current, but carried 0.22 uA instead of 0.125 uA, because a narrow pfet carries more current per micron. The equation set now sizes it from the tables at its own width (0.45 um for 0.125 uA, within 5 percent of ngspice).

Noise binds throughout. A bleed lowers the diodes' current and so their gm, but its own thermal noise is large in the kit's models: at ff_hot the bleed of attempt 19 gave 23 percent of the output noise power, the diodes 20 percent, the first pair 34 percent and the second stage 23 percent (device contributions of ``.noise``). A wider second pair (attempt 21) and longer second-stage loads (attempt 22) cut the second stage's share. Attempt 22 was refused by the equation set, whose settled fraction at ss_hot fell to 0.925 with the slower second stage, so the chosen point keeps 3 um loads and takes the capacitance on mid of attempt 23 instead, which narrows the first stage's noise band and slows the swing of mid that reaches the inputs. Less current in either stage (attempts 24 and 25) saves half a microampere of supply, but a decision after a 75 mV step at ss_hot and 1.5 V is then wrong at the 44 MHz edge.

The latch's input pair is sized from its share of the offset budget, which the equation set divides by f A alpha A_pl. The lower gain of the re-sized preamplifier (8.8 to 11.2 against 11.0 to 13.4 before) made that pair 3.99/1 um, whose switched charge took the supply to 7.98 uA and the decision to 94.3 ns. The prediction check reads the latch pair's divisor 27 to 49 percent above the equations' on the schematic, and the latch output stage's term takes only 0.11 to 0.19 of its 1.2 mV, so the latch side's allotment is split 1.6 and 0.8 mV (offset budget page), which gives a 1.68/1 um pair.

After extraction
----------------

The chosen point decides wrongly after extraction (design review RC-36). The attempts below changed the design file of commit b89996e (with the pfet neutralising fingers already even), built the layout with ``make size netlist layout``, and ran the decision bench on the extracted netlist with ``signoff sim signoff/comparator.toml decision --corner C --at vcm=0.9``. Settled is the plates' value at the fast edge's strobe over their value at the end of the step, for the rising and the falling step; a negative value is the old sign.

.. list-table::
   :header-rows: 1
   :widths: 6 40 18 18 18

   * - Attempt
     - Change from the chosen point
     - Decision at ss_hot (ns), settled
     - Decision at tt (ns), settled
     - Noise at ff_hot (uV)
   * - 27
     - capacitors on mid of 1.5/2 um
     - 500, -3.91 and -1.96
     - 500, -0.77 and -0.15
     - 216
   * - 28
     - as 27, stage 1 at 3 uA with a bleed of 0.375 uA, stage 2 at 3 uA
     - 500, -8.6 and -4.81
     - 500, -2.64 and -1.39
     - 243 (supply 8.33 uA at ff_hot)
   * - 29
     - no capacitors on mid
     - 500, -2.56 and -0.95
     - 500, -0.19 and 0.29
     - 220
   * - 30
     - as 29, with a bleed of 0.375 uA
     - 500, -1.86 and -0.60
     - 103, 0.10 and 0.48
     - 232
   * - 31
     - as 29, first-stage diodes 2 um long, second-stage loads 1.5 um long
     - 500, -2.5 and -1.57
     - not run
     - not run
   * - 32
     - eq held for a whole clock
     - refused by the equation set: the eq pulse must end within the first clock
     -
     -

Less capacitance on mid and a smaller bleed shorten the first stage's recovery from the 75 mV step, but the second stage's pole, set by the 29 to 34 fF of wiring on pre and the coupling capacitors behind it, stays near 24 ns at ss_hot, and more current in stage 2 raises the supply, which is already 8.37 uA at ff_hot after extraction. Equalising mid was left out of the plan because eq edges on a clipped first stage kick 20 to 60 mV into the inputs (design review DR-29), and the eq wire already kicks 6 mV through its wiring (RC-37).
