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
| `bin/pengm size ring_oscillator` | 8054c49 | 35 to 41 s |
| `signoff run -j 3 signoff/ring_oscillator.toml` on the schematic, machine shared with another sign-off | 8054c49 | 405 s (spec 365 s, 172 ngspice runs; faults 38 s) |
| `bin/pengm predict-oscillator`, 11 runs three at a time | 8054c49 | 25 s |

## CI budget

CI must end within 60 minutes on a machine of 2 cores. The offset transient (auto-zero and a whole 12 us conversion) dominates, because the offset rows draw 40 mismatch samples at every listed corner. The table gives the cost of one run of each comparator bench on the schematic at tt, on one core of this machine (``taskset`` to one core, ``bin/pengm spice`` at commit 0debef0, model load included), and the runs that one CI makes.

| Bench | One run at tt | Runs in CI | Core time |
|---|---|---|---|
| offset | 5.7 s | 200 (offset), 40 (offset_tt), 240 (offset_ss), 40 (fault coupling_caps_tenth), 20 (prediction check) | 3050 s |
| decision (both clock edges) | 10.4 s | 15 (decision), 30 (faults tail_quarter_width and latch_tail_quarter_width), 5 (prediction check) | 520 s |
| kickback (both edges and the linear part) | 8.6 s | 15 | 129 s |
| supply (both edges) | 30.2 s | 5 | 151 s |
| settled (prediction check) | 5.2 s | 5 | 26 s |
| noise | 0.7 s | 5 (noise), 5 (prediction check) | 7 s |
| osc (ring oscillator, 1.6 us) | about 6 s | 11 (frequency, duty, current), 8 (stability), 22 (clock_band), 120 (clock_band_mismatch), 11 (prediction check) | about 1030 s |
| startup (ring oscillator, 3.2 us) | about 6 s | 11, and 11 in the startup_removed fault once a layout exists | about 130 s |

With the core times above and the preamplifier's own benches, a whole `.ci/run` took 1935 s pinned to 2 cores (run times above), within the 60 minutes. The characterisation's narrow widths and source-bulk grid to 2.5 V add about 156 s to it (284 s against 128 s pinned to 2 cores). The supply bench went back to its 0.2 ns step after that run (about 100 core seconds more). The searches were shortened in cost rather than in bits: the offset bench takes at most 2 ns a time step at a relative tolerance of 1e-4 (5.7 s against 25 to 30 s at 0.1 ns), and the decision and kickback benches at most 0.5 ns (10.4 and 8.6 s against about 40 s). The sample counts and corners are those of the specification.
