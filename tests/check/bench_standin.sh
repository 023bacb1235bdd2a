#!/usr/bin/env bash
# The benches' measurements on a behavioural stand-in of known delay, threshold and VDDB.
set -u
cd "$(dirname "$0")/../.."
command -v ngspice >/dev/null || { echo "FAIL bench-standin ngspice is not on the PATH"; exit 1; }
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL bench-standin PDK_ROOT is not set"; exit 1; }
kit=$PDK_ROOT/sky130A/libs.tech/combined
w=build/tests/standin; rm -rf "$w"; mkdir -p "$w"

# the kit's device models at tt, as the sign-off's run decks include them
kitfiles="continuous/parameters_fet_tt continuous/parameters_res_nom continuous/parameters_cap_nom
  continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes
  continuous/models_resistors continuous/models_capacitors corners/tt corners/tt/specialized_cells
  rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin"
for f in $kitfiles; do
    [ -r "$kit/$f.spice" ] || { echo "FAIL bench-standin the kit's model file $kit/$f.spice is missing"; exit 1; }
done
{ for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do echo ".param $p"; done
  for f in $kitfiles; do echo ".include $kit/$f.spice"; done
  echo ".temp 27"; } > "$w/kit_tt.sp"

run() {  # NAME BENCH "instance params" [VDD] [MODELS]
    local d="$w/$1"; mkdir -p "$d"
    { echo "* stand-in run $1"; cat "$w/kit_tt.sp"; echo ".param vdd=${4:-1.0}"
      echo ".include $PWD/${5:-benches/models.sp}"; cat tests/check/standin/ideal_slice.spice
      sed -e '1d' -e "s/^xdut \(.*\) tbstal_slice\$/xdut \1 tbstal_slice $3/" "benches/$2.sp"; } > "$d/run.sp"
    (cd "$d" && OMP_NUM_THREADS=1 ngspice -b run.sp > run.log 2>&1); echo $? > "$d/rc"
}

# A copy of benches/models.sp with sed edits, as a study variant would have. An edit that changes
# nothing leaves no copy, so the runs on it fail.
variant() {  # NAME EDIT...
    local name=$1 e; shift
    cp benches/models.sp "$w/$name.sp"
    for e in "$@"; do
        sed -e "$e" "$w/$name.sp" > "$w/$name.edit"
        if cmp -s "$w/$name.sp" "$w/$name.edit"; then
            echo "FAIL bench-standin the edit '$e' changes nothing in benches/models.sp"; rm -f "$w/$name.sp" "$w/$name.edit"; return
        fi
        mv "$w/$name.edit" "$w/$name.sp"
    done
}
fig() { grep -E "^$2 = " "$w/$1/run.log" 2>/dev/null | awk '{print $3}' | sed -n "${3:-1}p"; }
most() { grep -E "^$2 = " "$w/$1/run.log" | awk 'NR == 1 || $3 > m { m = $3 } END { if (NR) print m }'; }
source tests/compare.sh
more() {  # NAME LARGER SMALLER [MARGIN]
    if ! isnum "$2" || ! isnum "$3"; then echo "FAIL $1 no two numbers to compare ('$2', '$3')"; return; fi
    if awk -v a="$2" -v b="$3" -v m="${4:-0}" 'BEGIN{exit !(a > b + m)}'; then echo "PASS $1 $2 above $3${4:+ by more than $4}"
    else echo "FAIL $1 $2 not above $3${4:+ by more than $4}"; fi
}
none() {  # NAME RUN FIGURE [N]: a tpd run that prints its delays but no N-th value of FIGURE
    local v; v=$(fig "$2" "$3" "${4:-1}")
    if [ -z "$(fig "$2" tpd_ps 1)" ]; then echo "FAIL $1 run $2 printed no tpd_ps"
    elif [ -z "$v" ]; then echo "PASS $1 no $3 printed"
    else echo "FAIL $1 $3 printed as $v"; fi
}

# tpd: the stand-in's outputs' difference reaches 0.9 VDD td after CK's 50% point at its pin, so a 400 ps
# stand-in reads 400 ps and a 300 ps one 300 ps: the bench follows the delay, not a constant.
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
{ echo "* two-cycle trial on the stand-in"; cat "$w/kit_tt.sp"; echo ".param vdd=1.0"
  echo ".include $PWD/benches/models.sp"; cat tests/check/standin/ideal_slice.spice
  sed -n '/^\.param vcm/,/^\.param vjudge/p' benches/tpd.sp
  sed -n '/^\* DUT and its supplies/,/^xrail/p' benches/tpd.sp | sed "s/^xdut \(.*\) tbstal_slice\$/xdut \1 tbstal_slice $slow/"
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

# the bench's regulator on VDDR holds min(AVDD - 0.05 V, 0.85 V) behind 100 Ohm (its level and dropout in
# benches/models.sp), and its bleed of 40 uA at the level, 21.25 kOhm, drops 4.0 mV there with no slice
# drawing (0.85 x 21.25k / 21.35k = 0.8460 V). The 100 Ohm carries this slice's current and six more, so
# 100 uA drawn leaves 0.85 - (7 x 100 + 36.5) uA x 100 Ohm = 0.7764 V.
run rail tpd "rail=1"
check tpd-rail-level "$(fig rail vddb_edge_v 1)" 0.845 0.847
run raillow tpd "rail=1" 0.85
check tpd-rail-follows-low-avdd "$(fig raillow vddb_edge_v 1)" 0.7952 0.7972
run railload tpd "rail=1 irail=100u"
check tpd-rail-load-seven-slices "$(fig railload vddb_edge_v 1)" 0.7754 0.7774
run railboost boost "rail=1 irail=100u"
check boost-rail-load-seven-slices "$(fig railboost vddb_edge_v)" 0.7754 0.7774

# the rail at AVDD 0.9 V sits at AVDD less the dropout and at 1.1 V at the regulated level, less the
# bleed's drop, with no load and with 1 nA drawn (the seven slices' 7 nA drop 0.7 uV in 100 Ohm)
run rail09 tpd "rail=1" 0.9
check regulator-dropout-at-0v9 "$(fig rail09 vddb_edge_v 1)" 0.845 0.847
run rail11 tpd "rail=1" 1.1
check regulator-level-at-1v1 "$(fig rail11 vddb_edge_v 1)" 0.845 0.847
run rail09leak tpd "rail=1 irail=1n" 0.9
check regulator-dropout-at-0v9-drawn "$(fig rail09leak vddb_edge_v 1)" 0.845 0.847
run rail11leak tpd "rail=1 irail=1n" 1.1
check regulator-level-at-1v1-drawn "$(fig rail11leak vddb_edge_v 1)" 0.845 0.847

# The bleed takes what the slices push into the rail while it exceeds the push: seven slices pushing
# 4 uA each while CK is high leave the rail within 2 mV of its level less the bleed's drop. At 15 uA each
# the push passes the bleed and lifts the rail. The case's upper bound of 1.2 V took CK as high for half
# of each cycle and the rail as settled, and the rail reads 1.235 V: CK is high for more than half of
# each cycle, and the rail still rises at the judged edge, 95 ns in, against 42 ns for 21.25 kOhm and 2 pF.
run railpush4 tpd "rail=1 ipush=4u"
check regulator-bleed-takes-a-push "$(fig railpush4 vddb_edge_v 1)" 0.845 0.848
run railpush15 tpd "rail=1 ipush=15u"
check regulator-push-past-bleed-lifts-rail "$(fig railpush15 vddb_edge_v 1)" 0.95 1.2

# With the pass device off, the settled rail is the bleed's resistance times the pushed current, so 20 uA
# a slice would lift it 4/3 as far as 15 uA whatever share of the cycle CK is high. The case reads 1.308
# because neither rail has settled by the judged edge.
run railpush20 tpd "rail=1 ipush=20u"
a=$(fig railpush15 vddb_edge_v 1); b=$(fig railpush20 vddb_edge_v 1)
if isnum "$a" && isnum "$b"; then
    check regulator-push-past-bleed-scales "$(awk -v a="$a" -v b="$b" 'BEGIN{ if (a > 0) printf "%.4f", b / a }')" 1.32 1.35
else echo "FAIL regulator-push-past-bleed-scales no two levels to compare ('$a', '$b')"; fi

# The regulator only sources. The case below expects seven slices pushing 0.5 uA each into the rail while
# CK is high to lift it 50 to 150 mV by the judged edge, as they did with the 1 uA divider; the 40 uA
# bleed now takes the 3.5 uA, and the rail stays at its level less the bleed's drop. A copy of the model
# that can also sink holds the rail there too.
run railpush tpd "rail=1 ipush=0.5u"
check regulator-never-sinks "$(fig railpush vddb_edge_v 1)" 0.90 1.0
variant sinking 's/I = max(0, \(min(V(AVDD,AVSS) - {rail_dropout}, {rail_level}) + V(AVSS) - V(VREG)\))/I = (\1)/'
run railsink tpd "rail=1 ipush=0.5u" 1.0 "$w/sinking.sp"
check regulator-sinking-copy-held "$(fig railsink vddb_edge_v 1)" 0.845 0.847

# The latch body bias droops by 7 x ivbl x vbl_resistance while the stand-in draws ivbl, since the
# stand-in holds no charge on VBL: 1 uA leaves 0.26 V of 0.40 V at 20k and 0.12 V at 40k, twice the droop.
check vbl-level-no-draw "$(fig d400 vbl_min_v 1)" 0.399 0.401
run vbl20 tpd "ivbl=1u"
check vbl-droop-20k "$(fig vbl20 vbl_min_v 1)" 0.259 0.261
variant vbl40k 's/^\.param vbl_resistance = 20k /.param vbl_resistance = 40k /'
run vbl40 tpd "ivbl=1u" 1.0 "$w/vbl40k.sp"
check vbl-droop-40k "$(fig vbl40 vbl_min_v 1)" 0.119 0.121
more vbl-more-resistance-droops-further "$(fig vbl20 vbl_min_v 1)" "$(fig vbl40 vbl_min_v 1)"
l=$(fig d400 vbl_min_v 1); a=$(fig vbl20 vbl_min_v 1); b=$(fig vbl40 vbl_min_v 1)
if isnum "$l" && isnum "$a" && isnum "$b"; then
    check vbl-droop-doubles-with-resistance "$(awk -v l="$l" -v a="$a" -v b="$b" 'BEGIN{ if (l > a) printf "%.4f", (l - b)/(l - a) }')" 1.99 2.01
else echo "FAIL vbl-droop-doubles-with-resistance no three levels to compare ('$l', '$a', '$b')"; fi

# A deleted model parameter stops the run with ngspice's one line naming it, and no figure is printed.
for p in drive_wn vbl_resistance rail_dropout; do
    name=missing-${p//_/-}-fails
    variant "no-$p" "/^\.param $p /d"
    run "no-$p" tpd "" 1.0 "$w/no-$p.sp"
    rc=$(cat "$w/no-$p/rc"); line=$(grep -m 1 -F "Undefined parameter [$p]" "$w/no-$p/run.log")
    if [ "$rc" -ne 0 ] && [ -n "$line" ] && [ -z "$(fig "no-$p" tpd_ps 1)" ]; then echo "PASS $name exit $rc, '$line'"
    else echo "FAIL $name exit $rc, line '$line', tpd_ps '$(fig "no-$p" tpd_ps 1)'"; fi
done

# CK's edges at the pin. The stand-in loads CK with 100 fF a slice: with no load the driver's own
# capacitance scales with its width and its edge hardly changes. A driver of half the width gives longer
# edges. A stand-in whose delay starts at 0.9 AVDD on CK then decides later, by the longer 50 to 90% part of
# the edge; one that starts at 0.5 AVDD reads td behind either driver, since the bench times from CK's 50%
# point at the pin. The differences must pass 10 ps, far above the 0.2 ps by which the stand-in's td and
# the edges of equal drivers read apart.
variant drivehalf 's/^\.param drive_wp = 120 /.param drive_wp = 60 /' 's/^\.param drive_wn = 60 /.param drive_wn = 30 /'
run ckload tpd "cck=100f"
check ck-rise-default-driver "$(fig ckload ck_rise_ps 1)" 1 1000
check ck-fall-default-driver "$(fig ckload ck_fall_ps 1)" 1 1000
check tpd-from-ck-midpoint-default-driver "$(fig ckload tpd_ps 1)" 395 405
run ckhalf tpd "cck=100f" 1.0 "$w/drivehalf.sp"
check tpd-from-ck-midpoint-half-driver "$(fig ckhalf tpd_ps 1)" 395 405
more ck-rise-half-driver-slower "$(fig ckhalf ck_rise_ps 1)" "$(fig ckload ck_rise_ps 1)" 10
more ck-fall-half-driver-slower "$(fig ckhalf ck_fall_ps 1)" "$(fig ckload ck_fall_ps 1)" 10
edge="cck=100f ckstart=0.9 ckwin=0.02"
run edgedefault tpd "$edge"
run edgehalf tpd "$edge" 1.0 "$w/drivehalf.sp"
more tpd-slower-edge-longer-pos "$(fig edgehalf tpd_ps 1)" "$(fig edgedefault tpd_ps 1)" 10
more tpd-slower-edge-longer-neg "$(fig edgehalf tpd_ps 2)" "$(fig edgedefault tpd_ps 2)" 10
more ck-rise-slower-edge-longer "$(fig edgehalf ck_rise_ps 1)" "$(fig edgedefault ck_rise_ps 1)" 10

# the edge's 10 and 90% points: a CK held just short of 0.9 AVDD (or just above 0.1 AVDD) has no rise
# (fall) time to print; one just past them has
run ckmax89 tpd "ckmax=0.89"
none ck-rise-short-of-90-percent ckmax89 ck_rise_ps
run ckmax91 tpd "ckmax=0.91"
check ck-rise-just-past-90-percent "$(fig ckmax91 ck_rise_ps 1)" 1 1000
run ckmin11 tpd "ckmin=0.11"
none ck-fall-short-of-10-percent ckmin11 ck_fall_ps
run ckmin09 tpd "ckmin=0.09"
check ck-fall-just-past-10-percent "$(fig ckmin09 ck_fall_ps 1)" 1 1000

# CK held short of both until 93 ns: the last judged cycle (95 ns) has both edges and the one before
# (91 ns, printed second) has neither, so the bench must print no second rise or fall time
run ckonce tpd "ckmax=0.89 ckmin=0.11 cktill=93n"
check ck-rise-whole-cycle-printed "$(fig ckonce ck_rise_ps 1)" 1 1000
none ck-rise-short-in-one-cycle ckonce ck_rise_ps 2
none ck-fall-short-in-one-cycle ckonce ck_fall_ps 2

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

# the peak counts every cycle from the operating point: a higher first comparison, a lower one, and a
# higher pair of warm-up comparisons (the third and fourth cycles) that the first cycle does not see
run f1 boost "pkfirst=1.56 pk1=1.41 pk200=1.45"
check boost-peak-first-highest "$(fig f1 vddb_peak_v)" 1.559 1.561
check boost-peak-first-highest-first "$(fig f1 vddb_peak_first_v)" 1.559 1.561
check boost-peak-first-highest-steady "$(fig f1 vddb_peak_steady_v)" 1.449 1.451
run f2 boost "pkfirst=1.30 pk1=1.41 pk200=1.45"
check boost-peak-first-lower "$(fig f2 vddb_peak_v)" 1.449 1.451
check boost-peak-first-lower-first "$(fig f2 vddb_peak_first_v)" 1.299 1.301
run f3 boost "pkfirst=1.53 tfirst0=4n tfirst1=8n pk1=1.41 pk200=1.45"
check boost-peak-warm-up-highest "$(fig f3 vddb_peak_v)" 1.529 1.531
check boost-peak-warm-up-first "$(fig f3 vddb_peak_first_v)" 1.409 1.411
check boost-peak-warm-up-steady "$(fig f3 vddb_peak_steady_v)" 1.449 1.451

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
