* energy: study deck, energy per comparison at 500 MS/s, split by where it is drawn

* Stimulus (vdd comes from the corner)
.param vcm = 0.8            $ input common mode
.param cload = 5f           $ each output's load
.param tedge = 30p          $ edges of the reference clock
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
* One thread a run: ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says.
.options num_threads=1

* DUT and its supplies. The slice's own AVDD pin is sensed apart from the bench models on AVDD.
VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0
VPINA AVDD AVDDS 0
VCK CKREF 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
VTAP TAP 0 {kcal*vdd}
RSELP TAP VCALP {rsel}
RSELN TAP VCALN {rsel}
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}
xdut INP INN CK VCALP VCALN OUTP OUTN AVDDS AVSS VDDR VBL tbstal_slice

* The bank's clock driver, latch body bias and regulator (bench models of benches/models.sp)
VDRV DVDD 0 {vdd}
xdrive CKREF CK DVDD AVSS ckdriver
xbias VBL AVDD AVSS vblsource
xrail VDDR AVDD AVSS regulator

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
let nslices = 7

* the slice's own AVDD pin, and the calibration tap
let pavdd = v(avdd)*i(vpina)
let ptap = -v(tap)*i(vtap)
meas tran eavdd integ pavdd from=$&ta to=$&tb
meas tran etap integ ptap from=$&ta to=$&tb

* the rail's share: a series regulator takes from AVDD the current it gives the slice's VDDR pin
let prail = v(avdd)*i(v.xrail.vpin)
meas tran erail integ prail from=$&ta to=$&tb

* the body bias's share: its source takes from AVDD the current of the slice's VBL pin
let pvbl = v(avdd)*i(v.xbias.vpin)
meas tran evbl integ pvbl from=$&ta to=$&tb

* the clock driver's share of its own supply (both stages, for every slice on its node), and the
* reference's charge into the pre-driver's gates while it rises
let pdrv = -v(dvdd)*i(vdrv)
meas tran edrv integ pdrv from=$&ta to=$&tb
let iref = -i(vck)
let ick = i(v.xdrive.vpin)
let qref = 0
let qck = 0
let n = nwarm
while n < nwarm + ncount
  let t0 = n*tper + tper/2
  let t1 = t0 + tper/2
  meas tran qr integ iref from=$&t0 to=$&t1
  meas tran qc integ ick from=$&t0 to=$&t1
  let qref = qref + qr
  let qck = qck + qc
  let n = n + 1
end

let energy_avdd_fj = eavdd/ncount*1e15
let energy_rail_fj = erail/ncount*1e15
let energy_drive_fj = (edrv + vd*qref)/nslices/ncount*1e15
let energy_ck_fj = vd*qck/ncount*1e15
let energy_vbl_fj = evbl/ncount*1e15
let energy_tap_fj = etap/ncount*1e15
let ck_charge_fc = qck/ncount*1e15
let energy_fj = energy_avdd_fj + energy_rail_fj + energy_drive_fj + energy_vbl_fj + energy_tap_fj
print energy_avdd_fj
print energy_rail_fj
print energy_drive_fj
print energy_ck_fj
print energy_vbl_fj
print energy_tap_fj
print ck_charge_fc
print energy_fj
quit
.endc
.end
