* boost: peaks of the boosted latch supply VDDB in both phases, the winner's end level and VDDB at the edges

* Stimulus (vdd comes from the corner)
.param vcm = 0.8            $ input common mode
.param cload = 5f           $ each output's load
.param tedge = 30p          $ clock edges
.param tper = 2n            $ 500 MHz
.param kcal = 0.185         $ planned code-16 tap as a share of AVDD
.param rsel = 20k           $ planned worst selector path resistance
.param vforce = 10m         $ warm-up input
.param vspan = 12.8m        $ search bracket, +- about zero
.param gstate = 0.2         $ state update conductance into 1 pF (5 ps)

* Schedule. One transient from the operating point with CK low, as after power-up or a stop of the
* clock: warm-up cycles alternating +-10 mV, a bisection of the threshold that takes one step a cycle,
* then 8 cycles each at 1, 20 and 200 mV about that threshold, alternating in sign. The first
* comparisons start from a rail that has stood without a slice drawing on it, so VDDB can peak higher
* there than later. Of the steady cycles the 1 mV ones draw the most regeneration charge from CB and the
* larger inputs less, so VDDB can peak higher at the larger inputs.
.param nwarm = 4            $ warm-up cycles
.param nsearch = 8          $ bisection steps
.param nlevel = 8           $ cycles at each overdrive
.param tsearch0 = {nwarm*tper}
.param tsearch1 = {(nwarm+nsearch)*tper}
.param tlevel2 = {(nwarm+nsearch+nlevel)*tper}
.param tlevel3 = {(nwarm+nsearch+2*nlevel)*tper}
.csparam tper = {tper}
.csparam nwarm = {nwarm}
.csparam nsearch = {nsearch}
.csparam nlevel = {nlevel}
.csparam tmax = 10p
* One thread a run: ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says.
.options num_threads=1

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

* Bench phases, and the sign of each cycle's input (set 100 ps after the clock falls)
VINIT INIT 0 PULSE(1 0 50p 1p 1p 1 1)
VSRCH SRCH 0 PWL(0 0 {tsearch0} 0 {tsearch0+1p} 1 {tsearch1} 1 {tsearch1+1p} 0)
VPOST POST 0 PWL(0 0 {tsearch1} 0 {tsearch1+1p} 1)
VLVL LVL 0 PWL(0 0 {tsearch1+100p} 0 {tsearch1+110p} 1m {tlevel2+100p} 1m {tlevel2+110p} 20m {tlevel3+100p} 20m {tlevel3+110p} 200m)
VSGN SGN 0 PULSE(1 -1 {tper+100p} 10p 10p {tper-10p} {2*tper})

* Decision sampling 80 to 35 ps before each clock fall, and the copy into the slaves in reset
VWM WM 0 PULSE(0 1 {tper-80p} 5p 5p 40p {tper})
VWS WS 0 PULSE(0 1 150p 5p 5p 60p {tper})

* Bisection state: bracket [lo, hi], master sampled at the decision, slave copied in reset
CMLO MLO 0 1p
CMHI MHI 0 1p
CSLO SLO 0 1p
CSHI SHI 0 1p
BMLO 0 MLO I = {gstate}*(v(INIT)*(-{vspan} - v(MLO)) + v(WM)*v(SRCH)*(((v(OUTP) > v(OUTN)) ? v(SLO) : (v(SLO)+v(SHI))/2) - v(MLO)))
BMHI 0 MHI I = {gstate}*(v(INIT)*({vspan} - v(MHI)) + v(WM)*v(SRCH)*(((v(OUTP) > v(OUTN)) ? (v(SLO)+v(SHI))/2 : v(SHI)) - v(MHI)))
BSLO 0 SLO I = {gstate}*(v(INIT)*(-{vspan} - v(SLO)) + v(WS)*(v(MLO) - v(SLO)))
BSHI 0 SHI I = {gstate}*(v(INIT)*({vspan} - v(SHI)) + v(WS)*(v(MHI) - v(SHI)))

* Differential input: warm-up, bisection midpoint, then the threshold plus the signed overdrive
BVIN VIN 0 V = (v(POST) > 0.5) ? (v(SLO)+v(SHI))/2 + v(LVL)*v(SGN) : ((v(SRCH) > 0.5) ? (v(SLO)+v(SHI))/2 : {vforce}*v(SGN))
BINP INP 0 V = {vcm} + v(VIN)/2
BINN INN 0 V = {vcm} - v(VIN)/2

.control
set noaskquit
let tstop = (nwarm + nsearch + 3*nlevel)*tper + tper/2
tran 1p $&tstop 0 $&tmax

let last = length(v(slo)) - 1
let thr_mv = (v(slo)[last] + v(shi)[last])/2*1e3
print thr_mv

* every cycle from the operating point: the highest VDDB in each phase, the first cycle's and the steady
* cycles' own; per overdrive the highest VDDB, at 1 mV also the winner's end level
let ncyc = nwarm + nsearch + 3*nlevel
let nsteady = nwarm + nsearch
let peaks = vector(3)*0
let t0 = tper/2
meas tran pinit max v(xdut.vddb) from=0 to=$&t0
let prst = pinit
let pcmp = 0
let pfirst = pinit
let psteady = 0
let wmin = 10
let emin = 10
let n = 0
while n < ncyc
  let t0 = n*tper + tper/2
  let t1 = (n + 1)*tper
  let t2 = t1 + tper/2
  meas tran pc max v(xdut.vddb) from=$&t0 to=$&t1
  meas tran pr max v(xdut.vddb) from=$&t1 to=$&t2
  let pk = pc
  if pr > pk
    let pk = pr
  end
  if pc > pcmp
    let pcmp = pc
  end
  if pr > prst
    let prst = pr
  end
  if n = 0
    if pk > pfirst
      let pfirst = pk
    end
  end
  if n >= nsteady
    let j = floor((n - nsteady)/nlevel)
    if pk > peaks[j]
      let peaks[j] = pk
    end
    if pk > psteady
      let psteady = pk
    end
    meas tran edge find v(xdut.vddb) at=$&t0
    if edge < emin
      let emin = edge
    end
    if j = 0
      let ts = t1 - 30e-12
      meas tran wp find v(outp) at=$&ts
      meas tran wn find v(outn) at=$&ts
      let w = wp
      if wn > wp
        let w = wn
      end
      if w < wmin
        let wmin = w
      end
    end
  end
  let n = n + 1
end
let vddb_peak_v = pcmp
if prst > vddb_peak_v
  let vddb_peak_v = prst
end
let vddb_peak_first_v = pfirst
let vddb_peak_steady_v = psteady
let vddb_peak_1mv_v = peaks[0]
let vddb_peak_20mv_v = peaks[1]
let vddb_peak_200mv_v = peaks[2]
let peak_cmp_v = pcmp
let peak_rst_v = prst
let winner_end_v = wmin
let vddb_edge_v = emin
print vddb_peak_v
print vddb_peak_first_v
print vddb_peak_steady_v
print peak_cmp_v
print peak_rst_v
print vddb_peak_1mv_v
print vddb_peak_20mv_v
print vddb_peak_200mv_v
print winner_end_v
print vddb_edge_v
quit
.endc
.end
