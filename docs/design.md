# TB-STAL slice

The slice is one comparator of a small flash converter that digitises CR-RC shaper pulses at 1.0 V,
500 MS/s. It is a stacked analog latch (StrongARM type, the latch sitting on the input pair and sharing
its current) whose latch pMOS run from a supply VDDB that a capacitor boosts above AVDD during each
comparison. The boost buys regeneration speed at 0.9 V and cold, where the latch nMOS are barely on,
and costs only the charge of one capacitor a cycle.

## Circuit and phases

| leaf | devices | what it does |
|---|---|---|
| inpair | M1, M2 | input pair in a deep n-well, each on its own p-well island whose body is a calibration node (VCALP, VCALN) |
| tail | MT | clocked tail in the AVSS substrate, outside the deep n-well |
| latch | M3, M4 (nMOS on AON, AOP), M5, M6 (pMOS on VDDB) | cross-coupled latch stacked on the pair's drains |
| reset | MR1 to MR4, MSW, MSGP, MSGN, MSWN | reset pMOS lift AOP, AON, OUTP, OUTN to AVDD; MSW returns VDDB to AVDD, its gate SWG from an inverter on VDDB; MSWN helps lift VDDB after BST falls |
| bstdrv | MB1P/MB1N, MB2P/MB2N | two inverters from CK: CKB, then BST |
| cb | CB, CDP, CDN | boost capacitor (top plate VDDB, bottom plate BST) and the decoupling of VCALP and VCALN |

Reset (CK low): the reset pMOS hold AOP, AON, OUTP and OUTN at AVDD, BST is low and MSW holds VDDB at
AVDD, so CB charges to AVDD. Comparison (CK high): MT turns the pair on, AOP and AON fall at rates set
by the inputs, BST rises and lifts the floating VDDB by about AVDD times CB over CB plus the VDDB
parasitics, and the latch regenerates from VDDB. INP above INN pulls AON down first, so OUTN falls and
OUTP stays high: OUTP high means INP won. VDDB floats through the comparison, so the latch's
regeneration charge comes out of CB, most of it at small inputs, and the winner must still end near
AVDD.

The sizes are in design/tbstal.sizes (a Tcl dict: model, finger width w and length l in um, finger count
m; a MIM's sides). `make views` writes the netlists of cells/ and the layout from it.

## Ports

| port | direction | what |
|---|---|---|
| INP, INN | in | differential input, common mode 0.7 to 0.9 V |
| CK | in | clock, high = comparison, from the supply level |
| VCALP, VCALN | in | body bias of M1 and M2 from the calibration ladder's taps |
| OUTP, OUTN | out | decision, both high in reset; OUTP high when INP won |
| AVDD, AVSS | supply | 0.9 to 1.1 V; AVSS also taps the substrate |

## Conditions

Every row of the specification holds at 21 corners: tt at 1.0 V and 27 C, and each of tt, ss, ff, sf, fs
at 0.9 and 1.1 V and at -40 and 125 C. ss at 0.9 V takes the low resistor and capacitor models and ff at
1.1 V the high ones. The benches run at VCM = 0.8 V, CK at 500 MHz with 30 ps edges, each output loaded
by 5 fF, VCALP and VCALN at 0.185 AVDD through 20 kOhm (the planned code-16 tap and the selector's path
until the ladder is built). In this kit's model sections fs has slow nMOS and fast pMOS, so ss and fs
are the slow corners of this comparator.

## Figures

Every judged decision is made at the steady state of the boost. VDDB does not return to its rail in one
reset at the slow corners, so its level at the next edge creeps down over several cycles, and a trial
started from the operating point judges a comparator that is faster than the one in use. Each bench is
therefore one transient at 500 MS/s, and bench elements (behavioural sources and state capacitors that
exist only in the bench) set each cycle's input from the decisions so far. No trial restarts from the
operating point.

| figure | bench | definition |
|---|---|---|
| tpd_ps | tpd | 50% of CK rising to \|OUTP - OUTN\| = 0.9 VDD, with the input 1 mV beyond the threshold, both signs |
| thr_after_high_mv, thr_after_low_mv, memory_mv | tpd | the threshold found after a high and after a low decision, and their difference |
| vddb_edge_v, settle_mv | tpd | VDDB at the start of the judged clock edge, and its change from the edge one cycle earlier |
| tpd_measured_ps | tpd | the delay before the judgement below, printed and never judged |
| tpd_amp_ps | tpd | 50% of CK rising to the first of AOP, AON through VDD/2 |
| vddb_peak_v | boost | the highest VDDB over both phases of 8 cycles each at 1, 20 and 200 mV about the threshold, alternating in sign |
| peak_cmp_v, peak_rst_v | boost | the highest VDDB in the comparison phases and in the reset phases |
| winner_end_v | boost | the least winner level at the end of a comparison phase at 1 mV |
| vddb_edge_v | boost | the least VDDB at the start of a rising edge |

The tpd bench runs in patterns of four cycles: a forced high decision (+10 mV), cycle A, a forced low
decision (-10 mV), cycle B. So every cycle A follows a high decision and every cycle B a low one, and
the reset of the previous cycle is part of what is judged. After two warm-up patterns, A and B each
bisect their own threshold, one step a pattern, 8 steps from +-12.8 mV. Two judged patterns follow, with
the midpoint of the two thresholds minus 1 mV in A and plus 1 mV in B, and the last of them is measured,
48 cycles into the transient. A judged decision is printed as 1000 ps (the phase length, which fails the
600 ps row) when it has the wrong sign, does not reach 0.9 VDD inside the phase, starts from outputs that
still hold a decision, or when settle_mv is over 5 mV: VDDB is then still moving and the decision is not
at steady state.

The boost bench runs 4 warm-up cycles at +-10 mV, bisects the threshold one step a cycle for 8 cycles,
then runs 8 cycles each at 1, 20 and 200 mV about that threshold, alternating in sign. The 1 mV cycles
draw the most regeneration charge from CB, the larger inputs the least, so VDDB can peak higher there.

Both decks step at most 10 ps (`tmax`), a step measured against 1 ps by tests/budget/tpd_step.sh.

## Special cases

- A threshold bracket of +-12.8 mV is searched. A slice whose threshold lies outside it prints a note,
  and its judged inputs use the edge value.
- The steady-state rule compares consecutive edges, so a slice whose VDDB at the edge differs after a
  10 mV and after a 1 mV decision by more than 5 mV fails. That is the incomplete reset the rule is
  there to show.
- The study's probes hold VDDB, or the latch nMOS bodies, with ideal sources. They are never part of a
  signed-off netlist, and every such netlist says so in its first line.
