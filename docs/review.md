# Review table

Each finding of the design review (DR1 to DR11 on the plan, DR12 to DR20 after the first signed-off
slice, DR21 to DR27 after the second cut, DR28 to DR32 on the lean boost), each case of the second review of the plan and the specification (R2-1 to R2-6), and each fault found in use (U1), with the
test or run that covers it and its state. A state of "open" names the row of the open-item list
(signoff/pending) that holds it.

## Design review

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| DR1 | `.noise` with AOP/AON held by ideal sources reads zero | the noise bench (sensed hold currents, a zero or non-finite density fails) | open: not built yet (hodal:bench:noise, tbstal:spec:noise) |
| DR2 | `trnoise` does not repeat for a seed | the noise bench's trrandom gate with the trnoise cross-check | open: not built yet (hodal:bench:noise) |
| DR3 | VDDB floats and feeds the latch; the ratio formula overstates the peak; the MIM spread narrows the window | the steady-state study (its report, with the run named); the boost bench prints vddb_peak_v and winner_end_v at every corner after extraction in the sign-off run | study done: no window found on the schematic; after extraction the slice meets boost_peak at all 21 corners over every cycle from the operating point (highest 1.429 V at ss_1v1_m40, `signoff run -j 4 signoff/tbstal.toml` at commit 7771729, 2026-12-25) but misses tpd (tbstal:spec:tpd, hodal:boost:ceiling); the charge-balance model is the sizing tool's (hodal:sizing) |
| DR4 | an incomplete reset hides when every trial starts from a DC point | the tpd bench judges every decision after a forced decision of the opposite sign, 48 cycles into one transient, and finds the threshold after a high and after a low decision; the planted fault reset_pmos_042 (reset pMOS cut to one 0.42 um finger) is in the sign-off's faults check, which cannot judge it while spec:tpd fails on the clean slice, and tests/check/fault_reset.sh shows it failing the 600 ps row at tt on the schematic where the clean slice passes; both benches print vddb_edge_v | covered for tpd; the fault's sign-off judgement is open (tbstal:faults:reset_pmos_042); VDDB's reset is incomplete at the 0.9 V corners after extraction (hodal:boost:ceiling); the reset-complete constraint of the search is the sizing tool's (hodal:sizing) |
| DR5 | vstep at code 16 on a symmetric slice cannot fail | the vstep bench at codes 0, 16 and 31 | open: not built yet (hodal:bench:vstep, tbstal:spec:vstep) |
| DR6 | the CK pin's returned charge hides energy | the energy bench with the charge into CK while it rises, and its hand calculation | open: not built yet (hodal:bench:energy, tbstal:spec:energy) |
| DR7 | the lowest column decides at VCM 0.7 V, where the slow corner has no decision | tpd_vcm_range is printed at VCM 0.7 and 0.9 V at every corner by the tpd bench; the bank's functional bench at three corners | printed (stretch row); the sizing target and the bank bench open (hodal:sizing, hodal:cell:tbstal_bank) |
| DR8 | Magic's MIM generator raises a side under 2 um silently | layout/leaf/cb.tcl paints the MIM layers itself and exits non-zero when the drawn side differs from the sizes; tests/layout/cb_size.sh draws a 1.5 um side and finds 1.5 um, and a side off the drawing grid fails with one line | covered; the CB-tenth fault is open (hodal:fault:cb_tenth) |
| DR9 | the tail and the dummies in the calibration islands put MT's bulk on VCALP/VCALN | the tail leaf draws MT in the AVSS substrate outside the deep n-well; LVS of `tail` and `tbstal_slice` is clean with MT's body on AVSS | covered for MT; dummies are not drawn yet (hodal:layout:abba) |
| DR10 | a top tap near 0.45 AVDD forward-biases the bodies at ff 125 C | the benches feed the bodies at the planned code-16 tap, 0.185 x AVDD, in a span kept under 0.3 x AVDD; the ladder and selector benches | partly: the ladder and selector are not built (hodal:cell:ladder33, hodal:cell:sel5, hodal:bench:ladder-taps) |
| DR11 | the selector in the slice made a trial ten times slower | the slice holds no selector; the trial time on the schematic and on the R+C-extracted slice is measured and the budget recounted (the budget, its trial-time section) | covered; CI prints each sign-off run's wall time |

## Design review after the first signed-off slice

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| DR12 | VDDB recovers over several cycles, so a two-cycle trial judges a faster comparator than the one in use | the tpd bench is one 500 MS/s transient that judges the last of 48 cycles and prints vddb_edge_v and settle_mv, printing tpd_ps as 1000 when settle_mv is over 5 mV; stand-in cases (tests/check/bench_standin.sh): a slow supply that a two-cycle trial passes and the bench fails, a drift of 5.2 mV a cycle that fails and one of 4.8 mV that is judged; the sign-off run's tpd at 21 corners after extraction | covered by the benches; the slice now has the study's reset order, and after extraction settle_mv is 0.8 to 4.3 mV at 20 corners and 18 mV at ss_0v9_m40, while tpd is unmet at 15 of 21 corners (tbstal:spec:tpd, `signoff run -j 6 signoff/tbstal.toml` at commit 40d4bd4, 2026-12-23) |
| DR13 | the highest VDDB at 1.1 V comes in the reset phase, from a slow driver | the boost bench prints peak_cmp_v and peak_rst_v (stand-in cases with either phase higher); the study's reset section at 21 corners; the sign-off run's boost bench after extraction | the reset order rsto8 is in the slice; after extraction every corner's peak is under 1.5 V, the reset-phase peak still the higher one at every corner (1.413 V at ff_1v1_m40 against 1.362 V in the comparison phase, `signoff run -j 6 signoff/tbstal.toml` at commit 40d4bd4, 2026-12-23) |
| DR14 | fs_0v9_125 is the slowest hot corner but the search bound only ss_0v9_m40 | the study's need map and every variant at all 21 corners | covered in the study; the search's corners are the sizing tool's (hodal:sizing) |
| DR15 | the first layout added 60% to tpd at tt; the slow corners allow far less | the parasitics table (Parasitics, `make parasitics`): each inner net's capacitance on the schematic and extracted, and extracted over schematic tpd at tt, ss_0v9_m40 and fs_0v9_125 as drawn, against the ratios the need map assumed | open: for the tiled third cut the ratio is 1.68 at tt against 1.25, and at ss_0v9_m40 and fs_0v9_125 the extracted slice finds no judged decision (hodal:layout:parasitics) |
| DR16 | steady-state trials restarted from the operating point would take about 1000 core-minutes | both benches are one continuous transient each, with bench elements setting each cycle's input; the budget page's recount from measured run times; CI prints each sign-off run's wall time | covered; the recount shows the whole plan about 4 h on 8 cores at these counts, so later benches need the same continuous form (the budget page) |
| DR17 | the slice's input pair is nfet_01v8_lvt where the device stack names nfet_01v8 | the study's need map for both pair kinds | open: the nfet_01v8 pair misses more corners than the lvt pair at every held level, so the second cut keeps the lvt pair (hodal:stack:pair-kind) |
| DR18 | the chip's calibration search stops up to a code step away | the calibration bench running the chip's procedure with the noise source on | open: not built yet (hodal:bench:cal) |
| DR19 | a one-slice bench with an ideal regulated rail hides seven slices' draw | the tpd and boost benches feed the slice's VDDR port through a model of the regulator's impedance and decoupling with six more slices' current on the same edges; stand-in cases of the model's level under load (tests/check/bench_standin.sh) | covered by the benches with a model of the regulator; the regulator cell and its ripple bench are open (hodal:cell:regulator) |
| DR20 | the vstep step lands in reset, so the settle rule fails every stepped trial | the vstep bench, judging settle_mv at the edge before the step | open: not built yet (hodal:bench:vstep) |

## Design review after the second cut, and of the lean boost

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| DR21 | a regulator model at min(AVDD, 0.90 V) has no headroom at 0.9 V | the bench model holds min(AVDD - 50 mV, 0.85 V), can only source and draws a 40 uA bleed (benches/models.sp); stand-in case of its no-load level and of a missing parameter (tests/check/bench_standin.sh); every study attempt and the sign-off run use it | covered by the model; the regulator cell and its bench at seven slices are open (hodal:cell:regulator) |
| DR22 | the second cut's channels add 52 fF to CK and 25 fF to VDDB | the parasitics table after the compact layout against the wiring targets (`make parasitics`, its targets section) | open: with cb laid over the tail and the pair and CK on CB's plate (1239.1 um2) the wiring adds 47.9 fF to CK, 34.1 fF to VDDB and 11.3 fF to AOP, and all 8 targets are missed (Parasitics, run at commit 1534cb0); the other shared nets still run on trunks; each leaf extracted alone already carries more than its net's wiring target (Design, Toward the compact floorplan), so the six wiring targets are out of reach for these sizes (hodal:layout:compact, hodal:layout:parasitics, hodal:stretch:area) |
| DR23 | CI must end within 60 min on 2 cores | CI prints each step's wall and processor time and each sign-off check's run time (tests/run, tests/steps.sh, tests/budget/signoff_times.py); the budget page's ledger of two-core runs | open: clean-clone CI on two cores took 4400 s at commit 66dc4ff and 5253 s at commit b3c3435 with other work beside it, 142 and 169 core-minutes, the sign-off run most of it (Budget, hodal:ci:two-cores) |
| DR24 | a CB switched by a one-bit supply detector overshoots between corners | none needed while the option is out | ruled out: the slice has no supply-dependent part |
| DR25 | an energy-first search picks the small CB and misses tpd | the lean-boost study holds the peak first and prints every attempt's energy beside its tpd (its front) | partly: the front is printed; the charge-balance model and the search are the sizing tool's (hodal:sizing) |
| DR26 | a wiring allowance read from build/ is absent on a clean checkout | the study's allowance is a committed table in the study's code, added only to its copies of the slice, and a study copy says so on its first line (unit cases in tests/unit/study.test) | partly: the allowance is not yet written by a named command from a named extraction, and the prediction check is not built (hodal:predict) |
| DR27 | a tpd fault cannot be caught while tpd fails on the clean slice | a project row of the same limit at corners the clean slice meets | open (tbstal:faults:reset_pmos_042, hodal:fault:latch_nmos_min, hodal:fault:cb_tenth) |
| DR28 | the boost driver, the reset order and the SWG inverter cost most of the energy | the lean boost is the third cut (design/tbstal.sizes, the study's attempt cut3) and is run at 21 corners on the schematic with the bench models of DR29 to DR31 (Lean-boost study) and after extraction by the sign-off run | done on the schematic and after extraction: cut3 meets the peak in both over every cycle (1.429 V at most extracted), misses tpd at 2 of 21 corners on the schematic and 10 after extraction, and energy (906 fJ at tt) (tbstal:spec:tpd, tbstal:spec:energy) |
| DR29 | the lean boost hangs CB and MSW on a shared clock whose 30 ps edge was ideal | every bench drives CK through the model of the bank's driver with six more slices' load, and the energy deck counts its supply; the tpd bench prints ck_rise_ps and ck_fall_ps; stand-in cases of a slower edge giving a longer tpd | covered by the benches; the modelled driver's edge is 98 to 287 ps on the schematic, and a lone inverter of the kit's lvt devices with no load but its own is already over 30 ps at ss_0v9_m40 and sf_0v9_m40 (tests/check/inverter_edge.sh; hodal:bench:ck-edge); the driver cell is not built (hodal:cell:ckdriver) |
| DR30 | with the 0.85 V rail and the wiring targets, energy is over 200 fJ and the winner ends high | the study's energy deck at tt with the allowance and the 0.85 V rail, every attempt's split in its report | open: energy is 906 fJ at tt for cut3, 755 fJ of it the driver's share (tbstal:spec:energy) |
| DR31 | VBL as a ladder tap falls in regeneration and loads the taps | VBL is a slice port with CDL inside the slice, fed by the bias-source model with six more slices' current; the tpd bench prints vbl_min_v; stand-in case of more resistance drooping further | covered by the benches (least VBL 0.31 V over 21 corners for cut3); the source cell, the ladder bench and cal_range_extremes are open (hodal:cell:vblsource, hodal:cell:ladder33, tbstal:spec:cal_range_extremes) |
| DR32 | the lean slice's margin rests on the lvt pair | the study's attempts with the nfet_01v8 pair: its length, the taps' common mode and VBL | open: on the third cut the nfet_01v8 pair misses tpd at 5 of 21 corners against the lvt pair's 2, and none of its levers gives a decision at fs_0v9_m40 or fs_0v9_125 (Lean-boost study, attempts p2-std; hodal:stack:pair-kind) |

## Found in use

| id | finding, in short | test or run that covers it | state |
|---|---|---|---|
| U1 | the slices' leak floated the source-only rail while CK stood low, and first comparisons peaked over 1.5 V at 125 C | boost peak over every cycle from the operating point; tests/check/rail_rest.sh | fixed: the regulator draws 40 uA (hodal:cell:regulator) |

## Second review (cases read from the plan, before any was simulated)

| id | case, in short | what was run, and what was done | state |
|---|---|---|---|
| R2-1 | a VDDB-to-AVDD clamp cannot serve 0.9 V and 1.1 V at the slow corner: ss_1v1_m40 peaks highest | the first boost-window study ran the boost bench at ss_1v1_m40 too, and the sign-off runs it at every corner: ss_1v1_m40 is the highest peak of the plain boost, and the clamp variants with the gate on AVDD do not bring it under 1.5 V while ss_0v9_m40 keeps its boost; the case held | open (hodal:boost:ceiling) |
| R2-2 | a threshold that remembers the previous decision is hidden from every row | the tpd bench finds the threshold after a forced high and after a forced low decision, prints both and memory_mv, judges tpd at their midpoint plus and minus 1 mV after a decision of the opposite sign, and prints a wrong-sign decision as the phase length (1000 ps), which fails; the stand-in tests show a wrong sign failing and the thresholds found where they are; the fault reset_pmos_042 shows a remembering slice failing | fixed for tpd; the calibration bench must judge the larger residual of the two (hodal:bench:cal) |
| R2-3 | boost_peak is measured at the overdrive that loads VDDB most | the boost bench runs 8 alternating cycles at 1, 20 and 200 mV about the threshold it finds in the same transient, and judges the highest VDDB of both phases over every cycle from the operating point; the stand-in tests confirm the highest is picked whichever overdrive, phase or cycle gives it, and the threshold found where the stand-in has it | fixed |
| R2-4 | the calibration bench picks the better neighbour code, which the chip cannot | the calibration bench is to judge the code the decisions alone select, and the sizing to hold one code step under 2 mV | not built yet (hodal:review2:cal-neighbour) |
| R2-5 | the extreme-corner range rows cannot fail | a project goal at each extreme corner, least range minus 3 sigma minus the mean, from 40 samples | not built yet (hodal:review2:cal-extremes-goal) |
| R2-6 | the shaper cannot reach full scale at 0.9 V | a rail with headroom for the output stage, a full-scale peaking run, a peak-amplitude row | not built yet (hodal:shaper_ota) |
