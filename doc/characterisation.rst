Characterisation
================

The solver sizes devices from tables of nfet_g5v0d10v5 and pfet_g5v0d10v5 that the project writes itself. ``bin/pengm char`` runs the ngspice control script char/sweep.spice once for each process corner (tt, ss, ff, sf and fs). Each run loads the models once, from the corner's ``_mm`` section of sky130A's combined sky130.lib.spice expanded into its ``.include`` lines, and writes every table of that corner. The runs go side by side, one ngspice thread and one folder (build/char/run/CORNER) each, and a progress line is printed as each corner finishes.

The netlist holds one device of each finger width and length of the grid, all gates driven from one swept source through their own offset sources. The gate, drain and source-bulk voltages are set from each device's source, so one DC sweep gives every width and length at once. The control section loops over temperature, supply and source-bulk voltage.

=======================  ======================================
Setting                  Value
=======================  ======================================
lengths (um)             0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4, 6, 8
finger widths (um)       0.42, 1, 10
temperatures (C)         -40, 27, 125
supplies (V)             3.0, 3.3, 3.6
gate sweep               0 to vdd in 10 mV steps
drain                    vdd/2 from the source
source-bulk voltage (V)  0, 0.5, 1.0, 1.5, 2.0, 2.5
=======================  ======================================

The narrow widths are there because a narrow device carries less current per width than a wide one at the same gate voltage, so a table of 10 um devices understates the V_GS of narrow loads and switches. The source-bulk grid reaches 2.5 V because a pair in the vdd well sees 2.2 V at 3.6 V and a 0.3 V input. Every width is swept at every length, temperature, supply and source-bulk voltage.

Every run uses the ``_mm`` section so that the mismatch pairs draw their samples in the same model load. The kit's ``mult`` parameter only scales the mismatch term of these devices, so every table device, resistor and capacitor is instantiated with ``mult=1e12``, which holds it at the nominal model. The samples are drawn in netlist order, so the narrow devices are placed after the pairs, which then draw the same samples as in a deck of 10 um devices alone. The ss run takes the high resistor and capacitor setting and the ff run the low one, as the comparator's corners pair them, and the others take the typical setting.

Device tables
-------------

There is one table for each device, corner, temperature and supply, named build/char/CORNER/DEVICE_TEMPC_VDDV.tsv (for example tt/nfet_g5v0d10v5_27C_3.3V.tsv), which holds the rows of every width. A table is tab-separated text. Its header lines name the kit, device, corner, temperature and supply, and are followed by one line of column names and the rows. The values come from the BSIM operating point of each sweep point (``@m...[id]``, ``[gm]``, ``[gds]``, ``[cgg]`` and ``[vth]``). Voltages and currents of the pfet are magnitudes.

=======  ======  ==================================
Column   Unit    Value
=======  ======  ==================================
vgs      V       gate-source voltage
vsb      V       source-bulk voltage
l        um      drawn length
w        um      finger width
id_w     A/um    drain current per width
gm_id    1/V     gm / ID
gm_gds           gm / gds
ft       Hz      gm / (2 pi cgg)
cgg_w    F/um    gate capacitance per width
vth      V       threshold voltage at the point
=======  ======  ==================================

Rows below 10 pA of device current are left out at every width (1 pA/um at 10 um, 24 pA/um at 0.42 um), because ngspice returns zero or noisy gm there (at -40 C with 1.5 V of source-bulk voltage the 10 um nfet carries 4e-20 A at vgs = 0). The solver must stay well above that floor. ngspice writes the sweeps of each device, temperature and supply into one file, a block for each source-bulk voltage, width and length after a line that names them, and the conversion refuses a file in which a block of the grid is missing, repeated or empty, or a row is garbled.

.. figure:: characterisation_tt.png

   gm/ID against ID/W, gm/gds and fT against gm/ID of the 10 um devices at tt, 27 C, vds of 1.65 V and no source-bulk voltage, for lengths of 0.5 to 8 um. Made by ``bin/pengm char`` (build/char/tt_gmid_small.png) at commit f2e6439.

The table below is read from the 10 um rows of the tt tables at 3.3 V and zero source-bulk voltage, at gm/ID = 10 (run ``bin/pengm char`` at commit f2e6439).

==============  ========  ======  ========  =============  ========  =========  ============
Device          temp (C)  L (um)  vgs (V)   ID/W (A/um)    gm/gds    fT (Hz)    largest gm/ID
==============  ========  ======  ========  =============  ========  =========  ============
nfet_g5v0d10v5  27        0.5     0.943     5.78e-6        38        1.12e10    18.2
nfet_g5v0d10v5  27        1       0.970     2.06e-6        327       1.70e9     18.7
nfet_g5v0d10v5  27        2       0.958     8.15e-7        1325      3.09e8     18.7
nfet_g5v0d10v5  125       1       0.817     1.08e-6        316       9.10e8     14.1
pfet_g5v0d10v5  27        0.5     1.095     1.97e-6        41        4.49e9     21.7
pfet_g5v0d10v5  27        1       1.187     8.96e-7        161       9.14e8     22.3
pfet_g5v0d10v5  27        2       1.176     3.11e-7        208       1.59e8     24.5
pfet_g5v0d10v5  125       1       0.990     5.66e-7        161       6.04e8     16.8
==============  ========  ======  ========  =============  ========  =========  ============

Note that the nfet of 0.5 um length gives a gm/gds below 40 at every bias, and that the nfet reaches a gm/ID of only 14 at 125 C. Long nfets (4 um and more) show gm/ID rising again to 24 to 30 below about 1e-10 A/um, above the subthreshold plateau of shorter devices. This comes from the model's subthreshold fit and is not a region to size in.

Noise, mismatch and passive tables
----------------------------------

The noise table (DEVICE_noise.tsv) gives the drain-current noise density at 10 kHz and 10 MHz, in A^2/Hz, at 3.3 V and zero source-bulk voltage, for each temperature and length at gm/ID of 2, 3, 5, 10, 15, 16, 20 and 25. The points at 2 and 3 serve long diode loads, which sit below 5 (the first-stage loads reach 2.4 at ff and 125 C), the point at 16 an input pair near the peak of gm/ID at 125 C (16.4 for the pfet), and the point at 25 the same pair at -40 C. The gate is set where gm/ID last falls through the target on the sweep, and the drain current is read through a 1 V/A current-controlled source. A target that a device does not reach above the 10 pA floor has no row, so the nfet has no row at gm/ID = 20 except in the model's subthreshold rise of the long devices.

==========  ======  ==================================
Column      Unit    Value
==========  ======  ==================================
temp        C       temperature
l           um      drawn length
gm_id       1/V     target
vgs         V       gate-source voltage at the target
id_w        A/um    drain current per width
sid_10k     A2/Hz   drain-current noise at 10 kHz
sid_10m     A2/Hz   drain-current noise at 10 MHz
==========  ======  ==================================

The mismatch table (DEVICE_mismatch.tsv) comes from forty 10/1 um pairs of each device, drawn with ngspice's seed 1, at 27 C, 3.3 V and a gate-source voltage of 1.2 V. It gives the mean and standard deviation of the threshold difference (mV) and A_VT = sigma(dVth) sqrt(W L) in mV um.

The passive table (passive.tsv) gives, at each temperature, the xhigh_po sheet resistance (ohm/sq) and width loss (um), found from resistors of 1.41 and 2.85 um width and 10 and 20 um length with 0.1 V across, so that the heads and the width loss drop out, and the cap_mim_m3_1 capacitance per area (F/um2) and edge growth (um), found from squares of 10 and 20 um driven at 1 MHz.

Figures from ``bin/pengm char`` at commit f2e6439:

=======================================  =============  ==================================
Figure                                   Measured       Kit value
=======================================  =============  ==================================
A_VT, nfet_g5v0d10v5                     12.7 mV um     11.6 (8.2 per device, times root 2)
A_VT, pfet_g5v0d10v5                     16.0 mV um     17.0 (12.0 per device, times root 2)
xhigh_po sheet resistance, typical       2000 ohm/sq    2000 at 25 C
xhigh_po sheet resistance, high and low  2300 and 1700  2300 and 1700
MIM capacitance, typical                 2.00 fF/um2    2.00
MIM capacitance, high and low            2.23 and 1.78  2.23 and 1.78
=======================================  =============  ==================================

The xhigh_po sheet resistance does not move with temperature in these runs (2000 ohm/sq at -40, 27 and 125 C), while the kit's body model gives a temperature law of rs (1 + tc1 dT + tc2 dT^2) with tc1 = -2.47e-3 per K, which would put it at 1560 ohm/sq at 125 C. ngspice 45 applies no tc1 or tc2 to a resistor whose value is an expression, and the kit's xhigh_po body is such a resistor (a known fault, reported to the kit as "ngspice does not apply tc1, tc2 to resistors with equation for r"). The test that holds the table to the hand value at 125 C therefore fails and is listed in signoff/pending. Every simulation of the oscillator inherits this, which is recorded in the design review.

Reading the tables
------------------

The solver reads the device tables through the procedures of pengm/solver.tcl below. Each interpolates linearly in gm/ID along the curve of one width, length and source-bulk voltage, then in length and in source-bulk voltage between grid points, and in 1/W between the neighbouring widths of the grid. A device is read at its own finger width, given by ``-w`` (10 um where a caller gives none). Only the branch from the highest gate voltage down to the first peak of gm/ID is used, which leaves out the long devices' second rise at very low currents. A request outside the tables (a gm/ID beyond the branch, a width, length or source-bulk voltage off the grid ends, a temperature or supply with no table) is refused with the request in the message, and no value is ever clamped to a grid end.

=========================================================================  ==============================================================
Procedure                                                                  Returns
=========================================================================  ==============================================================
``pengm::lookup DEVICE COLUMN -gm_id X -l L ?-w W? ?-vsb V? ?-corner C?``  vgs, id_w, gm_gds, ft, cgg_w or vth at that point (tt, 27 C and 3.3 V unless -corner, -temp and -vdd say otherwise)
``pengm::size DEVICE -gm_id X -id I -l L ?-vsb V?``                        unit width (0.01 um grid, at least 0.42 um, at most 5 um), unit count, and the gm, gds, cgg and vgs of those sizes
``pengm::operate DEVICE -w W -l L -m M -id I ?-vsb V?``                    the gm/ID at which a device of those sizes carries the current, with its vgs, vth, gm, gds and cgg
``pengm::at_vgs DEVICE COLUMN -vgs V -l L ?-w W? ?-vsb V?``                a column at a gate voltage, for switches and latch devices
``pengm::leakage DEVICE -l L ?-w W? ?-vsb V?``                             the off current per um at vgs = 0, or the first kept row's where the floor cuts the sweep
``pengm::length DEVICE -gm_id X -gm_gds G``                                the shortest grid length whose gm/gds reaches G
``pengm::budget ?NUMBERS?``                                                the coarse step (75 mV), its half with the redundant bit (37.5 mV), the 11-bit LSB and the SAR LSB (both 0.59 mV) from the converter's numbers
=========================================================================  ==============================================================

Because id_w depends on the finger width, ``pengm::size`` finds the width in passes. The first pass reads the 10 um rows, and each further pass reads the table at the finger width that the last one gave, until the width moves by no more than the 0.01 um grid. A width that has not settled after eight passes is refused. ``pengm::at_vgs`` and ``pengm::leakage`` take a length between grid points at the nearer shorter grid length, which errs toward the stronger device. The noise table holds 10 um devices at zero source-bulk voltage only, so ``pengm::noise`` refuses any other width or source-bulk voltage.

The table below gives the V_GS of a 0.42/4 um nfet at 2 uA, 125 C, 3.3 V and a drain at vdd/2, from ngspice, from ``pengm::operate -w 0.42`` and from the 10 um rows at the same current per width, which is what the solver read before the narrow widths were characterised (``bin/pengm char`` and ``bin/pengm spice tests/cases/solver_narrow_point.spice`` at commit a7596f0).

======  ===========  ==============  ====================
Corner  ngspice (V)  0.42 um rows    10 um rows
======  ===========  ==============  ====================
tt      1.4864       1.4864          1.4538 (-32.6 mV)
ss      1.5813       1.5813          1.4799 (-101.4 mV)
ff      1.4010       1.4010          1.4277 (+26.6 mV)
sf      1.3977       1.3977          1.4017 (+4.0 mV)
fs      1.5751       1.5751          1.5058 (-69.3 mV)
======  ===========  ==============  ====================

Checks
------

The reader (pengm/table.tcl) refuses a table, naming the file and the line, when a row has the wrong number of fields, a field is not a number, the header names another device, corner or kit, a column is missing, the temperature or supply is not on the grid, a width, length or source-bulk voltage is off the grid, or vgs lies outside the sweep. Columns may come in any order. A table is checked whole before anything is returned, and the writer renames a finished file into place, so no table is ever read or left in part.

The tests compare one point of each device table with a single device in a deck of its own (tests/cases/char_op_point.spice) at tt, 27 C, 3.3 V and at ss, -40 C, 3.0 V, within 2 percent, and one noise point with a .noise run of one device at the table's gate voltage. A_VT is held within 15 percent of the kit's coefficient times root 2, the MIM figures within 1 percent of the kit's parameters, and the sheet resistance within 2 percent of the hand value at 27 C. The solver's lookups are held within 1 percent of the points that ngspice itself found for the noise table, and a device that pengm::size has sized carries its current within 3 percent in a deck of its own at the gate voltage that the lookup gave. The V_GS of the 0.42/4 um nfet above is held within 5 mV of ngspice at ss, 125 C and 3.0 V (tests/cases/solver_narrow_point.spice), where the 10 um rows are more than 30 mV off, and the current of a 1/1 um pfet at 2.5 V of source-bulk voltage within 2 percent at tt.

Run time
--------

The figures below were taken on this machine (8 cores, at a load average of 1 to 3 from other work), with at most three corners at a time because the machine is shared. Each corner's time splits into ngspice and the conversion of its sweeps into tables.

===========================================================================  =======  =======  ==================  =================
Run                                                                          Commit   Total    ngspice per corner  tables per corner
===========================================================================  =======  =======  ==================  =================
``tclsh bin/pengm char -jobs 3``, 10 um, vsb to 1.5 V                        2178769  92.3 s   32.0 to 33.6 s      13.0 to 14.1 s
``taskset -c 0,1 tclsh bin/pengm char -jobs 2``, 10 um, vsb to 1.5 V         2178769  128.3 s  28.0 to 35.0 s      9.6 to 14.3 s
``tclsh bin/pengm char -jobs 3``, three widths, vsb to 2.5 V                 a7596f0  202.6 s  67.7 to 76.9 s      27.3 to 29.8 s
``taskset -c 0,1 tclsh bin/pengm char -jobs 2``, three widths, vsb to 2.5 V  a7596f0  284.3 s  66.5 to 73.1 s      18.4 to 27.7 s
===========================================================================  =======  =======  ==================  =================

The narrow widths and the two new source-bulk voltages give 4.2 times the table rows (about 48,000 rows in each table). The ngspice time only doubles, because the 160 devices of the mismatch pairs are solved at every sweep point as well, and make about half of the sweep time. The conversion reads one sweep file per device, temperature and supply (18 files a corner instead of 720) and formats each row once, and takes about half as long per row as before, so its time grows 2.2 times. The sizing reads each table once, where it read one table again for every length that a switch or a leakage figure asked for, so ``tclsh bin/pengm size comparator`` took 18.5 to 18.7 s at commit a7596f0, up to its refusal of the design point, against 19.4 s at 2178769, of which reading the ten tables took 7.5 s against 13.2 s for 40 reads.

With ``-reference 1`` the tt corner is run once more alone through its expanded section and once through ``.lib``, which took 18.4 s and 22.3 s (1.21 times) at commit f2e6439. A deck that only loads the models takes 0.21 s with the expanded section and 5.1 s through ``.lib``.
