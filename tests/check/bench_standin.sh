#!/usr/bin/env bash
# The benches' measurements on a behavioural stand-in of known delay, threshold and VDDB.
set -u
cd "$(dirname "$0")/../.."
command -v ngspice >/dev/null || { echo "FAIL bench-standin ngspice is not on the PATH"; exit 1; }
w=build/tests/standin; rm -rf "$w"; mkdir -p "$w"
run() {  # NAME BENCH "instance params" [VDD]
    local d="$w/$1"; mkdir -p "$d"
    { echo "* stand-in run $1"; echo ".param vdd=${4:-1.0}"; cat tests/check/standin/ideal_slice.spice;
      sed -e '1d' -e "s/^xdut \(.*\) tbstal_slice\$/xdut \1 tbstal_slice $3/" "benches/$2.sp"; } > "$d/run.sp"
    (cd "$d" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1)
}
fig() { grep -E "^$2 = " "$w/$1/run.log" | awk '{print $3}' | sed -n "${3:-1}p"; }
most() { grep -E "^$2 = " "$w/$1/run.log" | awk 'NR == 1 || $3 > m { m = $3 } END { if (NR) print m }'; }
check() {  # NAME VALUE LO HI
    if [ -z "$2" ]; then echo "FAIL $1 no value printed"; return; fi
    if awk -v v="$2" -v lo="$3" -v hi="$4" 'BEGIN{exit !(v>=lo && v<=hi)}'; then echo "PASS $1 $2 in [$3, $4]"
    else echo "FAIL $1 $2 not in [$3, $4]"; fi
}

# tpd: the stand-in's outputs' difference reaches 0.9 VDD td after CK's 50% point, so a 400 ps stand-in
# reads 400 ps and a 300 ps one 300 ps: the bench follows the delay, not a constant.
run d400 tpd "td=400p"
check tpd-delay-400-pos "$(fig d400 tpd_ps 1)" 395 405
check tpd-delay-400-neg "$(fig d400 tpd_ps 2)" 395 405
run d300 tpd "td=300p"
check tpd-delay-300 "$(fig d300 tpd_ps 1)" 295 305

# the threshold is found where the stand-in has it, after a high and after a low decision
run off2 tpd "off=2m"
check tpd-threshold-after-high "$(fig off2 thr_after_high_mv)" 1.9 2.1
check tpd-threshold-after-low "$(fig off2 thr_after_low_mv)" 1.9 2.1
run offm3 tpd "off=-3m"
check tpd-threshold-negative "$(fig offm3 thr_after_low_mv)" -3.1 -2.9
check tpd-threshold-negative-after-high "$(fig offm3 thr_after_high_mv)" -3.1 -2.9

# a wrong-sign decision is printed as the phase length (1000 ps), which fails the 600 ps row. Both
# searches run to the bracket's edge on a reversed comparator, and a threshold at the edge fails both signs.
run swap tpd "swap=1"
check tpd-wrong-sign-fails "$(most swap tpd_ps)" 1000 1000
check tpd-wrong-sign-pos-fails "$(fig swap tpd_ps 1)" 1000 1000
check tpd-wrong-sign-neg-fails "$(fig swap tpd_ps 2)" 1000 1000

# a threshold beyond the bracket fails both signs; one just inside it is judged
run off20 tpd "off=20m"
check tpd-bracket-edge-pos-fails "$(fig off20 tpd_ps 1)" 1000 1000
check tpd-bracket-edge-neg-fails "$(fig off20 tpd_ps 2)" 1000 1000
run off12 tpd "off=12.5m"
check tpd-bracket-inside-pos "$(fig off12 tpd_ps 1)" 395 405
check tpd-bracket-inside-neg "$(fig off12 tpd_ps 2)" 395 405

# a delay just past the 600 ps limit reads past it
run d601 tpd "td=601p"
check tpd-just-past-limit "$(fig d601 tpd_ps 1)" 600.1 605
check tpd-just-past-limit-neg "$(fig d601 tpd_ps 2)" 600.1 605

# a winner too low to reach 0.9 VDD is no decision: tpd prints the phase length
run low tpd "wend=0.85"
check tpd-low-winner-fails "$(fig low tpd_ps 1)" 1000 1000

# a threshold that remembers the last decision: 1.5 mV between after-high and after-low reads as
# memory_mv, and the judged inputs (their midpoint -+1 mV) still decide right; with 3 mV of memory the
# midpoint -+1 mV lies inside the band and both judged decisions have the wrong sign
run mem15 tpd "off=0.73m mem=1.5m"
check tpd-memory-after-high "$(fig mem15 thr_after_high_mv)" -0.12 0.08
check tpd-memory-after-low "$(fig mem15 thr_after_low_mv)" 1.38 1.58
check tpd-memory-reads "$(fig mem15 memory_mv)" 1.4 1.6
check tpd-memory-midpoint-pos "$(fig mem15 tpd_ps 1)" 395 405
check tpd-memory-midpoint-neg "$(fig mem15 tpd_ps 2)" 395 405
run mem30 tpd "off=0.73m mem=3m"
check tpd-memory-wide-reads "$(fig mem30 memory_mv)" 2.9 3.1
check tpd-memory-wide-pos-fails "$(fig mem30 tpd_ps 1)" 1000 1000
check tpd-memory-wide-neg-fails "$(fig mem30 tpd_ps 2)" 1000 1000

# VDDB at the edge still moving: 5.2 mV a cycle is no steady state (tpd_ps 1000, the delay itself still
# printed as tpd_measured_ps); 4.8 mV a cycle is judged as measured
run drift52 tpd "drift=5.2m"
check tpd-settle-past-limit-reads "$(fig drift52 settle_mv 1)" 5.15 5.25
check tpd-settle-past-limit-pos "$(fig drift52 tpd_ps 1)" 1000 1000
check tpd-settle-past-limit-neg "$(fig drift52 tpd_ps 2)" 1000 1000
check tpd-settle-past-limit-measured "$(fig drift52 tpd_measured_ps 1)" 395 405
run drift48 tpd "drift=4.8m"
check tpd-settle-inside-limit-reads "$(fig drift48 settle_mv 1)" 4.75 4.85
check tpd-settle-inside-limit-pos "$(fig drift48 tpd_ps 1)" 395 405
check tpd-settle-inside-limit-neg "$(fig drift48 tpd_ps 2)" 395 405

# a supply that recovers over cycles: a slow state SAG (time constant 3 ns while CK is low) lowers VDDB at
# the edge by up to 0.1 V and adds up to 300 ps. A two-cycle trial (forced low, then the judged +1 mV,
# as the old bench ran) sees little of it and passes; the steady-state bench reads 700 ps and fails.
slow="sag=0.1 tdsag=300p tausag=3n"
run slow tpd "$slow"
check tpd-slow-supply-steady-fails "$(fig slow tpd_ps 1)" 600.1 720
check tpd-slow-supply-steady-neg-fails "$(fig slow tpd_ps 2)" 600.1 720
check tpd-slow-supply-steady-edge "$(fig slow vddb_edge_v 1)" 0.869 0.871
check tpd-slow-supply-steady-settled "$(fig slow settle_mv 1)" 0 5
d="$w/slow2"; mkdir -p "$d"
{ echo "* two-cycle trial on the stand-in"; echo ".param vdd=1.0"; cat tests/check/standin/ideal_slice.spice
  sed -n '/^\.param vcm/,/^\.param vjudge/p' benches/tpd.sp
  sed -n '/^\* DUT and its supplies/,/^FOTHERS/p' benches/tpd.sp | sed "s/^xdut \(.*\) tbstal_slice\$/xdut \1 tbstal_slice $slow/"
  cat <<'EOF'
VVIN VIN 0 PWL(0 {-vforce} 2.1n {-vforce} 2.11n {vjudge})
BINP INP 0 V = {vcm} + v(VIN)/2
BINN INN 0 V = {vcm} - v(VIN)/2
.control
tran 1p 4n 0 10p
let dpn = v(outp) - v(outn)
meas tran tck when v(ck)=0.5 rise=2
meas tran tx when dpn=0.9 rise=1 from=3n
let tpd_ps = (tx - tck)*1e12
print tpd_ps
meas tran vddb_edge_v find v(xdut.vddb) at=3n
print vddb_edge_v
quit
.endc
.end
EOF
} > "$d/run.sp"
(cd "$d" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1)
check tpd-slow-supply-two-cycle-passes "$(fig slow2 tpd_ps 1)" 400 600
check tpd-slow-supply-two-cycle-edge "$(fig slow2 vddb_edge_v 1)" 0.9 0.97

# the bench's regulator on VDDR: min(AVDD, 0.90 V) with no load, and 100 Ohm carrying this slice's
# current and six more (100 uA drawn: 0.90 - 7 x 100 uA x 100 Ohm = 0.83 V)
run rail tpd "rail=1"
check tpd-rail-level "$(fig rail vddb_edge_v 1)" 0.899 0.901
run raillow tpd "rail=1" 0.85
check tpd-rail-follows-low-avdd "$(fig raillow vddb_edge_v 1)" 0.849 0.851
run railload tpd "rail=1 irail=100u"
check tpd-rail-load-seven-slices "$(fig railload vddb_edge_v 1)" 0.829 0.831
run railboost boost "rail=1 irail=100u"
check boost-rail-load-seven-slices "$(fig railboost vddb_edge_v)" 0.829 0.831

# boost: the threshold is found where the stand-in has it
run bthr boost "off=2.03m"
check boost-threshold "$(fig bthr thr_mv)" 1.93 2.13

# boost: the peak is the highest of the three overdrives in either order; winner and edge as shown
run b1 boost "pk1=1.52 pk200=1.41"
check boost-peak-small-input-highest "$(fig b1 vddb_peak_v)" 1.519 1.521
run b2 boost "pk1=1.41 pk200=1.52 wend=0.95"
check boost-peak-large-input-highest "$(fig b2 vddb_peak_v)" 1.519 1.521
check boost-peak-1mv-printed "$(fig b2 vddb_peak_1mv_v)" 1.409 1.411
check boost-winner-end "$(fig b2 winner_end_v)" 0.949 0.951
check boost-edge-level "$(fig b2 vddb_edge_v)" 0.969 0.971

# the least winner level is taken whichever output's winner is lower
run b3 boost "wend=0.93 wendn=0.96"
check boost-winner-least-outp "$(fig b3 winner_end_v)" 0.929 0.931
run b4 boost "wend=0.96 wendn=0.93"
check boost-winner-least-outn "$(fig b4 winner_end_v)" 0.929 0.931

# the peak of each phase, unequal in both orders, and the overall peak takes the higher
run pc boost "pk1=1.45 pk200=1.45 prst=1.30"
check boost-phase-cmp-higher-cmp "$(fig pc peak_cmp_v)" 1.449 1.451
check boost-phase-cmp-higher-rst "$(fig pc peak_rst_v)" 1.299 1.301
check boost-phase-cmp-higher-peak "$(fig pc vddb_peak_v)" 1.449 1.451
run pr boost "pk1=1.40 pk200=1.40 prst=1.55"
check boost-phase-rst-higher-cmp "$(fig pr peak_cmp_v)" 1.399 1.401
check boost-phase-rst-higher-rst "$(fig pr peak_rst_v)" 1.549 1.551
check boost-phase-rst-higher-peak "$(fig pr vddb_peak_v)" 1.549 1.551

# the least VDDB at an edge, lower early (the 1 mV cycles) or late (the 200 mV cycles)
run ee boost "vres=0.90 vres200=0.97"
check boost-edge-least-early "$(fig ee vddb_edge_v)" 0.899 0.901
run el boost "vres=0.97 vres200=0.90"
check boost-edge-least-late "$(fig el vddb_edge_v)" 0.899 0.901
