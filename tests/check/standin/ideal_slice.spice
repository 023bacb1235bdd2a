* Stand-in of the slice for testing the benches' measurements (never a signed-off block): a behavioural
* comparator whose outputs reset high while CK is low and, a fixed delay after CK rises, the loser falls.
* Parameters: td (delay), off (threshold), swap (1 reverses the outputs: a wrong-sign decision),
* pk1/pk200 (the VDDB peak it shows at small and at large inputs), wend and wendn (the winner's level as
* a share of AVDD when OUTP and when OUTN wins), vres (VDDB at reset).
.subckt tbstal_slice INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS td=400p off=0 swap=0 pk1=1.40 pk200=1.45 wend=0.95 wendn=0.95 vres=0.97
TD1 CK 0 CKD 0 Z0=50 TD={td}
RT CKD 0 50
BDEC DEC 0 V = tanh(1e5*(v(INP)-v(INN)-{off}))
BWIN WIN 0 V = (v(CKD) > v(AVDD)/2) ? 1 : 0
* in the comparison phase the loser falls to 0 and the winner sits at wend (OUTP) or wendn (OUTN), times AVDD
BP OUTP 0 V = v(AVDD)*((v(WIN) > 0.5) ? (((({swap} > 0.5) ? (v(DEC) > 0) : (v(DEC) < 0))) ? 0 : {wend}) : 1)
BN OUTN 0 V = v(AVDD)*((v(WIN) > 0.5) ? (((({swap} > 0.5) ? (v(DEC) < 0) : (v(DEC) > 0))) ? 0 : {wendn}) : 1)
BAOP AOP 0 V = v(AVDD)*(1 - 0.8*v(WIN))
BAON AON 0 V = v(AVDD)*(1 - 0.9*v(WIN))
* VDDB: at reset vres; in the comparison phase a peak that depends on the input's size, then 1.2 V once
* the delayed decision is out
BV VDDB 0 V = (v(CK) > v(AVDD)/2) ? ((abs(v(INP)-v(INN)) > 0.1) ? {pk200} : {pk1}) * (1 - v(WIN)) + 1.2*v(WIN) : {vres}
.ends tbstal_slice
