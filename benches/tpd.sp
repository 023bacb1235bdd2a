* tpd: delay at 1 mV beyond the comparator's own threshold, at the steady state of the boost

* Stimulus (vdd comes from the corner)
.param vcm = 0.8            $ input common mode
.param cload = 5f           $ each output's load (SR latch and wire)
.param tedge = 30p          $ clock edges
.param tper = 2n            $ 500 MHz
.param kcal = 0.185         $ planned code-16 tap of the ladder as a share of AVDD
.param rsel = 20k           $ planned worst selector path resistance in series with each tap
.param vforce = 10m         $ forcing input
.param vspan = 12.8m        $ search bracket, +- about zero
.param vjudge = 1m          $ overdrive of the judged decisions
.param gstate = 0.2         $ state update conductance into 1 pF (5 ps)

* Schedule. One transient in patterns of four cycles: forced high (+10 mV), cycle A, forced low
* (-10 mV), cycle B, so A always follows a high decision and B a low one. After the warm-up, A and B
* each bisect their own threshold, one step a pattern; the judged patterns then put the midpoint of the
* two thresholds minus 1 mV into A and plus 1 mV into B, and the last pattern is measured.
.param nwarm = 2            $ warm-up patterns (8 cycles)
.param nsearch = 8          $ bisection steps of each search (0.1 mV from +-12.8 mV)
.param njudge = 2           $ judged patterns
.param tsearch0 = {4*nwarm*tper}
.param tsearch1 = {4*(nwarm+nsearch)*tper}
.csparam tper = {tper}
.csparam nwarm = {nwarm}
.csparam nsearch = {nsearch}
.csparam njudge = {njudge}
.csparam vspan = {vspan}
.csparam tmax = 10p         $ maximum time step, measured against 1 ps by tests/budget/tpd_step.sh
* One thread a run: ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says.
.options num_threads=1
.csparam settle_max = 5m    $ largest change of VDDB between two edges for a judged decision

* DUT and its supplies
VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0
VCK CKREF 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
VTAP TAP 0 {kcal*vdd}
RSELP TAP VCALP {rsel}
RSELN TAP VCALN {rsel}
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}
xdut INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR VBL tbstal_slice

* The bank's clock driver, latch body bias and regulator (bench models of benches/models.sp)
VDRV DVDD 0 {vdd}
xdrive CKREF CK DVDD AVSS ckdriver
xbias VBL AVDD AVSS vblsource
xrail VDDR AVDD AVSS regulator

* Cycle kinds: the input of cycle n is set 100 ps after the clock falls that ends cycle n - 1
VFH FH 0 PULSE(0 1 100p 10p 10p {tper-10p} {4*tper})
VTA TA 0 PULSE(0 1 {tper+100p} 10p 10p {tper-10p} {4*tper})
VFL FL 0 PULSE(0 1 {2*tper+100p} 10p 10p {tper-10p} {4*tper})
VTB TB 0 PULSE(0 1 {3*tper+100p} 10p 10p {tper-10p} {4*tper})

* Bench phases: initial state, search, judged patterns
VINIT INIT 0 PULSE(1 0 50p 1p 1p 1 1)
VSRCH SRCH 0 PWL(0 0 {tsearch0} 0 {tsearch0+1p} 1 {tsearch1} 1 {tsearch1+1p} 0)
VJDG JDG 0 PWL(0 0 {tsearch1} 0 {tsearch1+1p} 1)

* Decision sampling 80 to 35 ps before the clock falls, and the copy into the slaves in reset
VWA WA 0 PULSE(0 1 {2*tper-80p} 5p 5p 40p {4*tper})
VWB WB 0 PULSE(0 1 {4*tper-80p} 5p 5p 40p {4*tper})
VWS WS 0 PULSE(0 1 150p 5p 5p 60p {tper})

* Bisection state: bracket [lo, hi] of each search, master sampled at the decision, slave copied in reset
CMLOA MLOA 0 1p
CMHIA MHIA 0 1p
CSLOA SLOA 0 1p
CSHIA SHIA 0 1p
CMLOB MLOB 0 1p
CMHIB MHIB 0 1p
CSLOB SLOB 0 1p
CSHIB SHIB 0 1p
BMLOA 0 MLOA I = {gstate}*(v(INIT)*(-{vspan} - v(MLOA)) + v(WA)*v(SRCH)*(((v(OUTP) > v(OUTN)) ? v(SLOA) : (v(SLOA)+v(SHIA))/2) - v(MLOA)))
BMHIA 0 MHIA I = {gstate}*(v(INIT)*({vspan} - v(MHIA)) + v(WA)*v(SRCH)*(((v(OUTP) > v(OUTN)) ? (v(SLOA)+v(SHIA))/2 : v(SHIA)) - v(MHIA)))
BMLOB 0 MLOB I = {gstate}*(v(INIT)*(-{vspan} - v(MLOB)) + v(WB)*v(SRCH)*(((v(OUTP) > v(OUTN)) ? v(SLOB) : (v(SLOB)+v(SHIB))/2) - v(MLOB)))
BMHIB 0 MHIB I = {gstate}*(v(INIT)*({vspan} - v(MHIB)) + v(WB)*v(SRCH)*(((v(OUTP) > v(OUTN)) ? (v(SLOB)+v(SHIB))/2 : v(SHIB)) - v(MHIB)))
BSLOA 0 SLOA I = {gstate}*(v(INIT)*(-{vspan} - v(SLOA)) + v(WS)*(v(MLOA) - v(SLOA)))
BSHIA 0 SHIA I = {gstate}*(v(INIT)*({vspan} - v(SHIA)) + v(WS)*(v(MHIA) - v(SHIA)))
BSLOB 0 SLOB I = {gstate}*(v(INIT)*(-{vspan} - v(SLOB)) + v(WS)*(v(MLOB) - v(SLOB)))
BSHIB 0 SHIB I = {gstate}*(v(INIT)*({vspan} - v(SHIB)) + v(WS)*(v(MHIB) - v(SHIB)))

* Differential input from the cycle kind and the state
BVIN VIN 0 V = {vforce}*(v(FH) - v(FL))
+ + v(TA)*((1 - v(JDG))*(v(SLOA)+v(SHIA))/2 + v(JDG)*((v(SLOA)+v(SHIA)+v(SLOB)+v(SHIB))/4 - {vjudge}))
+ + v(TB)*((1 - v(JDG))*(v(SLOB)+v(SHIB))/2 + v(JDG)*((v(SLOA)+v(SHIA)+v(SLOB)+v(SHIB))/4 + {vjudge}))
BINP INP 0 V = {vcm} + v(VIN)/2
BINN INN 0 V = {vcm} - v(VIN)/2

.control
set noaskquit
let npat = nwarm + nsearch + njudge
let tstop = 4*npat*tper
tran 1p $&tstop 0 $&tmax

* thresholds at the end of the searches
let last = length(v(sloa)) - 1
let loa = v(sloa)[last]
let hia = v(shia)[last]
let lob = v(slob)[last]
let hib = v(shib)[last]
let thr_after_high_mv = (loa + hia)/2*1e3
let thr_after_low_mv = (lob + hib)/2*1e3
let memory_mv = thr_after_low_mv - thr_after_high_mv
print thr_after_high_mv
print thr_after_low_mv
print memory_mv
let bracket_edge = 0
if abs(thr_after_high_mv) > 0.99*vspan*1e3 or abs(thr_after_low_mv) > 0.99*vspan*1e3
  let bracket_edge = 1
end

* judged decisions: cycle B (positive, after a low decision), then cycle A (negative)
* tpd_ps is printed as 1000 (the phase length) for a wrong or missing decision, outputs that still hold
* a decision at the clock edge, VDDB moved by more than settle_max from the edge one cycle earlier, or a
* threshold at the edge of the search bracket.
* tpd_measured_ps is the delay before that judgement, printed for the study and never judged.
let vd = v(avdd)[0]
let half = vd/2
let lvl = 0.9*vd
let dpn = v(outp) - v(outn)
let amin = (v(xdut.aop) + v(xdut.aon) - abs(v(xdut.aop) - v(xdut.aon)))/2
let sgn = 1
while sgn > -2
  if sgn > 0
    let n = 4*npat - 1
  else
    let n = 4*npat - 3
  end
  let t0 = n*tper + tper/2
  let t1 = (n + 1)*tper
  let tprev = t0 - tper
  let tfrom = t0 - 10e-12
  let od = sgn*dpn
  meas tran tck when v(ck)=$&half rise=1 from=$&tfrom
  meas tran vddb_edge_v find v(xdut.vddb) at=$&t0

  * CK's edges at the pin: the judged rise, and the fall that began this cycle's reset, each measured
  * inside its own half period. A measure that finds nothing keeps an older value, so each is cleared
  * first.
  let tfall = t0 - tper/2 - 10e-12
  let lo = 0.1*vd
  let hi = 0.9*vd
  let tr10 = -1
  let tr90 = -1
  let tf90 = -1
  let tf10 = -1
  meas tran tr10 when v(ck)=$&lo rise=1 from=$&tfrom to=$&t1
  meas tran tr90 when v(ck)=$&hi rise=1 from=$&tfrom to=$&t1
  meas tran tf90 when v(ck)=$&hi fall=1 from=$&tfall to=$&t0
  meas tran tf10 when v(ck)=$&lo fall=1 from=$&tfall to=$&t0
  let rise_ok = 0
  let fall_ok = 0
  if tr10 > 0 and tr90 > tr10
    let rise_ok = 1
    let ck_rise_ps = (tr90 - tr10)/0.8*1e12
  else
    echo "note: CK did not rise from 10 to 90% of AVDD in the judged comparison phase; no ck_rise_ps"
  end
  if tf90 > 0 and tf10 > tf90
    let fall_ok = 1
    let ck_fall_ps = (tf10 - tf90)/0.8*1e12
  else
    echo "note: CK did not fall from 90 to 10% of AVDD in the reset phase before the judged edge; no ck_fall_ps"
  end
  meas tran vprev find v(xdut.vddb) at=$&tprev
  let settle_mv = abs(vddb_edge_v - vprev)*1e3
  meas tran dmax max od from=$&t0 to=$&t1
  meas tran d0 find dpn at=$&t0
  if dmax >= lvl
    meas tran tx when od=$&lvl rise=1 from=$&t0
    let tpd_measured_ps = (tx - tck)*1e12
  else
    let tpd_measured_ps = 1000
  end
  let tpd_ps = tpd_measured_ps

  * VBL over the judged decision, from CK's midpoint at the pin to the end of the phase
  meas tran vbl_min_v min v(vbl) from=$&tck to=$&t1
  if dmax < lvl
    echo "note: no decision of the right sign reached 0.9 VDD in the comparison phase; tpd_ps is printed as the phase length"
  end
  if abs(d0) >= half
    echo "note: the outputs still hold a decision at the clock edge (incomplete reset); tpd_ps is printed as the phase length"
    let tpd_ps = 1000
  end
  if bracket_edge > 0
    echo "note: a threshold lies at the edge of the search bracket, so no input is known to be 1 mV beyond it; tpd_ps is printed as the phase length"
    let tpd_ps = 1000
  end
  if settle_mv > settle_max*1e3
    echo "note: VDDB moved by more than settle_max between the last two clock edges (no steady state); tpd_ps is printed as the phase length"
    let tpd_ps = 1000
  end
  meas tran a0 find amin at=$&t0
  meas tran aend min amin from=$&t0 to=$&t1
  if a0 < half
    echo "note: AOP or AON was below VDD/2 at the clock edge (incomplete reset); tpd_amp_ps is printed as the phase length"
    let tpd_amp_ps = 1000
  else
    if aend < half
      meas tran ta when amin=$&half fall=1 from=$&t0
      let tpd_amp_ps = (ta - tck)*1e12
    else
      echo "note: neither AOP nor AON fell through VDD/2 in the comparison phase; tpd_amp_ps is printed as the phase length"
      let tpd_amp_ps = 1000
    end
  end
  print tpd_ps
  print tpd_measured_ps
  print tpd_amp_ps
  print vddb_edge_v
  print settle_mv
  if rise_ok > 0
    print ck_rise_ps
  end
  if fall_ok > 0
    print ck_fall_ps
  end
  print vbl_min_v
  let sgn = sgn - 2
end
quit
.endc
.end
