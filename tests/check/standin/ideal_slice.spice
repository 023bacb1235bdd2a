* Behavioural stand-in of the slice for the bench tests, never a signed-off block
* The outputs reset high while CK is low, and a fixed delay after CK rises the loser falls. Parameters:
*   td              delay from CK's 50% point to the outputs' difference at 0.9 AVDD
*   tcyc, tedge     the bench's clock period and edges
*   tr              the outputs' edges
*   off, mem        threshold; after a high decision it is off - mem/2, after a low one off + mem/2
*   swap            1 reverses the outputs (a wrong-sign decision)
*   wend, wendn     the winner's level as a share of AVDD when OUTP and when OUTN wins
*   pk1, pk200      VDDB in the comparison phase before the decision, at small and at large (> 100 mV) inputs
*   prst            VDDB just after CK falls, for td (0: no such peak)
*   vres, vres200   VDDB in the rest of the reset phase and at the clock edge, at small and at large
*                   inputs (vres200 0: vres)
*   drift           VDDB at the edge falls by this much a cycle of tcyc, for the whole transient
*   sag, tdsag      a slow supply state SAG that rises from 0 to 1 with tausag while CK is low (recovering
*   tausag          over cycles): VDDB at the edge falls by sag x SAG and the delay grows by tdsag x SAG
*   rail            1 puts VDDB at the edge on the rail VDDR in place of vres
*   irail           a steady current drawn from VDDR to AVSS
.subckt tbstal_slice INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR td=400p off=0 mem=0 swap=0 wend=0.95
+ wendn=0.95 pk1=1.40 pk200=1.45 prst=0 vres=0.97 vres200=0 drift=0 tcyc=2n sag=0 tdsag=0 tausag=3n
+ tedge=30p tr=60p rail=0 irail=0

* decision edges and the comparison window. The edges YP and YN are sources of the bench's clock period,
* rising tr long so that the outputs' difference reaches 0.9 AVDD td after CK's 50% point, in a straight
* line between breakpoints (a step would read up to a time step late); each falls td after CK falls.
* The outputs still follow CK: they reset whenever CK is low.
.param tstart = {tcyc/2 + tedge/2 + td}
VYP YP 0 PULSE(0 1 {tstart - tr*0.9/wend} {tr} {tr} {tcyc/2 + tr*0.9/wend - tedge/2 - tr} {tcyc})
VYN YN 0 PULSE(0 1 {tstart - tr*0.9/wendn} {tr} {tr} {tcyc/2 + tr*0.9/wendn - tedge/2 - tr} {tcyc})
CRMP RMP 0 1p
BRMP 0 RMP I = (v(CK) > v(AVDD)/2) ? 1m : -0.2*v(RMP)
BGATE GATE 0 V = (v(CK) > v(AVDD)/2 && ({tdsag} <= 0 || v(RMP) > ({td} + {tdsag}*v(SAG))*1e9)) ? 1 : 0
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

* the rail's load
BRAIL VDDR AVSS I = {irail}

* VDDB: in the comparison phase a peak that depends on the input's size, then 1.2 V once the decision is
* out; in the reset phase prst while the delayed clock is still high, then the edge level
BEDGE EDGE 0 V = (({rail} > 0.5) ? v(VDDR) : ((((abs(v(INP) - v(INN)) > 0.1) && {vres200} > 0) ? {vres200} : {vres}))) - {sag}*v(SAG) - {drift}*time/{tcyc}
BV VDDB 0 V = (v(CK) > v(AVDD)/2) ? ((v(WIN) > 0.5) ? 1.2 : ((abs(v(INP) - v(INN)) > 0.1) ? {pk200} : {pk1})) : ((v(YP) > 0.5 && {prst} > 0) ? {prst} : v(EDGE))
.ends tbstal_slice
