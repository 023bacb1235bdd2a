# Budget

The sign-off's cost is counted in two-comparison trials (one 4 ns transient of the tpd bench: a forcing
decision and the judged one). This page measures one trial and recounts the budget of the architecture,
section 10, from it (DR11).

## One trial

Run: `bash tests/budget/trial_time.sh 5` at commit 656e8e8, 2026-12-23, one ngspice thread, on this
session's 8-core machine while one other job (a layout run on up to 3 cores) was running. The script
times a deck of 6 trials and a deck of 1 in separate ngspice processes and divides the difference by 5,
so the models' loading is left out.

| netlist | seconds a trial | note |
|---|---|---|
| schematic (cells/*.spice, with the writer's junction estimates) | 0.61, 0.62, 1.04 (three runs) | an earlier run, before the netlist writer estimated the junctions, gave 0.17 s |
| R+C-extracted slice (`signoff extract`, 1365 resistors, 366 capacitors) | 2.5 to 2.7 (three runs) | the 77.6 x 28.3 um first floorplan gave 2.5 s too |

The extracted trial is about 4 times the schematic one and about 13 times the 0.2 s that the review
measured on a schematic (architecture, section 10).

## The sign-off run of this step

Run: `signoff run -j 6 signoff/tbstal.toml` on the tree of commit 7744f31 (the first floorplan), 2026-12-23: 14 min 36 s
wall, 78 min of processor time. The spec group took 692 s; the faults check stopped after 183 s because
spec:tpd fails on the clean slice, so the planted fault's re-run of spec:tpd was not made. A second run, `signoff run -j 4 signoff/tbstal.toml` at commit ee5faa6 (the
compact floorplan and the final sizes), 2026-12-23, while the boost-window study ran on 4 more cores:
27 min 38 s wall, 105 min of processor time, the spec group 1334 s, the faults check again stopped
because spec:tpd fails on the clean slice; it ended SIGNOFF OPEN. CI prints each sign-off run's wall
time (tests/run); a clean-clone run of .ci/run at commit 5dbedd7 took 15 min 20 s on 8 cores.

## Recount

Trials at 2.6 s each (extracted):

| part | trials | core-minutes |
|---|---|---|
| tpd: 21 corners x 3 input common modes (the row at 0.8 V and the stretch row tpd_vcm_range at 0.7 and 0.9 V) x 22 trials (two bisections of 10 and two judged trials) | 1386 | 60 |
| boost: 21 corners x 3 overdrives x one 16 ns transient (4 trials' worth) | 252 | 11 |
| the fault reset_pmos_042, re-running spec:tpd once it can be judged | 1386 | 60 |
| this step, all | 3024 | 131: 16 min on 8 cores, 66 min on 2 |
| the plan's later benches: vstep 21 x 90, cal 60 samples x 45, noise 2 x 900 cycles, kickback and energy | about 5500 | 240 |
| the plan's other faults: two more tpd faults and one calibration fault (40 samples x 45) | about 4600 | 200 |
| the whole plan at these counts | about 13000 | 570: 71 min on 8 cores, 4.8 h on 2 |

The whole plan at these counts does not fit the CI budget on 2 cores (100 minutes) by a factor of about 3.
Levers, for the steps that add the benches: judge the stretch row tpd_vcm_range on fewer trials (it is a
third of every tpd run and of every tpd fault's re-run), stop the threshold bisections at 0.1 mV (8 steps,
not 10), keep the calibration bisections at the 0.5 mV the specification allows, and reduce the extracted
network's resistor count where a net's resistance does not matter.
