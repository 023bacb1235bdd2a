# TB-STAL slice

The slice is one comparator of a small flash converter that digitises CR-RC shaper pulses at 1.0 V and
500 MS/s. It is a stacked analog latch (StrongARM type, the latch sitting on the input pair and sharing
its current) whose latch pMOS run from a supply VDDB that a capacitor boosts during each comparison. The
boost buys regeneration speed at 0.9 V and cold, where the latch nMOS are barely on, and costs the
charge of one capacitor a cycle. The slice's sizes are the steady-state boost study's closest candidate,
rail70 (the study's sections Limiter candidates and Verdict).

## Circuit

Every MOS device is nfet_01v8_lvt or pfet_01v8_lvt, and the three capacitors are cap_mim_m3_1. The sizes
are in design/tbstal.sizes, a Tcl dict of model, finger width w and length l in um and finger count m
for each device, and the two sides of each MIM. `make views` writes the netlists of cells/ and the
layout from it. Besides the ports, the slice has the internal nets AOP and AON (the pair's drains),
TAIL, VDDB (the latch's boosted supply), BST (the boost capacitor's bottom plate), CKB (CK inverted),
SWG (MSW's gate), and CKF and CKS (two more copies of CK inverted).

| leaf | device | drain, gate, source, body | role |
|---|---|---|---|
| inpair | M1, M2 | AON INP TAIL VCALP, AOP INN TAIL VCALN | input pair in one deep n-well, each device on its own p-well island whose body is a calibration node; AVDD ties the n-well ring |
| tail | MT | TAIL CK AVSS AVSS | clocked tail, drawn in the AVSS substrate outside the deep n-well so that its body is AVSS and not a calibration node |
| latch | M3, M4 | OUTN OUTP AON AVSS, OUTP OUTN AOP AVSS | latch nMOS on the pair's drains |
| latch | M5, M6 | OUTN OUTP VDDB VDDB, OUTP OUTN VDDB VDDB | latch pMOS on the boosted supply |
| reset | MR1 to MR4 | AOP, AON, OUTP, OUTN to AVDD, gate CK | reset pMOS, which lift the four nodes to AVDD while CK is low |
| reset | MSW | VDDB SWG VDDR VDDB | returns VDDB to the rail VDDR in reset. Its body is VDDB, so it is fully off while VDDB is above VDDR |
| reset | MSGP, MSGN | SWG CKB VDDB VDDB, SWG CKB AVSS AVSS | the SWG inverter on VDDB, which holds MSW off through the comparison |
| reset | MSWN | VDDB CKB VDDR AVSS | lifts VDDB quickly after BST falls, up to CKB less a threshold. MSW takes it the rest of the way |
| reset | MSFP, MSFN | CKS from CK, on AVDD | small inverter from CK for MSGD alone |
| reset | MSGD | SWG CKS AVSS AVSS | pulls SWG down as soon as CK falls, so MSW turns on from CK itself |
| reset | MSGU | AVDD CK SWG AVSS | lifts SWG towards CK less a threshold as CK rises, so MSW turns off before BST rises |
| bstdrv | MB1P, MB1N | CKB from CK, on AVDD | first driver inverter, which drives the heavy CKB net |
| bstdrv | MB2P, MB2N | BST CKB VDDR VDDR, BST CKB AVSS AVSS | BST inverter, so BST swings from AVSS to VDDR |
| bstdrv | MBFP, MBFN | CKF from CK, on AVDD | small inverter from CK for MBD alone |
| bstdrv | MBD | BST CKF AVSS AVSS | pulls BST down as soon as CK falls |
| cb | CB | top plate VDDB, bottom plate BST | boost capacitor, 7.0 um side. The larger bottom-plate parasitic sits on the driven node |
| cb | CDP, CDN | VCALP AVSS, VCALN AVSS | decoupling of the calibration nodes |

### Two phases

Reset (CK low). The reset pMOS hold AOP, AON, OUTP and OUTN at AVDD and MT is off. MBD and MB2N hold BST
at AVSS. MSGD and MSGN hold SWG low, so MSW, helped by MSWN, holds VDDB at VDDR and CB charges to VDDR.

Comparison (CK high). MSGU lifts SWG at once and MSGP then takes it to VDDB, so MSW is off. MT turns the
pair on, and AOP and AON fall at rates set by the inputs. CKB falls, MB2P lifts BST to VDDR, and BST
lifts the floating VDDB by about k VDDR, where k = CB / (CB + C_VDDB) and C_VDDB is the rest of VDDB's
capacitance (the n-wells and junctions of M5, M6, MSW, MSGP and MSWN and the wiring). The latch then
regenerates from VDDB. INP above INN pulls AON down first, so OUTN falls and OUTP stays high, and OUTP
high means INP won. VDDB floats through the comparison, so the latch's regeneration charge comes out of
CB, most of it at small inputs, and the winner must still end near AVDD.

### Why the boost

At 0.9 V and cold the thresholds of the latch nMOS take most of the supply, so M3 and M4 barely conduct
and the regeneration rests on M5 and M6, whose overdrive grows with VDDB. The study's need map holds
VDDB with an ideal source. At ss_0v9_m40 the slice before rail70, with its lvt pair, gives 855 ps with
VDDB at 1.20 V and 467 ps at 1.50 V on the schematic (Steady-state boost study, section Need map, run
`tclsh lib/hodal/study_boost.tcl` at commit 03d0d84, 2026-12-23). Every figure of this page that cites
the study comes from that run, on the schematic.

### Reset order

When CK falls, the reset pMOS lift AOP, AON, OUTP and OUTN by up to AVDD, and those nodes couple into
VDDB and BST. With a plain two-inverter driver, BST and SWG follow CKB, a heavy net that rises late at
the slow corners. Until it has risen, BST is held by neither driver device and MSW is still off, so the
lifted nodes push the floating VDDB up in reset. BST must therefore fall and MSW must turn on from CK
itself, before the reset pMOS lift the outputs, or VDDB floats up in reset. In the study's variant
"today" (the plain driver) the reset phase gave the highest VDDB, 1.736 V at ss_1v1_m40, and at 0.9 V
cold VDDB did not return to its rail before the next edge (0.655 V at the edge at ss_0v9_m40, where the
tpd bench printed 1000 ps).

The reset order rsto8 fixes this. MBFP and MBFN drive only the BST pull-down MBD, and MSFP and MSFN
drive only the SWG pull-down MSGD, so BST falls and MSW turns on from CK as the reset pMOS turn on. MSGU
lifts SWG from AVDD as CK rises, before BST does, so that less of the boost leaks back through MSW while
MSGP, on VDDB, is still slow. With rsto8 and AVDD as the rail, VDDB came within 7.6 mV of its rail at
every rising edge and the reset-phase peak stayed under the comparison-phase peak at every 1.1 V corner
(study, section Reset order and driver). The order costs energy: 455 fJ a comparison at tt against
269 fJ for "today" (study, section Verdict).

### Regulated rail

A plain boost precharges VDDB to AVDD and peaks near AVDD (1 + k), less the latch's draw, so the 1.1 V
corners get about 0.3 V more than the 0.9 V ones. In the study's plain boost with CB 6.0 um (plain60)
the comparison-phase peak is 1.373 V at tt_0v9_m40 and 1.667 V at tt_1v1_m40. A CB large enough for the
slow 0.9 V corners then takes the 1.1 V corners over the boost_peak row. So MSW, MSWN and the BST
inverter's pMOS MB2P sit on a regulated rail VDDR, which holds the lower of AVDD and 0.90 V. VDDB is
precharged to VDDR and BST swings to VDDR, so VDDB peaks near VDDR (1 + k) whatever AVDD is. With rail70
the comparison-phase peak is 1.388 V at tt_0v9_m40 and 1.473 V at tt_1v1_m40. The first driver inverter
and the two small CK inverters stay on AVDD, so that CKB, CKF and CKS swing fully and switch fast. The
regulator is a bank cell, not built yet, that serves seven slices, and VDDR is a port of the slice.

## Ports

In this order:

| port | direction | what |
|---|---|---|
| INP | in | positive input, common mode 0.7 to 0.9 V |
| INN | in | negative input |
| CK | in | clock from AVSS to AVDD, high for the comparison |
| VCALP | in | body of M1, from a tap of the calibration ladder |
| VCALN | in | body of M2, from the mirrored tap |
| OUTP | out | decision, high in reset, stays high when INP won |
| OUTN | out | decision, high in reset, stays high when INN won |
| AVDD | supply | 0.9 to 1.1 V |
| AVSS | supply | ground, which also taps the substrate |
| VDDR | supply in | regulated rail from the bank's regulator, the precharge level of VDDB and the high level of BST |

## Conditions

The corners are tt at 1.0 V and 27 C, and each of tt, ss, ff, sf and fs at 0.9 and 1.1 V and at -40 and
125 C, 21 in all, named like ss_0v9_m40. ss at 0.9 V takes the low resistor and capacitor models (least
CB) and ff at 1.1 V the high ones (most CB). In this kit's model sections fs has slow nMOS and fast
pMOS, so ss and fs are the slow corners of this comparator.

The benches run at VCM = 0.8 V, with CK at 500 MHz and 30 ps edges, swinging from AVSS to AVDD, and each
output loaded by 5 fF. VCALP and VCALN are fed from 0.185 AVDD through 20 kOhm each, the planned code-16
tap and the selector's worst path, until the calibration ladder and the selector are built.

VDDR is fed from a bench model of the regulator, never part of the slice. A behavioural current from
AVDD holds the rail node at the rail's level through 100 Ohm, the pass device's 1/gm at the clock rate,
where the regulator's loop has little gain left. The node has 2 pF of decoupling to AVSS. A current
controlled source draws six times this slice's rail current from the same node on the same edges, for
the six other slices of the bank, and returns it to AVDD, so that AVDD pays this slice's share alone.

Both decks step at most 10 ps and run one ngspice thread. The budget page measured that step against
1 ps on the sizes before rail70 (Budget, section Time step, run at commit ca034c4, 2026-12-23). It has
not been measured on this circuit.

## Figures

Every judged decision is made at the steady state of the boost. VDDB need not return to its rail in one
reset, so its level at the next edge can creep over several cycles, and a trial started from the
operating point would judge a comparator faster than the one in use. Each bench is therefore one
continuous transient, in which bench elements (behavioural sources and state capacitors that exist only
in the bench) set each cycle's input from the decisions so far. No trial restarts from the operating
point.

| figure | bench | definition |
|---|---|---|
| tpd_ps | tpd | 50% of CK rising to \|OUTP - OUTN\| = 0.9 AVDD, with the input 1 mV beyond the threshold, both signs |
| tpd_measured_ps | tpd | the same delay before the judgement below, printed and never judged |
| tpd_amp_ps | tpd | 50% of CK rising to the first of AOP, AON falling through AVDD/2 |
| thr_after_high_mv, thr_after_low_mv, memory_mv | tpd | the threshold found after a high and after a low decision, and the second less the first |
| vddb_edge_v, settle_mv | tpd | VDDB at the judged rising edge, and the magnitude of its change from the edge one cycle earlier |
| thr_mv | boost | the threshold found by the boost bench's own search |
| vddb_peak_v | boost | the highest VDDB over both phases of the 24 cycles at 1, 20 and 200 mV about the threshold |
| vddb_peak_1mv_v, vddb_peak_20mv_v, vddb_peak_200mv_v | boost | the same over the 8 cycles at each overdrive |
| peak_cmp_v, peak_rst_v | boost | the highest VDDB in the comparison phases and in the reset phases |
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

The boost bench runs 4 warm-up cycles at +-10 mV, bisects the threshold one step a cycle for 8 cycles,
then runs 8 cycles each at 1, 20 and 200 mV about that threshold, alternating in sign. The 1 mV cycles
draw the most regeneration charge from CB and the larger inputs the least, so VDDB can peak higher
there. Each cycle's input is set 100 ps after CK falls.

## Where the slice stands

On the schematic, with the regulator model above, the slice misses tpd only at fs_0v9_125 (637 ps) and
boost_peak at sf_1v1_m40 (1.503 V) and ff_1v1_m40 (1.500 V). These are the study's rail70 figures,
which the benches reproduce within 0.15% on the netlists that these sizes write. No candidate of the
study meets both rows at all 21 corners on the schematic (study, section Verdict).

After R and C extraction of the tiled layout the balance moves. The sign-off run (`signoff run -j 6
signoff/tbstal.toml` at commit 40d4bd4, 2026-12-23) meets boost_peak at every corner, the highest VDDB
being 1.413 V at ff_1v1_m40, and misses tpd at 15 of 21 corners: no decision at ss_0v9_m40, fs_0v9_125
and sf_0v9_m40, 600.1 ps at tt and 951 to 960 ps at ss_0v9_125. VDDB starts each comparison at 0.74 to
0.86 V. The layout's wiring adds about 25 fF to VDDB and 20 fF to BST, which takes boost, and 3 to 5 fF
to each of AOP, AON, OUTP and OUTN, which slows the latch itself. The parasitics table
(docs/parasitics.md) gives each inner net's capacitance and the extracted over schematic delay, and the
open-item list holds every row that is unmet or not yet judged, with the attempts made.

## Layout

`make layout` draws each leaf from the sizes (design/tbstal.sizes, or the file that HODAL_SIZES names)
with its own Magic Tcl script in layout/leaf/, and layout/slice.tcl tiles them into `tbstal_slice`.
layout/lib.tcl holds the drawing primitives: a MOS row of fingers, taps, vias, bands of rows and the
leaf's box. Each leaf draws its devices and wiring inside its own box and brings every port to the box's
edge. The slice stacks the boxes edge to edge, from the bottom tail, inpair, reset, latch and cb, and
stops with one line if two would overlap. Each leaf is drawn knowing where the leaf below brings its
nets to the shared edge, so TAIL, AOP, AON, OUTP and OUTN pass from leaf to leaf by abutment. The nets
that several leaves share (AVSS, AVDD, CK, VDDB, VDDR, VBL, VCALP and VCALN) leave the leaves at their
sides on metal3 or metal4 and run on metal4 trunks beside the stack. Every port of the slice is labelled
on metal in the top cell, and so are AOP, AON and VDDB for the benches that probe them after extraction.
AVSS is the only net that taps the substrate.

| leaf | floorplan |
|---|---|
| tail | MT centred on the axis, its drain bus TAIL along the top edge, its AVSS tap under the sources |
| inpair | M1 and M2 as mirror images in one deep n-well, each on its own p-well island with a tap at both ends of its row, a TAIL strap down and an AOP and an AON strap up |
| reset | MR2 and MR1 drains down on the pair's AON and AOP straps, MR3 and MR4 above them drains up under the latch's OUTP and OUTN, one AVDD tap strip between the two rows, CK on one metal3 line; MSW at the right |
| latch | M3 and M4 as mirror images on one p-well island in a deep n-well, M6 and M5 in one VDDB n-well to the right, the OUTP and OUTN lines out to them with one crossing over the axis, OUTP and OUTN straight down from the gate contacts |
| cb | CDP, CDL, CDN and XV in a row on one AVSS plate, CB on its CK plate at the right, XV's and CB's top plates joined on metal4 |

The pair and the latch nMOS each sit in a deep n-well ringed by an AVDD n-well. In the pair's, M1 and M2
each have a p-well island tapped on VCALP or VCALN at both ends of the row, the inner tap joined to the
outer one in metal2 over the row. A row of 40 fingers is 18 um long, and every nMOS diffusion in a deep
n-well must lie within 15 um of a p-well tap (LU.2.1). In the latch's, M3 and M4 share one p-well island,
tapped on VBL at both ends, so their body is isolated from the substrate and the bank can bias it apart
from AVSS. Two deep n-wells must stand 6.3 um apart (dnwell.3), and the reset leaf fills that gap. Its
AVDD n-well runs from its bottom edge to its top edge and joins both rings, so the reset pMOS need no
clearance from them. The VDDB n-wells keep 4.5 um from every deep n-well (nwell.7): MSW's stands above
the pair's ring and right of the latch's, and that of M5 and M6 right of the latch's ring.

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
| tests/layout/size_sweep.sh | the slice through signoff's drc and lvs at 61 sets of sizes: six MOS groups at 1, 8 and 24 fingers and w 0.42 and 2.00 um, XV and CDL at 0.42, 2.00 and 8.00 um, the reset fault's sizes, each group over the range below, and seven whole points of it |

The range in these tests runs from the second cut's neighbourhood to beyond the third cut's: M1, M2 and
MT at 32 to 48 fingers, MR1 and MR2 at 12, MR3 and MR4 at 8 to 10, M3 to M6 at 2, MSW at 24 to 60
fingers of l 0.35 to 0.60 um, CB 5.0 to 6.5 um, XV 3.3 to 6.5 um, CDP and CDN 4.0 um and CDL 3.0 um.
Run `bash tests/layout/size_sweep.sh -j 2` at the commit that added the third cut's points, 2026-12-24:
61 passed, 0 failed.

## Special cases

- In the tpd bench a threshold at the edge of the search bracket prints a note and tpd_ps as 1000. The
  boost bench has no such check, and its levels then lie about the bracket edge.
- The steady-state rule compares consecutive edges, and the judged edge follows a 10 mV decision while
  the one before follows a 1 mV decision. A slice whose VDDB differs after the two by more than the
  settle limit fails. That is the incomplete reset the rule is there to show.
- tpd_amp_ps is printed as 1000 when AOP or AON is below AVDD/2 at the clock edge, or when neither falls
  through it in the phase.
- At AVDD 0.9 V the rail equals AVDD, so the regulator has no headroom there. The bench model holds it
  through its 100 Ohm all the same, and the regulator cell must show what it does in dropout.
- With the regulator model VDDB starts every comparison more than 10 mV under the rail's level, at every
  corner, while settle_mv stays small. The study did not separate the rail node's own droop under seven
  slices' draw from an incomplete reset of VDDB onto the rail. The regulator cell's ripple bench has to.
- At the 1.1 V corners the reset pMOS lift OUTP and OUTN to AVDD while MSW holds VDDB at VDDR, so the
  drains of M5 and M6 sit about 0.2 V above their n-well in reset. The netlists carry those junctions.
- The input pair is nfet_01v8_lvt, where the device stack names nfet_01v8. The study's need map gives
  the nfet_01v8 pair of the same size more delay at every ss and fs corner.
- The topology also knows two clamps that the sizes leave out: MCL from VDDB to AVDD, which the
  floorplan has no place for, and the study's MCLR with its gate on a reference VRB, which is no pin of
  the slice.
- The study's probes hold VDDB, or the latch nMOS bodies, with ideal sources, and every probe netlist
  says so in its first line. Its clamp variants feed VRB from an ideal source. None of them is part of a
  signed-off netlist.
