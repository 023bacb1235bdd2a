* tpd: delay of the TB-STAL slice at 1 mV overdrive beyond its own threshold, both signs (architecture, section 2.3)
* One bench, one question. Each trial is one transient of two clock cycles: the first decision is forced
* by a 10 mV input of a chosen sign, the second is the judged one, so the reset of the previous cycle is
* part of what is judged (DR4).
* 1. The threshold is found twice by bisection: once after a forced high decision and once after a forced
*    low one (a threshold that remembers the previous decision shows as their difference, memory_mv).
* 2. tpd is judged at the midpoint of the two thresholds plus 1 mV after a low decision, and minus 1 mV
*    after a high decision. A decision of the wrong sign, or one that does not reach |OUTP - OUTN| =
*    0.9 VDD inside the 1 ns comparison phase, or outputs that still hold a decision at the clock edge
*    (incomplete reset), is printed as tpd_ps = 1000 (the phase length: the delay is at least that),
*    which fails the row.
* Figures: tpd_ps (twice: positive, then negative), tpd_amp_ps (twice), thr_after_high_mv,
* thr_after_low_mv, memory_mv.

* Stimulus parameters (vdd comes from the corner).
.param vcm = 0.8            $ input common mode (the row's condition)
.param cload = 5f           $ each output's load (SR latch and wire)
.param tedge = 30p          $ clock edges
.param tper = 2n            $ 500 MHz
.param kcal = 0.185         $ planned code-16 tap of the ladder as a share of AVDD (top tap below 0.3 x AVDD, DR10)
.param rsel = 20k           $ planned worst selector path resistance in series with each tap (DR11)
.param vin1 = -10m          $ first (forcing) differential input; set by the search
.param vin2 = 0             $ second (judged) differential input; set by the search

VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0
VCK CK 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
VINP INP 0 PWL(0 {vcm+vin1/2} {1.05*tper} {vcm+vin1/2} {1.05*tper+50p} {vcm+vin2/2} {2*tper} {vcm+vin2/2})
VINN INN 0 PWL(0 {vcm-vin1/2} {1.05*tper} {vcm-vin1/2} {1.05*tper+50p} {vcm-vin2/2} {2*tper} {vcm-vin2/2})
VTAP TAP 0 {kcal*vdd}
RSELP TAP VCALP {rsel}
RSELN TAP VCALN {rsel}
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}
xdut INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS tbstal_slice

.control
set noaskquit
* judged phase: CK rises at 1.5 tper and falls at 2 tper
let tj0 = 3n
let tj1 = 4n
let tsamp = 3.97n

* --- threshold after a forced high decision, then after a forced low one ---
let thr = vector(2)
let side = 0
while side < 2
  if side = 0
    alterparam vin1 = 10m
  else
    alterparam vin1 = -10m
  end
  let lo = -15e-3
  let hi = 15e-3
  let k = 0
  while k < 10
    let mid = (lo + hi)/2
    alterparam vin2 = $&mid
    reset
    tran 5p 4n
    let dpn = v(outp) - v(outn)
    meas tran dd find dpn at=$&tsamp
    if dd > 0
      let hi = mid
    else
      let lo = mid
    end
    destroy all
    let k = k + 1
  end
  let thr[side] = (lo + hi)/2
  let side = side + 1
end
let thr_after_high_mv = thr[0]*1e3
let thr_after_low_mv = thr[1]*1e3
let memory_mv = (thr[1] - thr[0])*1e3
print thr_after_high_mv
print thr_after_low_mv
print memory_mv
let vth_mid = (thr[0] + thr[1])/2
if abs(thr[0]) > 14.9e-3 or abs(thr[1]) > 14.9e-3
  echo "note: a threshold lies at the edge of the +-15 mV search bracket; the judged inputs below use it as found"
end

* --- judged decisions: positive after a low one, negative after a high one ---
let sgn = 1
while sgn > -2
  let vjudge = vth_mid + sgn*1m
  let vforce = -sgn*10m
  alterparam vin1 = $&vforce
  alterparam vin2 = $&vjudge
  reset
  tran 2p 4n
  let vd = v(avdd)[0]
  let half = vd/2
  let lvl = 0.9*vd
  let od = sgn*(v(outp) - v(outn))
  let amin = (v(xdut.aop) + v(xdut.aon) - abs(v(xdut.aop) - v(xdut.aon)))/2
  meas tran tck when v(ck)=$&half rise=2
  meas tran dmax max od from=$&tj0 to=$&tj1
  meas tran od0 find od at=$&tj0
  if od0 >= lvl
    echo "note: the outputs still hold a decision at the clock edge (incomplete reset); tpd_ps is printed as the phase length"
    let tpd_ps = 1000
  else
    if dmax >= lvl
      meas tran tx when od=$&lvl rise=1 from=$&tj0
      let tpd_ps = (tx - tck)*1e12
    else
      echo "note: no decision of the right sign reached 0.9 VDD in the comparison phase; tpd_ps is printed as the phase length"
      let tpd_ps = 1000
    end
  end
  meas tran a0 find amin at=$&tj0
  meas tran aend min amin from=$&tj0 to=$&tj1
  if a0 < half
    echo "note: AOP or AON was below VDD/2 at the clock edge (incomplete reset); tpd_amp_ps is printed as the phase length"
    let tpd_amp_ps = 1000
  else
    if aend < half
      meas tran ta when amin=$&half fall=1 from=$&tj0
      let tpd_amp_ps = (ta - tck)*1e12
    else
      echo "note: neither AOP nor AON fell through VDD/2 in the comparison phase; tpd_amp_ps is printed as the phase length"
      let tpd_amp_ps = 1000
    end
  end
  print tpd_ps
  print tpd_amp_ps
  destroy all
  let sgn = sgn - 2
end
quit
.endc
.end
