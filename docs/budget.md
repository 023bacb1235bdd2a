# Budget

The sign-off's cost is counted in bench runs. Each bench is one continuous transient at 500 MS/s: the
tpd bench runs 48 cycles (96 ns) and finds both thresholds and both judged delays in it, and the boost
bench runs 36 cycles (72 ns). This page measures one run of each and recounts the budget from them.

## One run

Run: `bash tests/budget/trial_time.sh` at commit 5111237, 2026-12-23, one ngspice thread, at tt, on this
session's 8-core machine while up to eight other ngspice runs were going. The script times the deck that
`signoff sim` writes, and the same deck stopped before the transient for the loading.

| netlist | tpd run s | boost run s | loading s |
|---|---|---|---|
| schematic (cells/*.spice) | 35.5 | 26.3 | 1.0 to 1.7 |
| R+C-extracted slice | 146.7 | 170.8 | 1.0 to 1.7 |

The study's runs on the schematic took 20 to 35 s each on the same loaded machine. The first slice's
two-cycle trial took 0.6 to 1.0 s on the schematic and 2.5 to 2.7 s extracted, so one continuous tpd
run costs about as much as the 22 restarted trials it replaces, and it judges the 48th cycle instead of
the second.

## Time step

Run: `bash tests/budget/tpd_step.sh 10p 5p 2p` at commit ca034c4, 2026-12-23, schematic. tpd as measured
at a maximum step against 1 ps, both signs alike:

| corner | 10 ps | 5 ps | 2 ps | 1 ps |
|---|---|---|---|---|
| tt | 293.61 (-0.45%) | 294.76 (-0.06%) | 295.03 (+0.03%) | 294.95 |
| ss_0v9_m40 | 587.60 (-0.30%) | 588.61 (-0.12%) | 589.16 (-0.03%) | 589.34 |

10 ps is within 2% at both corners, so both benches step at most 10 ps.

## One thread a run

ngspice on this machine starts a second OpenMP thread whatever OMP_NUM_THREADS says: one run showed two
threads at 100% each, and eight runs of the same table deck at once took 11.3 to 11.7 s each against
0.35 s alone. Every deck now sets `.options num_threads=1`. The tpd bench at tt on the schematic
then took 8.5 s (`signoff sim -j 1 signoff/tbstal.toml tpd --corner tt --schematic --at vcm=0.8` at
commit 49cb9bf, 2026-12-23, with one more run beside it), against 22 to 35 s in the table above, and
printed the same 293.61 ps. The sign-off's and the study's times above and the recount below were taken
with two threads a run. Clean-clone CI at commit 4592908, 2026-12-23, the first with one thread a run:
make test 615 s, of which the sign-off run 524 s (1558 s at the step before), with the same tpd and
boost_peak figures at every corner.

## Tables

Run: `bash tests/budget/lut_build.sh` at commit ed80024, 2026-12-23, on the idle 8-core machine. It
builds every table of spec/tbstal.spec (3 devices at tt, ss_0v9_m40 and ff_1v1_125: 153 slice runs and
225 mismatch runs) into empty folders, first on all cores, then on one.

| runs at once | wall time |
|---|---|
| 8 | 33.6 s |
| 1 | 139.8 s |

Both builds hold the same bytes. The tables' budget is 5 minutes on one core. The unit tests build the
tt tables, a third of these runs, on all cores when build/lut does not hold them.

## The sign-off run of this step

Run: `signoff run -j 2 signoff/tbstal.toml` at commit 213089c, 2026-12-23, while the study ran on five
to six more cores. The spec group, 84 runs of the extracted slice, took 5962 s of wall time on two
cores, about 140 s of one core a run; drc, lvs and pex took under 30 s; the faults check re-ran spec:tpd
with the planted fault in 1163 s, then could not judge it because spec:tpd fails on the clean slice too.
It ended SIGNOFF OPEN. CI runs the same on all cores and prints its wall time (tests/run).

The tiled layout extracts to 3607 resistors and 460 capacitors, against 1519 resistors before, and
each extracted run is slower in proportion. `signoff run -j 6 signoff/tbstal.toml` at commit 40d4bd4,
2026-12-23, while the layout size sweep ran on two more cores, took 3488 s for the spec group and
about 6 minutes of wall time for the extracted tt tpd run alone. At that rate the sign-off in CI is
close to an hour on 8 cores, so fewer extracted resistors where a net's resistance does not matter
(the supply trunks and tap strips) is the first lever for the later benches. The layout size sweep
(tests/layout/size_sweep.sh, 66 drawings, each through signoff's drc and lvs) took 319 s on five runs.

## The sign-off run of the third cut

Run: `signoff run -j 5 signoff/tbstal.toml` at commit bac0c7f, 2026-12-24, while the lean-boost study ran
on three more cores. The spec group, 84 runs of the extracted third cut, took 1874 s of wall time, about
110 s of one core a run and 156 core-minutes in all. drc, lvs and pex took under 15 s. The planted fault
did not run, because its patch no longer applied to the third cut's sizes file. With the patch redrawn
it re-runs spec:tpd at 21 corners, about 39 core-minutes more. The whole run is then about 195
core-minutes, some 100 minutes on two cores against the 60 that CI may take there.

Clean-clone CI at commit 2f3dcff, 2026-12-24, on this session's idle 8-core machine: make test 1548 s,
of which the sign-off run 1192 s (the spec group 990 s, the planted fault 201 s), some 160
core-minutes for the sign-off run alone. No CI run has been timed on two cores, and the open-item list
holds that row.

The lean-boost study is not part of CI. Its 1169 runs on the schematic took 61 minutes on three cores,
some 180 core-minutes (`tclsh lib/hodal/study_lean.tcl -j 3 docs/study-lean-boost.md`, the command of
`make study`, at the same commit).

## Recount

Runs of the extracted slice at about 130 s each (the loaded machine's 107 to 171 s):

| part | runs | core-minutes |
|---|---|---|
| tpd: 21 corners x 3 input common modes (the row at 0.8 V and the stretch row tpd_vcm_range at 0.7 and 0.9 V) | 63 | 137 |
| boost: 21 corners | 21 | 46 |
| the fault reset_pmos_042, re-running the row spec:tpd at its 21 corners (the sign-off runs it even while spec:tpd fails on the clean slice) | 21 | 46 |
| this step, all | 105 | 229: 29 min on 8 cores |
| the later benches: vstep (21 corners x 3 codes x 3 supply levels, a continuous search each: 189), cal (60 samples x about 5 searches: 300), noise (2 x 900 cycles at tt, about 38 runs' worth), kickback (21) and energy (1) | about 550 | about 1200 |
| the other planted faults: two more tpd faults (21 runs each) and one calibration fault (40 samples x about 2 searches) | about 120 | about 260 |
| all of it at these counts | about 780 | about 1690: 3.5 h on 8 cores |

All of it at these counts is far over the CI budget of 45 minutes on 8 cores. The levers: one
transient that walks vstep's codes and supply steps in turn, the way the tpd bench walks its searches; the calibration search as one
transient a sample, its code set by bench elements from the decisions; tpd_vcm_range on the schematic
until the extracted rows pass; fewer extracted resistors where a net's resistance does not matter.

## The ledger in core-minutes

CI now prints, after the tests, each step's wall time and its processor time, which counts every
process the step started, and the sign-off run's time per check. tests/budget/signoff_times.py sums
each check's simulator runs from their folders (a run lasts from its command file to its log's last
write), and tests/check/signoff_times.sh holds it to made-up runs of known length. The processor time
of the whole sign-off run is the second reading of the same figure.

Runs: `taskset -c 0,1 bash .ci/run` on a clean clone with an empty HOME, its processes held to two
cores, at commit 66dc4ff and at commit b3c3435 (cb over the tail and the pair), both 2026-12-24. Other
work ran on the other six cores beside both, a sign-off run and a second CI beside the second, so each
extracted run took longer there than on a quiet machine.

| step | runs | 66dc4ff wall s | 66dc4ff core-seconds | b3c3435 wall s | b3c3435 core-seconds |
|---|---|---|---|---|---|
| sign-off spec (84 extracted runs) | 84 | 3297 | 6534 | 3912 | 7773 |
| sign-off faults (spec:tpd at 21 corners with the planted fault) | 21 | 604 | 1150 | 788 | 1498 |
| sign-off drc, lvs, pex | | 11 | 11 | 20 | 20 |
| the whole sign-off run (processor time) | | 3901 | 7683 | 4701 | 9232 |
| layout size sweep (tests/layout/size_sweep.sh) | | 332 | 644 | 363 | 695 |
| unit tests, all files | | 59 | 83 | 57 | 79 |
| the other test scripts | | 107 | 131 | 132 | 152 |
| make test, all | | 4400 | 8542 | 5253 | 10159 |

The per-run sum of the sign-off and its processor time agree within 0.1% in the first run (7689 and
7683 s) and within 0.6% in the second (9288 and 9232 s). make test took 73 and 88 minutes, against
the 60 that CI may take on two cores, and the open-item list holds the row (hodal:ci:two-cores) with
the levers not taken. The second run is the slower by the load beside it: its 84 spec runs took 93
core-seconds each against 78, while the drawing's extracted netlist kept its element count. The first
run failed two of its cases, both repaired after it without touching a run: a layout test that
expected the drawing, not the sizes reader, to refuse an off-grid CB, and a misnamed output file of the
sign-off step. The second passed all 590 of its cases.

Since these runs the size sweep also reads each drawing's footprint from its GDS with KLayout, one more
process a drawing. In the clean-clone CI of commit f3cefa6 on eight cores (2026-12-24) the sweep took
352 s of wall time and 962 processor seconds, and the sign-off run 1561 s and 11700 processor seconds.
The sweep has not been timed on two cores since the footprint step.

The rail check (tests/check/rail_rest.sh) runs 44 operating points over the 21 corners and two boost runs
on the schematic. Beside a sign-off run and the study on eight cores it took 207 s of wall time and
285 processor seconds (2026-12-25, commit e92bff3). The sign-off run of commit 7771729 with `-j 4`
beside the study took 53.5 minutes and 197 processor minutes there.

## The extracted netlist

Run: `signoff sim -j 1 signoff/tbstal.toml tpd --corner tt --at vcm=0.8` on the drawing before and after
the trunks were drawn at the metal4 spacing, 2026-12-24. The counts are of the R and C extraction that
the run simulates, and a run's time is from its command file to its log's last write.

| layout | resistors | capacitors | device lines | tpd ps | one extracted tpd run, core-seconds |
|---|---|---|---|---|---|
| tiled, trunks 1.1 um apart (commit bac0c7f's drawing) | 3009 | 2149 | 225 | 521.97 | 85 |
| tiled, trunks at the metal4 spacing | 3009 | 2149 | 225 | 520.65 | 104 |
| cb over the tail and the pair (commit a97e96a's drawing) | 3006 | 2149 | 225 | 519.76 | 126 and 102 |
| CK on CB's plate (commit 1534cb0's drawing) | 3005 | 2148 | 225 | 518.44 | 96 |

None of the three steps changes the element count by more than four. The run times differ by the
load of the machine more than by the drawing. The first ran beside the two-core CI, the second alone on
one core. Of the two runs of a97e96a's drawing, the 126 s one had the machine to itself and the 102 s
one ran beside a sign-off run, so the spread of one run's time on this machine is at least 20%. The
last ran on a core of its own beside the layout size sweep. The netlist shrinks only when the wiring
itself does, which needs the leaves abutted without trunks (hodal:layout:compact).
