* energy: study deck, energy per comparison at 500 MS/s from the supply and clock pins

* Stimulus (vdd comes from the corner)
.param vcm = 0.8            $ input common mode
.param cload = 5f           $ each output's load
.param tedge = 30p          $ clock edges
.param tper = 2n            $ 500 MHz
.param kcal = 0.185         $ planned code-16 tap as a share of AVDD
.param rsel = 20k           $ planned worst selector path resistance
.param vin = 1m             $ input of every comparison, alternating in sign
.param nwarm = 8            $ cycles before the counted ones
.param ncount = 16          $ counted comparisons
.csparam tper = {tper}
.csparam nwarm = {nwarm}
.csparam ncount = {ncount}
.csparam tmax = 10p

* DUT and its supplies
VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0
VCK CK 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
VTAP TAP 0 {kcal*vdd}
RSELP TAP VCALP {rsel}
RSELN TAP VCALN {rsel}
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}
xdut INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR tbstal_slice

* The bench's model of the bank's regulator on VDDR, as in the tpd and boost benches
.param vrail = 0.90         $ regulated level, min(AVDD, vrail)
.param rreg = 100           $ output impedance at the clock rate
.param creg = 2p            $ decoupling to AVSS
.param nothers = 6          $ more slices on the rail, on the same edges
BREG AVDD VREG I = (min(V(AVDD,AVSS), {vrail}) + V(AVSS) - V(VREG))/{rreg}
CREG VREG AVSS {creg}
VSENSE VREG VDDR 0
* The other slices' charge returns to AVDD, so that AVDD pays this slice's share alone.
FOTHERS VREG AVDD VSENSE {nothers}

* Input: +1 mV and -1 mV in turn, set 100 ps after each clock fall
VSGN SGN 0 PULSE(1 -1 {tper+100p} 10p 10p {tper-10p} {2*tper})
BINP INP 0 V = {vcm} + {vin}*v(SGN)/2
BINN INN 0 V = {vcm} - {vin}*v(SGN)/2

.control
set noaskquit
let tstop = (nwarm + ncount)*tper
tran 1p $&tstop 0 $&tmax

let ta = nwarm*tper
let tb = tstop
let vd = v(avdd)[0]

* supply pins over the counted cycles
let pavdd = -v(avdd)*i(vavdd)
let ptap = -v(tap)*i(vtap)
meas tran eavdd integ pavdd from=$&ta to=$&tb
meas tran etap integ ptap from=$&ta to=$&tb

* clock pin: the charge drawn from each rise to the fall that follows, at VDD; what returns on the
* falling edge is no credit
let ick = -i(vck)
let qck = 0
let n = nwarm
while n < nwarm + ncount
  let t0 = n*tper + tper/2
  let t1 = t0 + tper/2
  meas tran qrise integ ick from=$&t0 to=$&t1
  let qck = qck + qrise
  let n = n + 1
end
let ck_charge_fc = qck/ncount*1e15
let ck_cap_ff = ck_charge_fc/vd
let energy_avdd_fj = eavdd/ncount*1e15
let energy_ck_fj = vd*qck/ncount*1e15
let energy_tap_fj = etap/ncount*1e15
let energy_fj = energy_avdd_fj + energy_ck_fj + energy_tap_fj
print energy_avdd_fj
print energy_ck_fj
print energy_tap_fj
print ck_charge_fc
print ck_cap_ff
print energy_fj
quit
.endc
.end
