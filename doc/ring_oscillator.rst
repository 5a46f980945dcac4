Ring oscillator
===============

The ring oscillator clocks the column sequencer. Its frequency must lie inside the comparator's clock band at every corner, and the band is read from the comparator's bench values (build/comparator/bench.tcl, 33.72 to 44.38 MHz), never typed in.

Circuit
-------

Five current-starved inverters form the ring. Each stage has a pfet source mirrored from vbp and an nfet source mirrored from vbn, minimum inner devices and a gate load of one 1/1 um nfet and one 1/1 um pfet with source and drain on their rails. The ring drives a NAND with en and an inverter to out.

The stage currents come from two reference diodes. The nfet diode (vbn, two 0.42/4 um units) is fed by fifteen copies of a beta multiplier's current I_B and by a res_generic_nd strip (r3, 0.42 by 3300 um) from vdd, so its current follows vdd less its own V_GS. The pfet diode (vbp, two 1/4 um units) is fed by an nfet copy of vbn and by a second strip (r4, 0.42 by 2700 um) to vss. A starved node travels from one rail to the next stage's switching point, about vdd less a V_GS, so the resistor currents track the travels and the frequency stays flat over the supply. The beta multiplier (m1 4/2 um, m2 four such units over 300 um of res_generic_nd) works in weak inversion, and its current rises with temperature, which offsets the rise of the strips' resistance.

The start-up switch pulls vpb low while the detector (four units of m1) carries less current than four stacked 0.42/8 um pull-ups give, which happens only in the zero-current state. While en is low the pull-ups are off, vbn1 is held at vss and vpb at vdd. The osc bench prints the start-up node (startup_node_mv).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - ground
     -
   * - en
     - input
     - enable, active high; low stops the ring and the bias
   * - out
     - output
     - clock, 3.3 V logic

Equation set
------------

``bin/pengm size ring_oscillator`` evaluates the design file at the eleven corners of the sign-off, at both supply ends of each and at tt over supply and temperature. I_B solves V_GS1(I_B) - V_GS2(I_B) = I_B R_B with m2 at its own source-bulk voltage. Each reference diode's current solves I = I_fixed + (vdd - V_GS(I)) / R. The gate voltages come from the whole curves of the device tables, because the gm/ID branches stop short of the beta multiplier's weak inversion. The resistances come from the kit's own parameters (sheet resistance per setting, temperature coefficients about ngspice's 27 C, and the strip's widening, which depends on the process section); a test compares them with ngspice. The period is T = N C_L (dV_fall / I_n + dV_rise / I_p), with each travel vdd less the next stage's inner V_GS at the opposite source's current. C_L holds the next stage's inner gates, the gate loads at their full channel capacitance and this stage's drains. The 3 sigma spread counts the beta multiplier, the copies of I_B, both reference diodes and, divided by the root of the stage count, every stage's sources and inner devices. The generated page is the sizing page (Ring oscillator sizing).

A design whose frequency leaves the specification's 20 to 80 MHz anywhere is refused with the period equation and its numbers. The band itself is not enforced by the equations, because they miss the simulated frequency by up to 1.39 times (Prediction check), so the band check's misses are printed as binding rows and the sign-off's clock_band rows judge the netlist.

Sign-off
--------

signoff/ring_oscillator.toml adds four corners with the resistor setting crossed with the devices: ss_res_low and tt_res_low (res and cap low, 3.0 V, -40 C) and ff_res_high and tt_res_high (res and cap high, 3.6 V, 125 C). The rows clock_band (every corner at 3.0 and 3.6 V) and clock_band_mismatch (40 samples, mean and 3 sigma, at tt and at the equations' slowest and fastest corners) are written into build/ring_oscillator/band.toml by the equation set. The startup_removed fault is a patch of the netlist writer that leaves out the start-up switch.

Figures
-------

The figures below come from ``signoff run -j 3 signoff/ring_oscillator.toml`` on the netlist of design/ring_oscillator.tcl as committed with this page, on the schematic, and the predicted frequency from ``bin/pengm predict-oscillator`` on the same netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - f (MHz)
     - Predicted (MHz)
     - Duty (%)
     - Supply (uA)
     - Start-up (ns)
   * - tt
     - 42.55
     - 35.18
     - 45.8
     - 35.1
     - 62.1
   * - ss_hot
     - 41.07
     - 42.83
     - 47.8
     - 32.9
     - 75.2
   * - ss_cold
     - 41.70
     - 39.65
     - 46.1
     - 28.3
     - 53.9
   * - ff_hot
     - 41.40
     - 31.00
     - 45.2
     - 42.9
     - 82.5
   * - ff_cold
     - 34.46
     - 29.54
     - 46.8
     - 36.9
     - 97.2
   * - sf_cold
     - 41.64
     - 38.27
     - 47.4
     - 29.5
     - 72.7
   * - fs_hot
     - 43.14
     - 32.00
     - 44.9
     - 41.4
     - 65.5
   * - ss_res_low
     - 48.60
     - 49.71
     - 46.9
     - 33.4
     - 59.0
   * - tt_res_low
     - 45.11
     - 42.30
     - 46.8
     - 32.0
     - 64.6
   * - ff_res_high
     - 34.90
     - 24.89
     - 43.8
     - 36.9
     - 91.8
   * - tt_res_high
     - 40.03
     - 29.10
     - 44.7
     - 38.5
     - 77.8

At tt over supply and temperature the frequency is 35.87 to 45.16 MHz, against the stability row's 36 to 44 MHz. The band holds at the seven corners at their own supply, and is missed at 3.0 V at tt, ff_hot, ss_res_low and tt_res_low (45.11 to 48.60 MHz) and at ss_res_low at 3.6 V (45.03 MHz). Over 40 samples the mean and 3 sigma span 38.71 to 46.04 MHz at tt, 44.05 to 52.77 MHz at ss_res_low and 31.81 to 37.82 MHz at ff_res_high. The supply misses its row at ff_hot and fs_hot. The oscillator's sign-off took 405 s with three cores on a machine shared with another sign-off (172 ngspice runs, about 6 s each on one core), so about 9 minutes on 2 cores.
