Ring oscillator
===============

The ring oscillator clocks the column sequencer. Its frequency must lie inside the comparator's clock band at every corner, and the band is read from the comparator's bench values (build/comparator/bench.tcl, 33.72 to 44.38 MHz), never typed in.

Circuit
-------

Five current-starved inverters form the ring. Each stage has a pfet source mirrored from vbp and an nfet source mirrored from vbn, minimum inner devices and a gate load of one 1/1 um nfet and one 1/1 um pfet with source and drain on their rails. The ring drives a NAND with en and an inverter to out.

The stage currents come from two reference diodes. The nfet diode (vbn, two 0.42/4 um units) is fed by fifteen copies of a beta multiplier's current I_B and by a res_generic_nd strip (r3, 0.42 by 3300 um) from vdd, so its current follows vdd less its own V_GS. The pfet diode (vbp, two 1/4 um units) is fed by an nfet copy of vbn and by a second strip (r4, 0.42 by 2700 um) to vss. A starved node travels from one rail to the next stage's switching point, about vdd less a V_GS, so the resistor currents track the travels and the frequency stays flat over the supply. The beta multiplier (m1 4/2 um, m2 four such units over 300 um of res_generic_nd) works in weak inversion, and its current rises with temperature, which offsets the rise of the strips' resistance.

The start-up switch pulls vpb low while the detector (four units of m1) carries less current than four stacked 0.42/8 um pull-ups give, which happens only in the zero-current state. While en is low the pull-ups are off, vbn1 is held at vss and vpb at vdd. r3 and r4 still feed vbn and vbp, so the stages keep running without the beta multiplier's share, and only the NAND holds out low. The osc bench prints the start-up node (startup_node_mv).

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
     - enable, active high; low holds out low, while the stages keep running on the resistor-fed references and draw current
   * - out
     - output
     - clock, 3.3 V logic

Equation set
------------

``bin/pengm size ring_oscillator`` evaluates the design file at the eleven corners of the sign-off, at both supply ends of each and at tt over supply and temperature. I_B solves V_GS1(I_B) - V_GS2(I_B) = I_B R_B with m2 at its own source-bulk voltage. Each reference diode's current solves I = I_fixed + (vdd - V_GS(I)) / R. The gate voltages come from the whole curves of the device tables, because the gm/ID branches stop short of the beta multiplier's weak inversion. The resistances come from the kit's own parameters (sheet resistance per setting, temperature coefficients about ngspice's 27 C, and the strip's widening, which depends on the process section); a test compares them with ngspice. The period is T = N C_L (dV_fall / I_n + dV_rise / I_p), with each travel vdd less the next stage's inner V_GS at the opposite source's current. C_L holds the next stage's inner gates, the gate loads at their full channel capacitance and this stage's drains. The 3 sigma spread counts the beta multiplier, the copies of I_B, both reference diodes and, divided by the root of the stage count, every stage's sources and inner devices. The generated page is the sizing page (Ring oscillator sizing).

A design whose frequency leaves the specification's 20 to 80 MHz anywhere is refused with the period equation and its numbers. The band itself is not enforced by the equations, because the simulated frequency lies at 0.86 to 1.12 times theirs (Prediction check), an error as large as the band's half width of 14 percent, so the band check's misses are printed as binding rows and the sign-off's clock_band rows judge the netlist.

Testbenches
-----------

Each bench loads out with 20 fF and feeds the oscillator from an ideal supply.

========  =======================================================  =========================================================================================================================================================================================================================================================================================================================================================================================================================================================================
Bench     Figures                                                  Method
========  =======================================================  =========================================================================================================================================================================================================================================================================================================================================================================================================================================================================
osc       freq_mhz, duty_pct, current_ua                           en is high in the operating point, so the bias starts where it settles, and n1 is held low there to start the ring. Ten periods of out from 0.1 us give the frequency and the duty cycle, and the average current into vdd over the same periods is the supply.
startup   startup_ns                                               vdd ramps from 0 in 1 us with en tied to it. The figure is the time from the end of the ramp to the fourth rising edge of out.
settling  settle_ns_en, fastest_mhz_en, band_ns_en, band_ns_power  Two transients: en rising 10 ns into a settled supply (3 us), and the startup bench's 1 us supply ramp with en tied to vdd (4 us). The last ten periods give the settled frequency. Counted from en or from the end of the ramp, the bench prints the time after which every cycle of out lies within 2 percent of it, the fastest cycle before then, and the time after which every cycle lies inside the clock band (10000 ns where the settled clock lies outside it).
========  =======================================================  =========================================================================================================================================================================================================================================================================================================================================================================================================================================================================

The settling bench reads the band's edges from the comparator's sequencer include, as the comparator's benches do. Its settled frequency agrees with the osc bench's within 0.03 percent at every corner of the sign-off.

Sign-off
--------

signoff/ring_oscillator.toml adds four corners with the resistor setting crossed with the devices: ss_res_low and tt_res_low (res and cap low, 3.0 V, -40 C) and ff_res_high and tt_res_high (res and cap high, 3.6 V, 125 C). The rows clock_band (every corner at 3.0 and 3.6 V) and clock_band_mismatch (40 samples, mean and 3 sigma, at tt and at the equations' slowest and fastest corners) are written into build/ring_oscillator/band.toml by the equation set. The stretch rows settling, settling_fastest, band_after_en and band_after_power print the settling bench's figures at every corner and gate nothing. The startup_removed fault is a patch of the netlist writer that leaves out the start-up switch.

Figures
-------

The figures below come from ``signoff run -j 6 signoff/ring_oscillator.toml`` on the netlist of design/ring_oscillator.tcl as committed with this page, on the schematic, and the predicted frequency from ``bin/pengm predict-oscillator`` on the same netlist.

.. list-table::
   :header-rows: 1

   * - Corner
     - f (MHz)
     - Predicted (MHz)
     - Duty (%)
     - Supply (uA)
     - Start-up (ns)
   * - tt
     - 36.37
     - 35.18
     - 49.6
     - 33.2
     - 62.1
   * - ss_hot
     - 36.91
     - 42.83
     - 49.0
     - 30.8
     - 75.2
   * - ss_cold
     - 36.81
     - 39.65
     - 49.5
     - 27.0
     - 53.9
   * - ff_hot
     - 34.23
     - 31.00
     - 49.3
     - 40.1
     - 82.5
   * - ff_cold
     - 31.52
     - 29.54
     - 50.2
     - 35.9
     - 97.2
   * - sf_cold
     - 37.61
     - 38.27
     - 50.3
     - 28.4
     - 72.7
   * - fs_hot
     - 34.35
     - 32.00
     - 48.7
     - 38.0
     - 65.5
   * - ss_res_low
     - 43.92
     - 49.71
     - 49.4
     - 32.1
     - 59.0
   * - tt_res_low
     - 40.81
     - 42.30
     - 49.4
     - 30.8
     - 64.6
   * - ff_res_high
     - 27.83
     - 24.89
     - 49.4
     - 34.0
     - 91.8
   * - tt_res_high
     - 31.82
     - 29.10
     - 49.4
     - 35.4
     - 77.8

At tt over supply and temperature the frequency is 32.69 MHz (3.6 V, -40 C) to 38.32 MHz (3.0 V, 27 C), against the stability row's 36 to 44 MHz. The duty cycle is 48.7 to 50.3 percent. The supply current is 27.0 to 40.05 uA and misses its row of 40 uA at ff_hot.

Over the corners the band (33.72 to 44.38 MHz) is left on its slow side only. Below its slow edge lie ff_cold (31.52 MHz at 3.6 V), ff_res_high (31.91 MHz at 3.0 V and 27.83 MHz at 3.6 V), tt_res_high (31.82 MHz at 3.6 V), ss_cold and sf_cold at 3.6 V (33.53 and 33.10 MHz), and tt at 3.6 V and -40 C (32.69 MHz, stability row). The fastest figure at any corner is 43.92 MHz (ss_res_low, 3.0 V). Over 40 samples the mean and 3 sigma span 32.20 to 40.30 MHz at tt, 38.51 to 48.97 MHz at ss_res_low and 25.06 to 30.45 MHz at ff_res_high, so mismatch leaves the band on both sides.

Start-up and settling
---------------------

The start-up figure above is the fourth rising edge of out after a 1 us supply ramp, which comes long before the bias has settled. After en rises on a settled supply the start-up switch pulls vpb far below its final value, and the beta multiplier takes more than a microsecond to bring it back, so the frequency falls from up to 122 MHz towards its final value. After a 1 us supply ramp with en tied to vdd the clock is faster than the band for a shorter time, and at most 62.3 MHz. The settling bench gives these times at every corner of the sign-off.

.. list-table::
   :header-rows: 1

   * - Corner
     - Within 2 percent after en (ns)
     - Fastest cycle before (MHz)
     - Inside the band after en (ns)
     - Inside the band after the ramp (ns)
   * - tt
     - 1253
     - 75.1
     - 643
     - 169
   * - ss_hot
     - 1430
     - 44.2
     - 147
     - 5
   * - ss_cold
     - 1154
     - 72.6
     - 624
     - 240
   * - ff_hot
     - 1373
     - 68.1
     - 629
     - 60
   * - ff_cold
     - 1065
     - 122.3
     - below the band
     - below the band
   * - sf_cold
     - 1108
     - 88.1
     - 612
     - 199
   * - fs_hot
     - 1429
     - 58.4
     - 663
     - 110
   * - ss_res_low
     - 1070
     - 73.5
     - 1227
     - 830
   * - tt_res_low
     - 1084
     - 84.3
     - 733
     - 333
   * - ff_res_high
     - 1463
     - 67.4
     - below the band
     - below the band
   * - tt_res_high
     - 1475
     - 61.0
     - below the band
     - below the band

The clock stays inside the band from 1.23 us after en rises and from 0.83 us after the end of the supply ramp at every corner where it settles inside the band (ss_res_low sets both figures). At ff_cold, ff_res_high and tt_res_high it settles below the band, and it is no faster than the band's fast edge from 0.61 us after en and from 0.06 us after the end of the ramp. The sequencer must not strobe the comparators earlier than 1.23 us after en rises or 0.83 us after the supply ramp ends, because a faster clock strobes before the comparator has settled (the band's fast edge is the fastest clock at which it settles).
