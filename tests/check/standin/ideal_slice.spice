* Behavioural stand-in of the slice for the bench tests, never a signed-off block
* The outputs reset high while CK is low, and a set delay after CK rises the loser falls. Parameters:
*   td              delay from CK's crossing of ckstart x AVDD to the outputs' difference at 0.9 AVDD
*   ckstart         the CK level, as a share of AVDD, at which the delay starts
*   ckwin           the start spread over this share of AVDD on CK about ckstart
*   tcyc            the bench's clock period
*   tr              the outputs' edges
*   off, mem        threshold; after a high decision it is off - mem/2, after a low one off + mem/2
*   swap            1 reverses the outputs (a wrong-sign decision)
*   wend, wendn     the winner's level as a share of AVDD when OUTP and when OUTN wins
*   pk1, pk200      VDDB in the comparison phase before the decision, at small and at large (> 100 mV) inputs
*   prst            VDDB for td after CK falls (0: no such peak)
*   pkfirst         VDDB in the comparison phases between the times tfirst0 and tfirst1, before the
*   tfirst0,        decision (0: pk1 or pk200 there too)
*   tfirst1
*   vres, vres200   VDDB in the rest of the reset phase and at the clock edge, at small and at large
*                   inputs (vres200 0: vres)
*   drift           VDDB at the edge falls by this much a cycle of tcyc, for the whole transient
*   sag, tdsag      a slow supply state SAG that rises from 0 to 1 with tausag while CK is low (recovering
*   tausag          over cycles): VDDB at the edge falls by sag x SAG and the delay grows by tdsag x SAG
*   rail            1 puts VDDB at the edge on the rail VDDR in place of vres
*   irail           a steady current drawn from VDDR to AVSS
*   ipush           a current pushed into VDDR while CK is high
*   ivbl            a current drawn from VBL from CK's rise until the decision is out
*   cck             CK's load capacitance to AVSS
*   ckmax, ckmin    CK held below ckmax and above ckmin, as shares of AVDD, by a 1 S clamp (2 and -1: none)
*   cktill          the clamp's end
.subckt tbstal_slice INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR VBL td=400p ckstart=0.5 off=0 mem=0
+ swap=0 wend=0.95 wendn=0.95 pk1=1.40 pk200=1.45 prst=0 vres=0.97 vres200=0 drift=0 tcyc=2n sag=0
+ tdsag=0 tausag=3n tr=240p ckwin=0.2 rail=0 irail=0 ipush=0 ivbl=0 cck=0 ckmax=2 ckmin=-1
+ cktill=1 pkfirst=0 tfirst0=0 tfirst1=2n

* Time since CK rose through ckstart x AVDD (RMP) and since it fell through AVDD/2 (RMPF), in ns.
* RMP's current rises in a straight line with CK over ckwin x AVDD, so that on a straight edge RMP starts
* where CK crosses ckstart x AVDD whichever time steps the bench takes. A current that stepped at the
* crossing would start it up to half a 10 ps step late.
CRMP RMP 0 1p
BRMP 0 RMP I = (v(CK) > ({ckstart} - {ckwin}/2)*v(AVDD)) ? 1m*min(1, (v(CK) - {ckstart}*v(AVDD))/({ckwin}*v(AVDD)) + 0.5) : -0.2*v(RMP)
CRMPF RMPF 0 1p
BRMPF 0 RMPF I = (time < 10p) ? -0.2*v(RMPF) : ((v(CK) < v(AVDD)/2) ? 1m : -0.2*v(RMPF))

* Decision edges. YP and YN rise tr long in a straight line so that the outputs' difference reaches
* 0.9 AVDD td (and tdsag x SAG) after the start, and fall once CK falls below the start's window.
* The outputs still follow CK: they reset whenever CK is low. tr is 240 ps so that the difference's
* end lies 13 ps past its 0.9 AVDD crossing, more than one time step: the bench interpolates the
* crossing between two points on the straight line.
BYP YP 0 V = min(1, max(0, (v(RMP) - ({td} + {tdsag}*v(SAG))*1e9)/({tr}*1e9) + 0.9/{wend}))
BYN YN 0 V = min(1, max(0, (v(RMP) - ({td} + {tdsag}*v(SAG))*1e9)/({tr}*1e9) + 0.9/{wendn}))
BGATE GATE 0 V = (v(CK) > v(AVDD)/2) ? 1 : 0
BWIN WIN 0 V = (v(GATE) > 0.5 && v(YP) > 0.5) ? 1 : 0

* last decision: master M follows the outputs while they hold a decision, slave S copies M while CK is low
CM M 0 1p
CS S 0 1p
BM 0 M I = (time < 10p) ? -0.2*v(M) : ((v(WIN) > 0.5 && abs(v(OUTP) - v(OUTN)) > v(AVDD)/2) ? 0.2*(((v(OUTP) > v(OUTN)) ? 1 : 0) - v(M)) : 0)
BS 0 S I = (time < 10p) ? -0.2*v(S) : ((v(CK) < v(AVDD)/2) ? 0.2*(v(M) - v(S)) : 0)

* decision against the threshold
BDEC DEC 0 V = tanh(1e5*(v(INP) - v(INN) - {off} - {mem}*(0.5 - v(S))))

* in the comparison phase the loser falls to 0 and the winner to wend (OUTP) or wendn (OUTN), times AVDD
BHI HI 0 V = (({swap} > 0.5) ? (v(DEC) < 0) : (v(DEC) > 0)) ? 1 : 0
BLO LO 0 V = (({swap} > 0.5) ? (v(DEC) > 0) : (v(DEC) < 0)) ? 1 : 0
BP OUTP 0 V = v(AVDD)*((v(GATE) > 0.5) ? ((v(HI) > 0.5) ? 1 - (1 - {wend})*v(YP) : ((v(LO) > 0.5) ? 1 - v(YN) : 1)) : 1)
BN OUTN 0 V = v(AVDD)*((v(GATE) > 0.5) ? ((v(LO) > 0.5) ? 1 - (1 - {wendn})*v(YN) : ((v(HI) > 0.5) ? 1 - v(YP) : 1)) : 1)
BAOP AOP 0 V = v(AVDD)*(1 - 0.8*v(GATE)*v(YP))
BAON AON 0 V = v(AVDD)*(1 - 0.9*v(GATE)*v(YP))

* slow supply state
CSAG SAG 0 1p
BSAG 0 SAG I = (time < 10p) ? -0.2*v(SAG) : ((v(CK) < v(AVDD)/2) ? 1p/{tausag}*(1 - v(SAG)) : 0)

* loads on the clock, the rail and the latch body bias
CCK CK AVSS {cck}
BCKCLAMP CK AVSS I = (time > {cktill}) ? 0 : max(0, v(CK,AVSS) - {ckmax}*v(AVDD,AVSS)) - max(0, {ckmin}*v(AVDD,AVSS) - v(CK,AVSS))
BRAIL VDDR AVSS I = {irail}
BPUSH AVSS VDDR I = (v(CK) > v(AVDD)/2) ? {ipush} : 0
BVBL VBL AVSS I = (v(GATE) > 0.5 && v(WIN) < 0.5) ? {ivbl} : 0

* the pkfirst window
BFIRST FIRST 0 V = (time > {tfirst0} && time < {tfirst1}) ? 1 : 0

* VDDB: in the comparison phase a peak that depends on the input's size, then 1.2 V once the decision is
* out; in the reset phase prst for td after CK falls, then the edge level
BEDGE EDGE 0 V = (({rail} > 0.5) ? v(VDDR) : ((((abs(v(INP) - v(INN)) > 0.1) && {vres200} > 0) ? {vres200} : {vres}))) - {sag}*v(SAG) - {drift}*time/{tcyc}
BV VDDB 0 V = (v(CK) > v(AVDD)/2) ? ((v(WIN) > 0.5) ? 1.2 : (({pkfirst} > 0 && v(FIRST) > 0.5) ? {pkfirst} : ((abs(v(INP) - v(INN)) > 0.1) ? {pk200} : {pk1}))) : ((v(RMPF) < {td}*1e9 && {prst} > 0) ? {prst} : v(EDGE))
.ends tbstal_slice
