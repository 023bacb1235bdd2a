#!/usr/bin/env bash
# Tests of the tpd and boost benches' measurements on a behavioural stand-in of the slice whose delay,
# threshold, sign and VDDB are known (tests/check/standin/ideal_slice.spice). The benches run unchanged;
# the stand-in replaces the cell. Prints PASS/FAIL a case.
set -u
cd "$(dirname "$0")/../.."
command -v ngspice >/dev/null || { echo "FAIL bench-standin ngspice is not on the PATH"; exit 1; }
w=build/tests/standin; rm -rf "$w"; mkdir -p "$w"
run() {  # NAME BENCH "instance params"
    local d="$w/$1"; mkdir -p "$d"
    { echo "* stand-in run $1"; echo ".param vdd=1.0"; cat tests/check/standin/ideal_slice.spice;
      sed -e '1d' -e "s/^xdut \(.*\) tbstal_slice\$/xdut \1 tbstal_slice $3/" "benches/$2.sp"; } > "$d/run.sp"
    (cd "$d" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1)
}
fig() { grep -E "^$2 = " "$w/$1/run.log" | awk '{print $3}' | sed -n "${3:-1}p"; }
check() {  # NAME VALUE LO HI
    if [ -z "$2" ]; then echo "FAIL $1 no value printed"; return; fi
    if awk -v v="$2" -v lo="$3" -v hi="$4" 'BEGIN{exit !(v>=lo && v<=hi)}'; then echo "PASS $1 $2 in [$3, $4]"
    else echo "FAIL $1 $2 not in [$3, $4]"; fi
}
# tpd: the stand-in's outputs step td after CK's 50% point, so a 400 ps stand-in reads 400 ps and a
# 300 ps one 300 ps: the bench follows the delay, not a constant.
run d400 tpd "td=400p"
check tpd-delay-400-pos "$(fig d400 tpd_ps 1)" 395 405
check tpd-delay-400-neg "$(fig d400 tpd_ps 2)" 395 405
run d300 tpd "td=300p"
check tpd-delay-300 "$(fig d300 tpd_ps 1)" 295 305
# the threshold is found where the stand-in has it, after a high and after a low decision
run off2 tpd "off=2m"
check tpd-threshold-after-high "$(fig off2 thr_after_high_mv)" 1.9 2.1
check tpd-threshold-after-low "$(fig off2 thr_after_low_mv)" 1.9 2.1
check tpd-threshold-negative "$(run offm3 tpd "off=-3m"; fig offm3 thr_after_low_mv)" -3.1 -2.9
# a wrong-sign decision is printed as the phase length (1000 ps), which fails the 600 ps row
run swap tpd "swap=1"
check tpd-wrong-sign-fails "$(fig swap tpd_ps 1)" 1000 1000
# a delay just past the 600 ps limit reads past it
run d601 tpd "td=601p"
check tpd-just-past-limit "$(fig d601 tpd_ps 1)" 600.1 605
# boost: the peak is the highest of the three overdrives in either order; winner and reset as shown
run b1 boost "pk1=1.52 pk200=1.41"
check boost-peak-small-input-highest "$(fig b1 vddb_peak_v)" 1.519 1.521
run b2 boost "pk1=1.41 pk200=1.52 wend=0.95"
check boost-peak-large-input-highest "$(fig b2 vddb_peak_v)" 1.519 1.521
check boost-peak-1mv-printed "$(fig b2 vddb_peak_1mv_v)" 1.409 1.411
check boost-winner-end "$(fig b2 winner_end_v)" 0.949 0.951
# the least winner level is taken whichever output's winner is lower
run b3 boost "wend=0.93 wendn=0.96"
check boost-winner-least-outp "$(fig b3 winner_end_v)" 0.929 0.931
run b4 boost "wend=0.96 wendn=0.93"
check boost-winner-least-outn "$(fig b4 winner_end_v)" 0.929 0.931
# a winner too low to reach 0.9 VDD is no decision: tpd prints the phase length
run low tpd "wend=0.85"
check tpd-low-winner-fails "$(fig low tpd_ps 1)" 1000 1000
check boost-reset-level "$(fig b2 vddb_reset_v)" 0.969 0.971
