Offset budget
=============

The comparator serves both phases of the two-step converter, so its offset is bounded by the finer of the two. The budget below is computed by ``pengm::budget`` from the converter's numbers and held against the hand values by the test solver-budget-1.

=====================================================  =========================  ==========
Quantity                                               Computed from              Value
=====================================================  =========================  ==========
single-slope step                                      1.2 V over 16 references   75 mV
tolerance of the single-slope phase, redundant bit     half a step                37.5 mV
11-bit LSB, without the redundant bit                  1.2 V / 2048               0.59 mV
SAR LSB                                                150 mV / 256               0.59 mV
=====================================================  =========================  ==========

Low-Power CMOS Image Sensor Based on Column-Parallel Single-Slope/SAR Quantization Scheme (section II-B) makes the single-slope phase take 15 decisions instead of 7, one of them a redundant bit, so that an error of up to half a step (37.5 mV) in the coarse decision is corrected by the SAR phase. Without it the comparator would have to resolve one LSB of the whole 1.2 V range, 0.59 mV, in every decision. The redundant bit therefore buys a factor of 64 on the single-slope decisions, which see the input at common modes from 0.3 to 1.5 V after an auto-zero at 0.9 V, and the specification's offset_ss row holds them to 37.5 mV. The SAR decisions are made near 0.9 V, where the offset was stored, and their residual offset adds the same constant to every code of the column. The specification bounds it at 3 mV (about five LSB), as \|mean\| + 3 sigma over 40 samples.

Allotment
---------

The residual offset after auto-zero is shared among the terms below. Every random term is referred to the preamplifier's input: through f A alpha for a term on the plates (the settled fraction f at the strobe, the preamplifier's gain A, and the plate division alpha), through A_pl f A alpha for the latch's input pair behind the pre-latch of gain A_pl, and through (1 + A_pl) f A alpha for the pre-latch's own pair, whose offset auto-zero stores in unity feedback. A term in the latch's output stage is divided by its integration gain G_int as well. The total is the systematic mean plus the random terms and the droop added in quadrature. The allotment is the table ``pengm::comparator::allotment``, which the sizing page and the predictions read. The solver's figures are from ``bin/pengm size comparator`` at commit 199d486, at each term's worst corner, with f at the band's fast edge (44.38 MHz), where it is least.

================================================================  ===============  ==========================
Term                                                              Allotted (mV)    Solver (mV, worst corner)
================================================================  ===============  ==========================
latch side: pre-latch pair and latch input pair, 3 sigma          1.6              1.60 (ff_cold)
latch output stage, 3 sigma, over G_int A_pl f A alpha            0.8              0.17 (fs_hot_low)
switch charge injection (auto-zero and eq), 3 sigma               0.5              0.06 (ff_cold)
equalisation residual, 3 sigma(V_os,pre) (1 - f) / f              0.5              1.22 (ss_hot)
droop of the stored offset over 12 us                             0.3              0.19 (ff_hot)
systematic offset of the layout (mean)                            0.4              0.4 (allotted, not computed)
total                                                             2.4              2.13 (ss_hot), limit 3.0
================================================================  ===============  ==========================

The plan allots 1.2 mV to each latch-side line. The latch side is split 1.6 and 0.8 mV here, because the output stage's term is a tenth of its line behind the pre-latch's gain while the latch pair's line sets that pair's area, and with the re-sized preamplifier's lower gain 1.2 mV made the pair 3.99/1 um, whose switched charge took the supply to 7.98 uA (design review RC-28). The total of the allotment rises from 2.3 to 2.4 mV.

The latch input pair is sized from what the pre-latch pair leaves of the latch side's allotment, so that term lands on it: its divisor A_pl f A alpha is 19 to 26 over the corners, and the pair is 1.68/1 um. The output stage's devices (1/1 um nfet, 2/1 um pfet) are far inside their allotment behind the pre-latch's gain.

The equalisation residual is again the term over its allotment. Auto-zero stores the whole preamplifier's offset, 3 sigma(V_os,pre) = 24 mV at the input for the first pair of four 2.76/0.5 um fingers a side, and f at ss_hot is 0.950 at the band's fast edge behind the wiring expected after extraction. The total stays at 2.13 mV against the limit of 3.0 mV, and the offset rows, which simulate the whole conversion under mismatch, decide.

The switch charge injection is small because the auto-zero switches are 0.42/2 um and the plates are about 250 fF. Those switches are long on purpose: at ff_hot the off current of a 0.84/0.5 um nfet (1.6e-10 A at vgs = 0) would droop the plates by up to 17 mV over the conversion, and a length of 2 um brings the droop at the input to 0.06 mV.

Equations
---------

====================================  ======================================================================================
Term                                  Equation
====================================  ======================================================================================
pair offset                           sigma = A_VT / sqrt(W L), with A_VT of the pair difference from the mismatch table (12.65 mV um nfet, 16.03 mV um pfet, tt)
preamplifier offset                   V_os,pre = sqrt(V_os1^2 + (V_os2 / A_1)^2), V_os,i = sqrt(sigma_in^2 + (gm_d / gm_in)^2 sigma_load^2)
latch side                            3 sqrt((sigma_pl / (1 + A_pl))^2 + (sigma_in,latch / A_pl)^2) / (f A alpha)
latch output stage                    3 sqrt(sigma_n^2 + sigma_p^2) / (G_int A_pl f A alpha), G_int = gm_in,latch t_int / C_D
charge injection                      C_gg,az sigma_az / (2 C_plate) over f A alpha, with that of eq (C_gg,eq sigma_eq / (2 C_pre)) over f A
equalisation residual                 3 sigma(V_os,pre) (1 - f) / f
droop                                 2 I_off 12 us / C_plate over f A alpha, I_off of one switch at vgs = 0
====================================  ======================================================================================

Measured offset
---------------

The offset bench measures the whole residual under mismatch, so it gives the total and not the terms. The table sets it beside the solver's total and residual (with the wiring of the design file) at each corner. The measured figures are \|mean\| + 3 sigma of 40 samples on the schematic at 0.9 V (``signoff run signoff/comparator.toml`` on the netlists of commit 199d486), and the residual is the trip shift that a planted 3 sigma series offset at the input leaves (``bin/pengm predict``, same netlists), beside the equations' residual without wiring, which the prediction check compares.

==========  =============  ====================  ========================  ==================================  =======================
Corner      Measured (mV)  Solver's total (mV)   Solver's residual (mV)    Planted 3 sigma offset's shift (mV)  Predicted, no wiring
==========  =============  ====================  ========================  ==================================  =======================
tt          1.20           1.85                  0.49                      0.02                                0.16
ss_hot      1.16           2.13                  1.22                      0.29                                0.54
ss_cold     1.14           1.76                  0.48                      0.04                                0.18
ff_hot      1.31           2.01                  0.55                      0.02                                0.17
ff_cold     1.31           2.02                  0.18                      0.10                                0.04
fs_hot_low  1.25           1.98                  0.83                      0.13                                0.31
==========  =============  ====================  ========================  ==================================  =======================

The measured totals are about two thirds of the solver's. The planted offset's shift is a few steps of the search's 10 uV, and the equations without wiring put the residual 2 to 8 times higher at most corners (pending row pengm:predict:residual). The comparison with the extracted netlist is the one that will count once the layout is signed off.

Measured divisors
-----------------

The prediction check measures what each pair's offset is divided by when referred to the input. It places 30 mV in series with the gate of xinp (the latch's pair) or of xplp (the pre-latch's pair) in a copy of the netlist and takes the planted voltage over the fall of the trip point. The equations give A_pl f A alpha for the latch's pair and (1 + A_pl) f A alpha for the pre-latch's pair, here evaluated without wiring. The figures are from ``bin/pengm predict`` on the netlists of commit 199d486.

==========  =============  ===============  ====================  =====================  ====================================
Corner      A_pl measured  A_pl predicted   Latch pair, measured  Latch pair, predicted  Pre-latch pair, measured (predicted)
==========  =============  ===============  ====================  =====================  ====================================
tt          2.64           2.67             26.6                  23.8                   30.0 (32.7)
ss_hot      2.69           2.74             28.6                  26.9                   34.9 (36.7)
ss_cold     2.83           2.89             27.8                  25.4                   31.3 (34.2)
ff_hot      2.43           2.44             24.6                  21.6                   28.3 (30.4)
ff_cold     2.56           2.57             24.6                  20.0                   25.6 (27.8)
fs_hot_low  2.55           2.60             25.6                  24.5                   30.9 (33.9)
==========  =============  ===============  ====================  =====================  ====================================

Every divisor and the pre-latch's gain are within 25 percent at every corner. The latch pair's divisor is 1.05 to 1.23 times the equations' figure, so its budget term is slightly pessimistic.
