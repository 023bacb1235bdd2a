* boost: peak of the boosted latch supply VDDB, and the winner's level at the end of the comparison phase
* (architecture, section 2.3, and DR3). One bench, one question.
* Eight clock cycles with the input alternating in sign, at three overdrives: 1 mV (the row's condition,
* where the latch draws the most regeneration charge from CB), 20 mV and 200 mV (the flash input range:
* a clear decision draws less charge, so VDDB can peak higher there; the second review, case 3).
* Figures: vddb_peak_v (the highest VDDB over all cycles at all three overdrives), vddb_peak_1mv_v,
* vddb_peak_20mv_v, vddb_peak_200mv_v, winner_end_v (the least winner level at the end of a comparison
* phase over the eight 1 mV cycles), vddb_reset_v (the least VDDB at a clock rising edge after the first,
* which shows how completely MSW returns VDDB to AVDD in reset, DR4).

* Stimulus parameters (vdd comes from the corner).
.param vcm = 0.8            $ input common mode
.param ovd = 1m             $ overdrive magnitude; set by the control block
.param cload = 5f           $ each output's load
.param tedge = 30p          $ clock edges
.param tper = 2n            $ 500 MHz
.param kcal = 0.185         $ planned code-16 tap as a share of AVDD (DR10)
.param rsel = 20k           $ planned worst selector path resistance (DR11)

VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0
VCK CK 0 PULSE(0 {vdd} {tper/2} {tedge} {tedge} {tper/2-tedge} {tper})
* the input flips sign during each reset phase: positive in the first cycle, negative in the second, ...
VINP INP 0 PULSE({vcm-ovd/2} {vcm+ovd/2} {0.05*tper} 50p 50p {tper-50p} {2*tper})
VINN INN 0 PULSE({vcm+ovd/2} {vcm-ovd/2} {0.05*tper} 50p 50p {tper-50p} {2*tper})
VTAP TAP 0 {kcal*vdd}
RSELP TAP VCALP {rsel}
RSELN TAP VCALN {rsel}
CLP OUTP 0 {cload}
CLN OUTN 0 {cload}
xdut INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS tbstal_slice

.control
set noaskquit
let ovds = vector(3)
let ovds[0] = 1e-3
let ovds[1] = 20e-3
let ovds[2] = 200e-3
let peaks = vector(3)
let lows = vector(2)
let j = 0
while j < 3
  let o = ovds[j]
  alterparam ovd = $&o
  reset
  tran 5p 16n
  meas tran pk max v(xdut.vddb) from=0 to=16n
  let peaks[j] = pk
  if j = 0
    let wmin = 10
    let rmin = 10
    let k = 0
    while k < 8
      let ts = 2n*k + 1.97n
      meas tran wp find v(outp) at=$&ts
      meas tran wn find v(outn) at=$&ts
      let w = wp
      if wn > wp
        let w = wn
      end
      if w < wmin
        let wmin = w
      end
      if k > 0
        let tr = 2n*k + 1n
        meas tran vr find v(xdut.vddb) at=$&tr
        if vr < rmin
          let rmin = vr
        end
      end
      let k = k + 1
    end
    let lows[0] = wmin
    let lows[1] = rmin
  end
  destroy all
  let j = j + 1
end
let vddb_peak_1mv_v = peaks[0]
let vddb_peak_20mv_v = peaks[1]
let vddb_peak_200mv_v = peaks[2]
let vddb_peak_v = peaks[0]
if peaks[1] > vddb_peak_v
  let vddb_peak_v = peaks[1]
end
if peaks[2] > vddb_peak_v
  let vddb_peak_v = peaks[2]
end
let winner_end_v = lows[0]
let vddb_reset_v = lows[1]
print vddb_peak_v
print vddb_peak_1mv_v
print vddb_peak_20mv_v
print vddb_peak_200mv_v
print winner_end_v
print vddb_reset_v
quit
.endc
.end
