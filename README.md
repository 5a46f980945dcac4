# pengm

pengm sizes the column read-out of a 3.3 V image sensor on SKY130. It turns gm/ID tables and design equations into SPICE netlists and Magic layouts of two blocks, the column comparator of a two-step single-slope/SAR converter and the ring oscillator that clocks the column sequencer. Only nfet_g5v0d10v5 and pfet_g5v0d10v5 of sky130A are used as transistors, and every block must hold its figures from 3.0 to 3.6 V and from -40 to 125 C after extraction.

The device tables that the sizing reads are written by `bin/pengm char` from ngspice sweeps of both devices at finger widths of 0.42, 1 and 10 um and at every process corner, temperature and supply (doc/characterisation.rst). The first cell built is the comparator's preamplifier, whose topology was chosen by a study of five candidates (doc/preamp_topology.rst). The comparator's equation set turns the targets in design/comparator.tcl into sizes, bench values and predictions (`bin/pengm size comparator`, doc/comparator_sizing.rst, doc/offset_budget.rst). The preamplifier's netlist is written from those sizes by `bin/pengm netlist preamp`, and the whole comparator (preamplifier, coupling and plate capacitors, an always-on pre-latch and a double-tail latch) by `bin/pengm netlist comparator` (doc/comparator.rst, with the design study in doc/comparator_design.rst). Their layouts are drawn from the same sizes in Magic by layout/preamp.tcl and layout/comparator.tcl, which place and wire their parts with the drawing library layout/draw.tcl; `make layout` writes build/comparator/preamp.gds and comparator.gds. The ring oscillator's equation set evaluates design/ring_oscillator.tcl at every corner and writes its netlist, its predictions and the clock band rows of its sign-off (`bin/pengm size ring_oscillator`, `bin/pengm netlist ring_oscillator`, doc/ring_oscillator.rst). The manual is in doc/ (reStructuredText).

## Commands

| Command | Does |
|---|---|
| `make` | characterises both devices, writes the netlists and layouts of every block from source under build/, and signs each off with `signoff run` |
| `make test` | runs the unit tests (tests/all.tcl), which end with the line `N passed, N failed` |
| `make size` | runs the comparator's equation set (also part of `make`) |
| `make check-guard-ring` | fails unless a closed p+ ring tied to vss surrounds every device of the preamplifier in build/comparator/comparator.gds (also run by `make test`) |
| `make predict` | the prediction check: ngspice on the generated netlist at every corner against the solver's predictions (also run by `make test`) |
| `make study` | runs the preamplifier topology study (not part of `make`) |

`bin/pengm char ?-out DIR? ?-corners LIST? ?-jobs N? ?-reference 0|1? ?-plot 0|1?` runs char/sweep.spice once for each process corner, side by side (as many at a time as the machine has cores, unless `-jobs` says otherwise), and writes the device, noise, mismatch and passive tables under build/char/CORNER, with a plot of the tt curves (build/char/tt_gmid.png, made with gnuplot). `bin/pengm char-corner CORNER` runs one corner alone. With `-reference 1` the tt corner is also run alone through its expanded model section and through ngspice's `.lib`, and both times are printed.

`bin/pengm size comparator ?-design FILE? ?-out DIR? ?-char DIR? ?-limits FILE? ?-doc FILE?` reads the targets (design/comparator.tcl), the tables (build/char) and the specification's limits (signoff/comparator.limits.toml), and writes sizes.tcl, bench.tcl and predictions.tcl under build/comparator with the sizing page, which `-doc` also writes elsewhere (doc/comparator_sizing.rst is made with `-doc`). A design that misses headroom, the stage-2 range, the settled fraction of 0.95, the clock band or a limit is refused with the equation and its numbers, and rows that only trade against others (noise, kickback) are printed as binding.

`bin/pengm netlist comparator ?-design FILE? ?-out DIR?` writes the whole comparator's subcircuit (comparator.spice, which instantiates the preamp cell), the sequencer include of the benches (sequencer.spice) and the two trip-point search includes (search.spice for the decision bench, search_end.spice for the offset bench), all from the sizes and bench values of the equation set.

`bin/pengm netlist preamp ?-design FILE? ?-out DIR?` writes the preamplifier's subcircuit (preamp.spice), a probe variant that also brings out the inner stage outputs (preamp_probe.spice), the bias parameters of its testbenches (bench.param), and the sign-off decks of its settling and kickback rows (preamp_settle.spice, preamp_kickback.spice), which put the study's benches around the cell. It reads build/comparator/sizes.tcl unless `-design` names another sizes file. A sizes file that cannot be read is refused with its file, line and key.

`bin/pengm predict ?-out DIR? ?-jobs N? ?-predictions FILE? ?-pending FILE?` runs the noise, decision, settling and offset benches on the comparator's schematic at every corner, and the offset bench three times more: with a 3 sigma series offset at the input, and with 30 mV in series with the gate of the latch's pair (xinp) or of the pre-latch's pair (xplp) in a copy of comparator.spice in the run's folder. It compares gain, noise, the settled fraction at the strobe, the decision time at both clock edges, the trip shift, the pre-latch's gain (gain_op / (gain alpha) of the noise bench) and the divisors of the two pairs' offsets (the planted voltage over the fall of the trip point) with the solver's predictions. A trip point that does not fall fails the run, because the chain from inp to pl_p - pl_n does not invert. A ratio outside 0.75 to 1.25 (on 1 - f for the settled fraction) is printed as a miss with both figures, and says whether signoff/pending lists it as a pengm:predict row; a miss does not fail the run, a run that fails or a figure that is missing does. The ratios of every corner are in build/predict/report.tsv.

`bin/pengm study ?-designs FILES? ?-out DIR? ?-jobs N?` runs every bench of benches/study on every candidate of design/study at the five corners of the comparator, side by side, and writes every figure to build/study/results.tsv and the worst corner of each to build/study/table.rst.

`bin/pengm spice DECK ?-corner tt? ?-temp 27? ?-vdd 3.3?` runs one deck with the corner's model section expanded into includes, in a folder of its own under build/spice.

## Tools

| Tool | Used for |
|---|---|
| tclsh 8.6 with tcllib and tcltest | pengm itself and its tests |
| ngspice 45 | characterisation and testbenches |
| gnuplot | the characterisation plot (Debian's gnuplot-nox) |
| Magic 8.3 | layout, extraction |
| Netgen | LVS |
| signoff | the project's sign-off (DRC, LVS, extraction, testbenches over corners and mismatch) |
| sky130A under `$PDK_ROOT` | models (`libs.tech/combined/sky130.lib.spice`), Magic technology and device generators |

`signoff` is the machine's sign-off command and is not part of this repository. `signoff run signoff/comparator.toml` prints a verdict on its last line, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is an open item of signoff/pending. `.ci/run` installs the Debian packages that are missing (tcl, tcllib, ngspice, magic, netgen-lvs, gnuplot-nox) and fails when signoff is absent.

## Run times

Measured on this machine (8 cores):

| Run | Commit | Time |
|---|---|---|
| `bin/pengm char -jobs 3`, three corners at a time, widths of 0.42, 1 and 10 um | a7596f0 | 203 s (92 s at 2178769 with 10 um alone) |
| the same pinned to 2 cores (`taskset -c 0,1 bin/pengm char -jobs 2`) | a7596f0 | 284 s (128 s at 2178769) |
| tt alone in a `bin/pengm char -reference 1` run, expanded section against `.lib` | f2e6439 | 18.4 s against 22.3 s (1.21 times) |
| a deck that only loads the tt models, expanded section against `.lib` | f2e6439 | 0.21 s against 5.1 s |
| `bin/pengm study -jobs 6`, five candidates, 200 runs | 97472d6 | 226 s |
| `bin/pengm size comparator` | a7596f0 | 18.5 to 18.7 s (19.4 s at 2178769) |
| `make layout`, both cells from the sizes of 2178769 | d953279 | 3.3 s |
| `signoff run signoff/comparator.toml --only drc,lvs,pex` on those layouts | d953279 | 8.0 to 9.5 s |
| `make layout`, both cells from the sizes of d41246d, machine at a load of 6.5 to 7 | 6e5f351 | 4.6 to 4.7 s (5.2 to 5.8 s at a load of 11) |
| `signoff run signoff/comparator.toml --only drc,lvs,pex` on those layouts, the same load | 6e5f351 | 12.0 to 12.6 s (15.7 to 18.8 s at a load of 11) |
| `.ci/run` on a clean clone with an empty HOME | 274f181 | 704 s (tests and prediction check 202 s, sign-off spec 391 s, faults 109 s) |
| the same pinned to 2 cores (`taskset -c 0,1`) | 0debef0 | 1935 s (tests and prediction check 283 s, sign-off spec 1374 s, faults 276 s) |
| `.ci/run` on a clean clone with an empty HOME, pinned to 6 cores (`taskset -c 2-7`), comparator on its extracted netlist | 67b1e30 | 2494 s (tests and prediction checks 669 s, comparator spec 1226 s, faults 594 s; the comparator's verdict was FAIL for want of the tail faults' pending rows, so the oscillator did not run) |
| the same pinned to 2 cores (`taskset -c 0,1`) | 3263bc4 | 6625 s (table below) |
| `bin/pengm size ring_oscillator` | 8054c49 | 35 to 41 s |
| `signoff run -j 3 signoff/ring_oscillator.toml` on the schematic, machine shared with another sign-off | 8054c49 | 405 s (spec 365 s, 172 ngspice runs; faults 38 s) |
| `bin/pengm predict-oscillator`, 11 runs three at a time | 8054c49 | 25 s |
| `signoff run -j 6 signoff/ring_oscillator.toml` on the schematic, osc bench from the settled bias and the settling bench | 2b934d4 | 144 s (spec 127 s, faults 15 s) |
| `bin/pengm predict-oscillator`, 11 runs three at a time | 2b934d4 | 13 s |

## CI budget

CI must end within 60 minutes on a machine of 2 cores, and it does not since the comparator is judged on its extracted netlist. A whole `.ci/run` on a clean clone with an empty HOME, pinned to 2 cores (`taskset -c 0,1`), passed in 6625 s (110 minutes) at commit 3263bc4:

| Part | Time on 2 cores |
|---|---|
| `make test`: characterisation, sizing, netlists, layouts, unit tests, guard ring check and both prediction checks | 1024 s |
| comparator DRC, LVS and extraction | 20 s |
| comparator rows on the extracted netlist | 3611 s |
| comparator faults (six builds, offset and decision rows) | 1420 s |
| ring oscillator rows on its schematic, and its fault | 568 s |

The cost of each bench in that run, from its run folders (a run's wall time with two runs sharing the 2 cores, which is about one core's time; fault runs are counted at the rows' own cost):

| Bench | One run | Runs | Core time |
|---|---|---|---|
| offset, extracted | 5.8 s | 640 (offset, offset_ss at two levels, offset_tt and offset_ff share the offset row's runs), 80 (fault coupling_caps_tenth), 40 (fault az_switch_open) | 4400 s |
| decision (both clock edges), extracted | 24.5 s | 18, and 54 in the three tail faults | 1760 s |
| supply (both edges, 0.2 ns steps), extracted | 135 s | 6 | 809 s |
| kickback (both edges and the linear part), extracted | 37 s | 18 | 667 s |
| preamplifier kickback (stretch row), extracted | 67 s | 18 | 1201 s |
| preamplifier settled fraction (stretch row), extracted | 12.3 s | 18 | 222 s |
| noise, preamplifier gain and recovery, extracted | 0.7 to 3.9 s | 30 | 51 s |
| osc (ring oscillator, schematic) | 5.6 s | 162 | 910 s |
| startup (ring oscillator, schematic) | 9.5 s | 11, and 11 in the fault startup_removed | 200 s |

An offset run of the extracted netlist costs more than one of the schematic, which took 3.3 s at tt at a tolerance of 1e-4 (commit f4a444e). These changes were measured against the benches they replace and kept:

- the offset bench at a relative tolerance of 5e-4 instead of 1e-4, about 7 s a run at tt against 9 to 10 s on a loaded machine, with the offset row's figure within 1.5 uV (comparator page), after which the run above measured 5.8 s;
- the preamplifier's kickback deck at most 0.5 ns a time step, 17 s a run against 77 s with kickback within 0.025 mV (preamplifier page), made after the run above and so not yet in its 1201 s, which it should cut by about 900 s of core time.

These were tried and dropped: the offset bench at 1e-3 (one sample moved by 170 uV against its 10 uV step, and at the 100 uV step of offset_ss up to 3 steps), and the supply bench at 1 ns steps (ff_cold's current fell from 8.28 to 8.00 uA, which would pass a failing row). Most of what remains is set by the specification: 640 offset runs of its samples and corners. The three tail faults cost 1320 s of core time although sign-off cannot judge them while the decision row fails without a fault, and the supply bench needs its 0.2 ns steps. Earlier savings on the schematic (the offset bench at 10 ns a step with eq and clk quiet until the search, the decision bench at 1 ns) stand as recorded on the comparator page. Sample counts, corners, levels and search steps are those of the specification.
