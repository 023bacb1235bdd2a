# TB-STAL slice

The slice is one comparator of a small flash converter that digitises CR-RC shaper pulses at 1.0 V and
500 MS/s. It is a stacked analog latch (StrongARM type, the latch sitting on the input pair and sharing
its current) whose latch pMOS run from a supply VDDB that a capacitor boosts during each comparison. The
boost buys regeneration speed at 0.9 V and at the slow corners, where the latch devices are barely on,
and costs the charge of one capacitor a cycle. This is the third cut, the lean boost: the boost
capacitor's bottom plate and the precharge switch's gate hang on the clock itself, so the slice needs no
boost driver of its own. Its sizes are the lean-boost study's attempt cut3 (Lean-boost study).

## Circuit

Every MOS device is nfet_01v8_lvt or pfet_01v8_lvt, and the five capacitors are cap_mim_m3_1. The sizes
are in design/tbstal.sizes, a Tcl dict of model, finger width w and length l in um and finger count m
for each device, and the two sides of each MIM. `make views` writes the netlists of cells/ and the
layout from it. Besides the ports, the slice has the internal nets AOP and AON (the pair's drains),
TAIL and VDDB (the latch's boosted supply).

| leaf | device | drain, gate, source, body | size | role |
|---|---|---|---|---|
| inpair | M1, M2 | AON INP TAIL VCALP, AOP INN TAIL VCALN | 40 x 1.0/0.15 | input pair in one deep n-well, each device on its own p-well island whose body is a calibration node |
| tail | MT | TAIL CK AVSS AVSS | 40 x 1.0/0.15 | clocked tail in the AVSS substrate, outside the deep n-well |
| latch | M3, M4 | OUTN OUTP AON VBL, OUTP OUTN AOP VBL | 2 x 1.0/0.15 | latch nMOS in a p-well of their own inside a deep n-well, body on VBL |
| latch | M5, M6 | OUTN OUTP VDDB VDDB, OUTP OUTN VDDB VDDB | 2 x 1.0/0.35 | latch pMOS on the boosted supply |
| reset | MR1, MR2 | AOP, AON to AVDD, gate CK | 12 x 1.0/0.35 | reset pMOS of the pair's drains |
| reset | MR3, MR4 | OUTP, OUTN to AVDD, gate CK | 10 x 1.0/0.35 | reset pMOS of the outputs |
| reset | MSW | VDDB CK VDDR VDDB | 48 x 1.0/0.50 | precharge switch, returns VDDB to the rail VDDR while CK is low |
| cb | CB | VDDB, CK | 6.0 x 6.0 um | boost capacitor, its bottom plate on CK |
| cb | XV | VDDB, AVSS | 6.0 x 6.0 um | divider capacitor, which sets how far CK lifts VDDB |
| cb | CDP, CDN | VCALP, VCALN to AVSS | 4.0 x 4.0 um | decoupling of the calibration nodes |
| cb | CDL | VBL, AVSS | 3.0 x 3.0 um | decoupling of the latch nMOS body |

### Two phases

Reset (CK low). MR1 to MR4 hold AOP, AON, OUTP and OUTN at AVDD and MT is off. MSW is on, so VDDB
returns to VDDR, and CB's bottom plate sits at AVSS.

Comparison (CK high). MT turns the pair on, and AOP and AON fall at rates set by the inputs. CK lifts
CB's bottom plate by AVDD, which lifts VDDB by about k AVDD, where k = CB / (CB + XV + C_VDDB) and C_VDDB
is the rest of VDDB's capacitance (the n-wells and junctions of M5, M6 and MSW, and the wiring). The
latch then regenerates from VDDB. INP above INN pulls AON down first, so OUTN falls and OUTP stays high,
and OUTP high means INP won. VDDB floats through the comparison, so the latch's regeneration charge comes
out of CB and XV, and the winner ends below the peak.

### Why the boost

At 0.9 V and at the slow corners the thresholds of the latch devices take most of the supply, and the
regeneration rests on M5 and M6, whose overdrive grows with VDDB. Without the boost the latch pMOS would
see 0.85 V, the rail's level. With it, VDDB peaks at 1.24 to 1.35 V at the 0.9 V corners on the
schematic with the wiring allowance (Lean-boost study).

### The lean boost and its hazard

The second cut drove CB from an inverter of its own and switched MSW from a separate gate inverter on
VDDB, with a reset order that made BST fall and MSW turn on from CK. That driver and its order took most
of the slice's energy. In the lean boost both hang on CK. XV replaces the driver's role of limiting the
boost: the peak is the rail plus k AVDD, and k is set by two capacitors of the same kind, so it holds
over the MIM's spread.

The price is that MSW sees CK on its gate while VDDB rises with CK. During the rising edge MSW's gate is
below VDDB by VDDR less (1 - k) times CK, so MSW stays on for most of the edge and returns part of the
boost charge to VDDR. A slower edge returns more. MSW at L 0.50 um, not the minimum 0.35 um, returns
less, and it is wide (48 fingers) so that VDDB still settles onto VDDR at sf_0v9_m40 within the reset.
At 0.9 V and 125 C VDDB also leaks through MSW through the comparison, so the winner ends lower there
(0.94 V at fs_0v9_125 in the Lean-boost study).

The charge MSW returns lifts VDDR during the comparison, because the regulator's pass device can only
source and its 40 uA bleed (section Regulated rail) takes the charge off slowly. At ss_1v1_m40 with
seven slices on the rail VDDR swings from 0.822 to 0.922 V over the last eight cycles of the tpd bench
on the schematic (`signoff sim signoff/tbstal.toml tpd --corner ss_1v1_m40 --schematic` at commit
7771729, 2026-12-25, with a measure of VDDR added to a copy of its deck). VDDB returns to the rail in
the next reset, from the rail's raised level.

### Regulated rail

VDDB is precharged to VDDR, which the bank's regulator holds at the lower of AVDD less its 50 mV dropout
and 0.85 V. The peak is then the rail plus k AVDD, so the 1.1 V corners get only 0.2 AVDD more boost
than the 0.9 V ones, rather than the rail's 0.2 V as well. The regulator is a bank cell, not built yet,
that serves seven slices, and VDDR is a port of the slice.

The rail must also take current. While CK is low, MR3 and MR4 hold OUTP and OUTN at AVDD and MSW ties
VDDB to VDDR, 0.25 V lower at 1.1 V. M5 and M6 then conduct below threshold from the outputs into VDDB,
with the n-well they share with VDDB forward-biased by their drains, and the current leaves through MSW
into the rail. At -40 C one slice pushes at most 27 nA, but at 125 C seven slices push up to 28.2 uA into
a rail held at 0.85 V. A rail that only sources floats up on it while the clock stands low, to 1.09 V at
fs_1v1_125, and the first comparisons after power-up or a stop of the clock then start 0.24 V high and
peak near 1.6 V on the schematic. The regulator cell must therefore draw at least 40 uA from the rail at
its level, by its divider and a bleed or by an output that sinks, at every corner. That is 1.42 times the
largest leak. At 1.0 V the bleed draws 40 uW, 11 fJ a slice a comparison.

The table gives the five corners at which seven slices push more than 1 uA, each slice's current into a
rail held at 0.85 V with CK low, and the rail at rest on the regulator model with the 40 uA bleed and
with a 1 uA divider alone (`bash tests/check/rail_rest.sh`, 2026-12-25, at commit ec25b25 for the 1 uA
divider and at commit 7771729 for the bleed). At the other 16 corners seven slices push under 0.9 uA.

| corner | one slice, uA | seven slices, uA | rail at rest, 40 uA bleed, V | rail at rest, 1 uA divider, V |
|---|---|---|---|---|
| fs_1v1_125 | 4.02 | 28.16 | 0.849 | 1.091 |
| ff_1v1_125 | 2.38 | 16.68 | 0.848 | 1.085 |
| fs_0v9_125 | 0.98 | 6.89 | 0.847 | 0.893 |
| tt_1v1_125 | 0.61 | 4.24 | 0.846 | 1.028 |
| ff_0v9_125 | 0.57 | 3.99 | 0.846 | 0.888 |

### Latch body bias

M3 and M4 sit in a p-well of their own inside a deep n-well, and their body is the port VBL, held at
about 0.4 V by a bank bias source shared by seven slices. The forward body bias lowers their threshold
at the cold corners. CDL decouples VBL inside the slice, because all seven slices' p-wells switch
together and the source's resistance alone would let VBL fall in regeneration. The least VBL over the
judged decision is printed by the tpd bench (vbl_min_v, 0.31 to 0.36 V over the 21 corners).

## Ports

In this order:

| port | direction | what |
|---|---|---|
| INP | in | positive input, common mode 0.7 to 0.9 V |
| INN | in | negative input |
| CK | in | clock from AVSS to AVDD, high for the comparison. It also lifts CB and switches MSW |
| VCALP | in | body of M1, from a tap of the calibration ladder |
| VCALN | in | body of M2, from the mirrored tap |
| OUTP | out | decision, high in reset, stays high when INP won |
| OUTN | out | decision, high in reset, stays high when INN won |
| AVDD | supply | 0.9 to 1.1 V |
| AVSS | supply | ground, which also taps the substrate |
| VDDR | supply in | regulated rail from the bank's regulator, the precharge level of VDDB |
| VBL | bias in | body of the latch nMOS M3 and M4, from the bank's bias source |

## Conditions

The corners are tt at 1.0 V and 27 C, and each of tt, ss, ff, sf and fs at 0.9 and 1.1 V and at -40 and
125 C, 21 in all, named like ss_0v9_m40. ss at 0.9 V takes the low resistor and capacitor models (least
CB) and ff at 1.1 V the high ones (most CB). In this kit's model sections fs has slow nMOS and fast
pMOS, so ss and fs are the slow corners of this comparator.

The benches run at VCM = 0.8 V with CK at 500 MHz, and each output is loaded by 5 fF. INP and INN are
driven from ideal voltage sources, and the tpd figures hold only there. A source resistance in series with
an input, such as a resistive tap or the 1 kOhm of the specification's kickback row, slows tpd, because
the kickback at the start of the comparison then moves the input. VCALP and VCALN are fed from 0.185 AVDD
through 20 kOhm each, the planned code-16 tap and the selector's worst path, until the calibration ladder
and the selector are built.

### Bench models

Three bank cells that feed a slice are not built yet. Every bench and the study's energy deck take a
model of each from benches/models.sp, which the sign-off configuration includes. None is part of the
slice. Each model serves seven slices: the bench's slice is one of them, and a current-controlled source
draws six times its current from the same node on the same edges.

| model | parameter | value | what |
|---|---|---|---|
| ckdriver | drive_wp | 120 | output pMOS width for each slice served, um (lvt, L 0.35 um, fingers of 5 um) |
| ckdriver | drive_wn | 60 | output nMOS width for each slice served, um (lvt, L 0.15 um) |
| ckdriver | drive_fanout | 4 | output stage over pre-driver width |
| ckdriver | drive_slices | 7 | slices on the clock node |
| vblsource | vbl_level | 0.40 | VBL with no load, V |
| vblsource | vbl_resistance | 20k | output resistance, Ohm |
| vblsource | vbl_slices | 7 | slices on the VBL node |
| regulator | rail_level | 0.85 | regulated level, V |
| regulator | rail_dropout | 0.05 | least headroom of the pass device, V |
| regulator | rail_resistance | 100 | output impedance at the clock rate, Ohm |
| regulator | rail_decoupling | 2p | decoupling to AVSS, F |
| regulator | rail_slices | 7 | slices on the rail |
| regulator | rail_bleed | 40u | least current drawn from the rail at its level, a requirement of the regulator cell, A |

The clock driver is two inverters of the slice's own device kinds, from an ideal 30 ps reference edge,
on a supply of their own so that the energy deck sees what they draw. It does not give the
specification's 30 ps edge at the CK pin. Over the 21 corners its edge, 10 to 90% over 0.8, is 98 to
288 ps with cut3's load on the schematic (Lean-boost study) and 122 to 326 ps after extraction (the
sign-off run of section Where the slice stands).

A lone inverter of these devices with an ideal step input and no load but its own gives, at the best
of seven pMOS-to-nMOS ratios, a slower edge of 31.5 ps at ss_0v9_m40, 31.7 ps at sf_0v9_m40 and
26.4 ps at fs_0v9_m40, each the 10 to 90% time over 0.8 as ck_rise_ps is (`bash
tests/check/inverter_edge.sh` at commit e61ea13, 2026-12-24). Any load only slows it, so no driver of
the kit's lvt devices gives the specification's 30 ps edge at ss_0v9_m40 and sf_0v9_m40. The benches
therefore judge the slice with the modelled driver's edge, and the open-item list holds the 30 ps
condition.

The regulator model holds min(AVDD - rail_dropout, rail_level) through rail_resistance, its pass
device's 1/gm at the clock rate, where the loop has no gain left, and can only source. A resistor that
draws rail_bleed at the level, 21.25 kOhm, loads it and stands for the divider and bleed that the
regulator cell must have (section Regulated rail). With no slice drawing it leaves the rail 4.0 mV under
its level. The VBL source holds vbl_level behind vbl_resistance and takes its current from AVDD.

Both decks step at most 10 ps and run one ngspice thread. The budget page measured that step against
1 ps on the sizes before rail70 (Budget, section Time step, run at commit ca034c4, 2026-12-23). It has
not been measured on this circuit.

## Figures

Every judged decision is made at the steady state of the boost. VDDB need not return to its rail in one
reset, so its level at the next edge can creep over several cycles, and a trial started from the
operating point would judge a comparator faster than the one in use. Each bench is therefore one
continuous transient, in which bench elements (behavioural sources and state capacitors that exist only
in the bench) set each cycle's input from the decisions so far. No trial restarts from the operating
point. The peak is judged over every cycle from that point on, because the operating point, with CK
low, is the state after power-up or a stop of the clock, and the first comparisons after it start from
a rail that has stood without a slice drawing on it.

| figure | bench | definition |
|---|---|---|
| tpd_ps | tpd | 50% of CK rising to \|OUTP - OUTN\| = 0.9 AVDD, with the input 1 mV beyond the threshold, both signs |
| tpd_measured_ps | tpd | the same delay before the judgement below, printed and never judged |
| tpd_amp_ps | tpd | 50% of CK rising to the first of AOP, AON falling through AVDD/2 |
| thr_after_high_mv, thr_after_low_mv, memory_mv | tpd | the threshold found after a high and after a low decision, and the second less the first |
| vddb_edge_v, settle_mv | tpd | VDDB at the judged rising edge, and the magnitude of its change from the edge one cycle earlier |
| ck_rise_ps, ck_fall_ps | tpd | CK's 10 to 90% edge at the slice's pin over 0.8, the judged rise and the fall that began its reset, each measured inside its own half period |
| vbl_min_v | tpd | the least VBL from CK's midpoint to the end of the judged comparison |
| thr_mv | boost | the threshold found by the boost bench's own search |
| vddb_peak_v | boost | the highest VDDB over both phases of every cycle, from the operating point on |
| vddb_peak_first_v | boost | the same over the first cycle, the first comparison after CK has stood low |
| vddb_peak_steady_v | boost | the same over the 24 cycles at 1, 20 and 200 mV about the threshold |
| vddb_peak_1mv_v, vddb_peak_20mv_v, vddb_peak_200mv_v | boost | the same over the 8 cycles at each overdrive |
| peak_cmp_v, peak_rst_v | boost | the highest VDDB in the comparison phases and in the reset phases, over every cycle |
| winner_end_v | boost | the least winner level 30 ps before CK falls, over the 1 mV cycles |
| vddb_edge_v | boost | the least VDDB at a rising edge of CK, over the 24 cycles |

The rows these benches feed are tpd (tpd.tpd_ps, 600 ps at all corners) and boost_peak
(boost.vddb_peak_v, 1.5 V at all corners), and the stretch rows tpd_typical (350 ps at tt) and
tpd_vcm_range (tpd over the input common-mode range). The benches of the other rows are not written yet.

The tpd bench runs in patterns of four cycles: a forced high decision (+10 mV), cycle A, a forced low
decision (-10 mV), cycle B. So every cycle A follows a high decision and every cycle B a low one, and
the reset of the previous cycle is part of what is judged. After two warm-up patterns, A and B each
bisect their own threshold, one step a pattern, 8 steps from +-12.8 mV. Two judged patterns follow, with
the midpoint of the two thresholds minus 1 mV in A and plus 1 mV in B, and the last of them is measured,
48 cycles into the transient. A judged decision is printed as 1000 ps (the phase length, which fails the
tpd row) when it has the wrong sign or does not reach 0.9 AVDD inside the phase, when the outputs still
differ by AVDD/2 or more at the clock edge, when a threshold lies at the edge of the search bracket, or
when settle_mv is over 5 mV. VDDB is then still moving and the decision is not at steady state. This is
the steady-state rule.

The boost bench starts from the operating point with CK low, runs 4 warm-up cycles at +-10 mV, bisects
the threshold one step a cycle for 8 cycles, then runs 8 cycles each at 1, 20 and 200 mV about that
threshold, alternating in sign. Of these steady cycles the 1 mV ones draw the most regeneration charge
from CB and the larger inputs the least, so VDDB can peak higher there. Each cycle's input is set
100 ps after CK falls.

## Where the slice stands

On the schematic, with the bench models above and the layout's wiring allowance of the study (2 fF on
each of AOP, AON, OUTP and OUTN, 10 fF on VDDB and on CK), cut3 meets boost_peak at every corner over
every cycle from the operating point, the highest VDDB being 1.473 V at tt_1v1_m40, and misses tpd at
two of 21 corners: 713 ps at fs_0v9_125 and 636 ps at ss_0v9_125. Its energy at tt is 906 fJ a
comparison against the specification's 200 fJ, of which the clock driver's share is 755 fJ (252 fJ of
it the charge into the CK pin), the AVDD pin 133 fJ and the rail 18 fJ (Lean-boost study, run `make
study` at commit e92bff3, 2026-12-25). The rail's share is the charge into the slice's VDDR pin, so the
regulator's bleed, 11 fJ a slice at 1.0 V, is not in it. Every sizing tried is an attempt of that
study, with its figures. Without the allowance the schematic reaches 1.5002 V at ss_1v1_m40 in the first
comparison, on the limit (`signoff sim signoff/tbstal.toml boost --corner ss_1v1_m40 --schematic` at
commit 2c2c954, 2026-12-25), and the open-item list holds it.

MSW's gate, CB and the reset pMOS are most of CK's load, and the driver sized for these edges draws about
three times the pin's charge from its own supply. The energy row is far out of reach with this driver,
and tpd at the two hot 0.9 V slow corners needs more boost than the peak row leaves at 1.1 V cold.

After extraction the slice as drawn meets boost_peak at every corner over every cycle from the
operating point, the highest VDDB being 1.429 V at ss_1v1_m40, and misses tpd at 10 of 21 corners (run
`signoff run -j 4 signoff/tbstal.toml` at commit 7771729, 2026-12-25). The first comparison after CK
has stood low peaks at 1.312 V at ff_1v1_125 and 1.329 V at fs_1v1_125. The wiring adds capacitance to
VDDB and CK, so the boost is lower than on the schematic and CK's edge slower. At fs_0v9_125,
fs_0v9_m40, ss_0v9_125 and ss_0v9_m40 the winner sags to 0.73 to 0.81 V by the end of the comparison in
the boost bench, at or below the 0.81 V that |OUTP - OUTN| must reach, and the tpd bench finds no
decision there. At sf_0v9_m40 VDDB still moves by 5.9 and 8.9 mV between the last two edges, and at
sf_0v9_125 and sf_1v1_125 one of the two decisions has 5.4 and 5.2 mV, so the steady-state rule rejects
decisions that came in 518 to 643 ps. fs_1v1_125, ss_1v1_125 and tt_0v9_125 decide in 641 to 726 ps.
The tpd columns give the positive decision first, then the negative one, and the two VDDB levels
belong to them in the same order. The peak is over every cycle, the first comparison's peak over the
first cycle alone.

| corner | tpd, ps | as measured, ps | settle_mv | vddb_edge_v | vddb_peak_v | first comparison, V | winner_end_v |
|---|---|---|---|---|---|---|---|
| tt | 523 / 522 | 523 / 522 | 3.1 / 3.5 | 0.814 / 0.815 | 1.330 | 1.330 | 1.205 |
| ff_0v9_125 | 599 / 597 | 599 / 597 | 2.6 / 3.0 | 0.793 / 0.793 | 1.210 | 1.210 | 1.011 |
| ff_0v9_m40 | 466 / 469 | 466 / 469 | 2.2 / 2.5 | 0.815 / 0.816 | 1.268 | 1.268 | 1.161 |
| ff_1v1_125 | 487 / 491 | 487 / 491 | 3.9 / 3.5 | 0.811 / 0.811 | 1.312 | 1.312 | 1.178 |
| ff_1v1_m40 | 364 / 366 | 364 / 366 | 3.2 / 3.2 | 0.825 / 0.825 | 1.390 | 1.381 | 1.294 |
| fs_0v9_125 | 1000 / 1000 | 1000 / 1000 | 1.7 / 2.1 | 0.783 / 0.783 | 1.219 | 1.219 | 0.794 |
| fs_0v9_m40 | 1000 / 1000 | 1000 / 1000 | 1.8 / 1.9 | 0.812 / 0.812 | 1.268 | 1.268 | 0.814 |
| fs_1v1_125 | 675 / 679 | 675 / 679 | 3.1 / 3.0 | 0.812 / 0.812 | 1.329 | 1.329 | 1.137 |
| fs_1v1_m40 | 590 / 585 | 590 / 585 | 2.4 / 2.4 | 0.825 / 0.826 | 1.395 | 1.395 | 1.285 |
| sf_0v9_125 | 642 / 1000 | 642 / 643 | 3.9 / 5.4 | 0.792 / 0.793 | 1.252 | 1.252 | 0.980 |
| sf_0v9_m40 | 1000 / 1000 | 1000 / 1000 | 5.9 / 8.9 | 0.793 / 0.795 | 1.298 | 1.298 | 1.107 |
| sf_1v1_125 | 513 / 1000 | 513 / 518 | 4.7 / 5.2 | 0.810 / 0.810 | 1.368 | 1.366 | 1.238 |
| sf_1v1_m40 | 424 / 426 | 424 / 426 | 4.5 / 4.9 | 0.821 / 0.822 | 1.415 | 1.405 | 1.311 |
| ss_0v9_125 | 1000 / 1000 | 1000 / 1000 | 3.5 / 4.5 | 0.787 / 0.788 | 1.257 | 1.257 | 0.732 |
| ss_0v9_m40 | 1000 / 1000 | 1000 / 1000 | 4.1 / 4.5 | 0.802 / 0.803 | 1.317 | 1.317 | 0.763 |
| ss_1v1_125 | 641 / 646 | 641 / 646 | 4.3 / 4.7 | 0.809 / 0.809 | 1.379 | 1.379 | 1.184 |
| ss_1v1_m40 | 548 / 547 | 548 / 547 | 3.7 / 3.8 | 0.826 / 0.826 | 1.429 | 1.429 | 1.309 |
| tt_0v9_125 | 726 / 726 | 726 / 726 | 3.0 / 3.8 | 0.791 / 0.791 | 1.233 | 1.233 | 0.895 |
| tt_0v9_m40 | 594 / 594 | 594 / 594 | 2.6 / 3.0 | 0.813 / 0.813 | 1.300 | 1.300 | 1.123 |
| tt_1v1_125 | 555 / 559 | 555 / 559 | 4.0 / 4.2 | 0.810 / 0.811 | 1.341 | 1.341 | 1.196 |
| tt_1v1_m40 | 429 / 433 | 429 / 433 | 3.2 / 3.3 | 0.826 / 0.827 | 1.414 | 1.412 | 1.319 |

The wiring adds 48 fF to CK, 34 fF to VDDB and about 11 fF to each of AOP and AON, three to five
times the study's allowance on each (Parasitics, run `make parasitics JOBS=6` at commit 1534cb0,
2026-12-24). At tt the extracted slice takes 1.67 times the 310 ps of the schematic. With VDDB held at
the schematic's boost peak in both views, so that the boost's own wiring drops out, it still takes 1.52
times as long, against the compact layout's target of 1.2.

## Layout

`make layout` draws each leaf from the sizes (design/tbstal.sizes, or the file that HODAL_SIZES names)
with its own Magic Tcl script in layout/leaf/, and layout/slice.tcl tiles them into `tbstal_slice`.
layout/lib.tcl holds the drawing primitives: a MOS row of fingers, taps, vias, bands of rows and the
leaf's box. Each leaf draws its devices and wiring inside its own box and brings every port to the box's
edge. The slice stacks tail, inpair, reset and latch edge to edge from the bottom, and stops with one
line if two boxes would overlap. Each leaf is drawn knowing where the leaf below brings its nets to the
shared edge, so TAIL, AOP, AON, OUTP and OUTN pass from leaf to leaf by abutment.

`make layout` also writes the slice to GDS and prints its footprint from there, the box the sign-off
measures. Magic's own box of the cell can be smaller, because Magic grows the implants around a diffusion
only when it writes. With the reset pMOS at 24 fingers the tail's tap lies at the bottom edge, and its
p+ implant reaches 0.055 um below the painted box.

The cb leaf holds only metal3, the MIM layers and metal4, and lies over the tail and the pair. Its
plates are metal3, so the tail brings AVSS and CK out on metal2 under them, and the pair keeps its
metal3 at the ends of its rows, outside the plates. The slice lowers cb wherever a MIM would come
within 1.34 um of the metal3 of a leaf above it (capm.11), or a plate within the wide-metal spacing.
With the third cut's sizes the reset's AVDD and CK ports run over CB along the reset's bottom edge, so
cb reaches 1.74 um below the tail. Should cb, once lowered, come near any other metal3, the slice stops
with one line naming it.

CK runs on CB's own plate. The tail's metal2 gate line runs on to a via2 just right of CB, and a
metal4 jumper from the plate's top edge crosses the reset's AVDD line and lands on the reset's CK stack
at MSW's gates, from which the reset's CK line feeds the reset pMOS. The plate is grown as a whole to
take both vias, because the kit allows no metal3 edge within 1.34 um of a MIM other than its own
plate's. Where the sizes leave no room for this (the tail's CK level with no part of the plate, the
reset's CK stack beside it, or too little height under the reset's metal3), CK goes on the outermost
trunk at the right instead, and `make layout` says why in one line.

The other nets that several leaves share (AVSS, AVDD, VDDB, VDDR, VBL, VCALP and VCALN) leave the
leaves at their sides on metal2, metal3 or metal4 and run on metal4 trunks beside the stack, a metal4
spacing apart and the first a wide-metal spacing out from the leaves, since the MIM plates reach the
cb leaf's edges. AVSS is the outermost trunk at the left, because the tail's pad on it lies level with
cb's stubs of other nets. Pads of one trunk closer than the metal3 spacing are joined, and a via3
nearer than a cut pitch to another on the same trunk is left out. Every port of the slice is labelled on metal in the
top cell, and so are AOP, AON and VDDB for the benches that probe them after extraction. AVSS is the
only net that taps the substrate.

| leaf | floorplan |
|---|---|
| tail | MT centred on the axis, its drain bus TAIL along the top edge, its AVSS tap under the sources, AVSS and CK out on metal2 at its sides |
| inpair | M1 and M2 as mirror images in one deep n-well, each on its own p-well island with a tap at both ends of its row, a TAIL strap down and an AOP and an AON strap up |
| reset | MR2 and MR1 drains down on the pair's AON and AOP straps, MR3 and MR4 above them drains up under the latch's OUTP and OUTN, one AVDD tap strip between the two rows, CK on one metal3 line from its stack at MSW's gates; MSW at the right |
| latch | M3 and M4 as mirror images on one p-well island in a deep n-well, M6 and M5 in one VDDB n-well to the right, the OUTP and OUTN lines out to them with one crossing over the axis, OUTP and OUTN straight down from the gate contacts |
| cb | CDP, CDL, CDN and XV in a row on one AVSS plate, CB on its CK plate at the right, XV's and CB's top plates joined on metal4, the whole laid over the tail and the pair |

The pair and the latch nMOS each sit in a deep n-well ringed by an AVDD n-well. In the pair's, M1 and M2
each have a p-well island tapped on VCALP or VCALN at both ends of the row, the inner tap joined to the
outer one in metal2 over the row. A row of 40 fingers is 18 um long, and every nMOS diffusion in a deep
n-well must lie within 15 um of a p-well tap (LU.2.1). In the latch's, M3 and M4 share one p-well island,
tapped on VBL at both ends, so their body is isolated from the substrate and the bank can bias it apart
from AVSS. Two deep n-wells must stand 6.3 um apart (dnwell.3), and the reset leaf fills that gap. Its
AVDD n-well runs from its bottom edge to its top edge and joins both rings, so the reset pMOS need no
clearance from them. The VDDB n-wells keep 4.5 um from every deep n-well (nwell.7): MSW's stands above
the pair's ring and right of the latch's, and that of M5 and M6 right of the latch's ring.

### Toward the compact floorplan

The slice spans 57.0 by 21.7 um, 1239.1 um2 as the sign-off measures its box, against the 500 um2
stretch row (`signoff run -j 6 signoff/tbstal.toml` at commit 1534cb0, 2026-12-24). The table follows
the drawing step by step, each step run through the sign-off's drc, lvs and pex on 2026-12-24, with the
wiring on CK from the parasitics table of its drawing.

| step | area, um2 | wiring on CK, fF |
|---|---|---|
| leaves stacked, trunks 1.1 um apart and 1.0 um out (commit bac0c7f) | 1714.0 | 53.3 |
| trunks at the metal4 spacing (commit 2cefcdb) | 1629.5 | not run |
| cb laid over the tail and the pair (commit 92e95ea) | 1256.5 | 55.0 |
| CK on CB's plate, no CK trunk (commit 1534cb0) | 1239.1 | 47.9 |

Laying cb over the tail and the pair saved 6.7 um of height and left the wiring nearly as it was.
Running CK on CB's plate took 7 fF off CK, and the wiring of the other nets moved by less than
0.3 fF. The figures and targets are in the parasitics table (Parasitics, run `make parasitics JOBS=6`
at commit 1534cb0, 2026-12-24), and every target there is missed. The table also names the nets that
each net's extracted capacitors reach most. AOP's 11 fF reach TAIL for 3.9 fF and AVDD for 2.7 fF,
VDDB's 34 fF reach AVSS for 15.0 fF and CK for 10.2 fF, and CK's 48 fF reach AVSS for 15.9 fF and AVDD
for 11.4 fF.

Most of this capacitance lies inside the leaves, where no floorplan reaches it. Each leaf was drawn
alone by its script and extracted by Magic (`extract all`, then `ext2spice cthresh 0`) at commit
0839e40 on 2026-12-24. The table sums every extracted capacitor on the net in each leaf.

| net | wiring in the slice, fF | inpair | tail | reset | latch | cb | leaves alone, fF |
|---|---|---|---|---|---|---|---|
| AOP | 11.30 | 7.00 | | 3.10 | 0.95 | | 11.05 |
| AON | 11.05 | 7.00 | | 3.10 | 0.81 | | 10.91 |
| OUTP | 5.21 | | | 1.86 | 3.41 | | 5.27 |
| OUTN | 5.81 | | | 1.86 | 4.04 | | 5.90 |
| VDDB | 34.10 | | | 17.69 | 2.78 | 8.37 | 28.84 |
| CK | 47.88 | | 10.89 | 26.76 | | 5.00 | 42.65 |

On AOP, AON, OUTP and OUTN the leaves alone carry the slice's whole wiring within 0.3 fF, and on VDDB and
CK they carry 85 and 89% of it. One leaf alone already exceeds each of the six wiring targets, so no
arrangement of these leaves meets them with these sizes. In the pair the capacitance lies between the
strips of its own fingers and grows with their count. Its coupling from AOP to TAIL reads 0.96, 1.94
and 3.90 fF at 10, 20 and 40 fingers of 1 um. The same 40 um of width in 20 fingers of 2 um reads
3.23 fF, and in 10 fingers of 4 um 2.93 fF, with 4.15 fF on AOP from the pair alone. Wider fingers are
thus the sizing's lever on AOP and AON. How the latch's and the reset's shares divide between their
fingers and their lines has not been measured. Part of
what Magic counts between a gate and the strips beside it may also lie in the models' own overlap
capacitance, and that share has not been separated.

The other leaves cover 644 um2 without cb, so the 500 um2 row needs the leaves themselves redrawn. The
pair is one row of 80 fingers in a deep n-well ring, 43 um wide, and the reset leaf is 8.2 um tall only
because the two deep n-wells must stand 6.3 um apart. The trunks take about 8 um of the width, and the
reset's AVDD and CK ports over CB push cb 1.74 um below the tail. The leaves abutted without the other
trunks are not drawn, and the open-item list holds them (hodal:layout:compact).

MSW is drawn in two rows, the lower one with the odd finger, whose drain buses face each other across
one VDDB tap strip. One row of 24 to 36 fingers would put its far end more than 15 um from a single tap
(LU.3). M5 is drawn with its drain down and its gate up, so that its drain meets the OUTN line and its
gate the OUTP line without a crossing of their own. The cb leaf paints every MIM layer itself, because
Magic's MIM generator raises a side under 2 um.

A leaf that cannot be drawn for its sizes stops with one line naming the device and the rule, and leaves
no cell behind. Three tests cover the drawing. The size sweep calls a case passed when the slice is
drawn and signoff's drc and lvs pass on it, or when the drawing stops with such a line.

| test | what it covers |
|---|---|
| tests/unit/layout.test | the drawing procedures without Magic: the tiler's overlap check, the tracks, the latch's plan of M3, M4, island and deep n-well, MSW's two rows and tap strip at 24 to 48 fingers and l 0.35 and 0.50 um, the latch-up checks (pMOS to an n-well tap, and nMOS in a deep n-well to a p-well tap) either side of 15 um, a MIM side under capm.1 |
| tests/layout/cb_size.sh | the cb leaf alone: a 1.5 um CB, a side off the drawing grid and one under capm.1 (each one line and no cell), and both ends of the next sizes' range of CB, XV, CDP, CDN and CDL, each MIM checked in the cell and in Magic's extraction on its two nets |
| tests/layout/size_sweep.sh | the slice through signoff's drc and lvs at 61 sets of sizes: six MOS groups at 1, 8 and 24 fingers and w 0.42 and 2.00 um, XV and CDL at 0.42, 2.00 and 8.00 um, the reset fault's sizes, each group over the range below, and seven whole points of it. At each drawn case the footprint that `make layout` prints must agree within 0.1 um2 with the area lvs measures, a comparison first tried on made-up files just inside and just past that bound either way, at the leaves' margins, at Magic's painted box and with a missing or garbled input. The footprint itself is tried on a made-up GDS of a 2 by 3 um box in two cells and on one with a second top cell, a missing, a garbled and an empty file |

The range in these tests runs from the second cut's neighbourhood to beyond the third cut's: M1, M2 and
MT at 32 to 48 fingers, MR1 and MR2 at 12, MR3 and MR4 at 8 to 10, M3 to M6 at 2, MSW at 24 to 60
fingers of l 0.35 to 0.60 um, CB 5.0 to 6.5 um, XV 3.3 to 6.5 um, CDP and CDN 4.0 um and CDL 3.0 um.
Run `bash tests/layout/size_sweep.sh -j 7` at commit 03035f4, 2026-12-24: 75 passed, 0 failed, of
which 61 drawings, 9 area comparisons and 5 footprint cases. Of the drawings 51 run CK on CB's plate
and 10 on the trunk.

## Special cases

- In the tpd bench a threshold at the edge of the search bracket prints a note and tpd_ps as 1000. The
  boost bench has no such check, and its levels then lie about the bracket edge.
- The steady-state rule compares consecutive edges, and the judged edge follows a 10 mV decision while
  the one before follows a 1 mV decision. A slice whose VDDB differs after the two by more than the
  settle limit fails. That is the incomplete reset the rule is there to show.
- tpd_amp_ps is printed as 1000 when AOP or AON is below AVDD/2 at the clock edge, or when neither falls
  through it in the phase.
- At 0.9 V and 125 C the winner can end below 0.9 AVDD, because VDDB leaks through MSW and the latch's
  draw. The tpd bench then finds no decision, and the delay is printed as 1000 ps although the outputs
  have separated. Several attempts of the study fail fs_0v9_125 this way.
- The highest VDDB at the 1.1 V cold corners comes at the end of the comparison, not at the boost. The
  clock driver's output is kicked above AVDD by its pre-driver's falling edge through the output devices'
  gate-drain capacitance, and CB passes the kick to VDDB.
- VDDB starts every steady comparison 22 to 57 mV below the rail's level in the Lean-boost study, most at
  the hot 0.9 V corners, while settle_mv stays under 4.6 mV. The bleed's own drop (section Bench models)
  is part of it. The charge MSW returns to VDDR on the rising edge and takes back in the reset is part of
  it. The regulator cell's ripple bench has to separate it from the rail's own droop.
- The input pair is nfet_01v8_lvt, where the device stack names nfet_01v8. With the nfet_01v8 pair the
  third cut misses tpd at 5 of 21 corners on the schematic (the study's attempt p2-std), and its
  attempts p2-std-l18, p2-std-tap25 and p2-std-vbl50 still find no decision at fs_0v9_m40 and
  fs_0v9_125 whatever the pair's length, the taps' common mode or VBL.
- The study's copies of the slice carry the wiring allowance as capacitors to AVSS and say so in their
  first line. None of them is a signed-off netlist.
