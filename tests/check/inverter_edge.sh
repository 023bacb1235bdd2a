#!/usr/bin/env bash
# The fastest clock edge the kit's lvt devices give: one inverter, an ideal step in, no load but its own.
# An edge is the 10 to 90% time over 0.8, the full-swing ramp that the benches' ck_rise_ps and the
# specification's 30 ps edge both mean.
#   bash tests/check/inverter_edge.sh              the cases (PASS/FAIL lines)
#   bash tests/check/inverter_edge.sh --corner C   one corner's edges in ps
set -u
cd "$(dirname "$0")/../.."
export OMP_NUM_THREADS=1
w=build/tests/inverter_edge
ratios="1 2 3 4 6 8 12"

# The corners of the slice that this study needs, as the sign-off names them.
corner_model() {
    case "$1" in
        tt) echo "tt 1.0 27" ;;
        ss_0v9_m40) echo "ss 0.9 -40" ;;
        fs_0v9_m40) echo "fs 0.9 -40" ;;
        sf_0v9_m40) echo "sf 0.9 -40" ;;
        *) return 1 ;;
    esac
}

# One deck: DUT is the inverter with MP pMOS fingers to one nMOS finger, or a linear ramp of MP ps
# from 0 to VDD and back to check the measure.
deck() {  # CORNER DUT OUT MP
    local section vdd temp kit
    read -r section vdd temp <<< "$(corner_model "$1")"
    kit=$PDK_ROOT/sky130A/libs.tech/combined
    {
        echo "* inverter edge at $1"
        echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
        for f in continuous/parameters_fet_$section continuous/parameters_res_nom continuous/parameters_cap_nom \
                 continuous/models_global continuous/models_fet continuous/models_bjt continuous/models_diodes \
                 continuous/models_resistors continuous/models_capacitors corners/$section corners/$section/specialized_cells \
                 rescap/res_typical__cap_typical rescap/res_typical__cap_typical__lin; do
            echo ".include $kit/$f.spice"
        done
        echo ".temp $temp"
        echo ".options num_threads=1"
        echo "VDD vdd 0 $vdd"
        if [ "$2" = ramp ]; then
            echo "VOUT out 0 PWL(0 0 100p 0 $(echo "100 + $4" | bc -l)p $vdd 300p $vdd $(echo "300 + $4" | bc -l)p 0)"
        else
            echo "VIN in 0 PWL(0 $vdd 100p $vdd 100.1p 0 300p 0 300.1p $vdd)"
            echo "XP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 m=$4"
            echo "XN out in 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 m=1"
        fi
        echo ".control"
        echo "tran 0.1p 500p"
        echo "meas tran t10r when v(out)=$(echo "0.1*$vdd" | bc -l) rise=1"
        echo "meas tran t90r when v(out)=$(echo "0.9*$vdd" | bc -l) rise=1"
        echo "meas tran t90f when v(out)=$(echo "0.9*$vdd" | bc -l) fall=1"
        echo "meas tran t10f when v(out)=$(echo "0.1*$vdd" | bc -l) fall=1"
        echo "let rise_ps = (t90r - t10r)/0.8*1e12"
        echo "let fall_ps = (t10f - t90f)/0.8*1e12"
        echo "print rise_ps fall_ps"
        echo ".endc"
        echo ".end"
    } > "$3"
}

edges() {  # CORNER DUT [MP] -> "RISE FALL" in ps
    local d=$w/$1-$2-${3:-2}
    mkdir -p "$d"
    deck "$1" "$2" "$d/run.sp" "${3:-2}"
    (cd "$d" && timeout 300 ngspice -b run.sp > run.log 2>&1) || { echo "inverter_edge: ngspice failed at $1 ($d/run.log)" >&2; return 1; }
    local r f
    r=$(awk '$1 == "rise_ps" {print $3}' "$d/run.log")
    f=$(awk '$1 == "fall_ps" {print $3}' "$d/run.log")
    [ -n "$r" ] && [ -n "$f" ] || { echo "inverter_edge: no edge measured at $1 ($d/run.log)" >&2; return 1; }
    echo "$r $f"
}

# The least of "VALUE LABEL" lines on stdin, as "VALUE LABEL"; a line that is not a number fails.
least_of() {
    awk 'NF != 2 || $1 !~ /^[0-9.]+(e[-+]?[0-9]+)?$/ { bad = 1; exit }
         best == "" || $1 + 0 < best + 0 { best = $1; label = $2 }
         END { if (bad || best == "") exit 1; print best, label }'
}

# The specification's clock edge, 30 ps: is an edge slower than it?
over_spec() { awk -v v="$1" 'BEGIN { exit !(v ~ /^[0-9.]+(e[-+]?[0-9]+)?$/ && v + 0 > 30) }'; }

check_setup() {
    command -v ngspice >/dev/null || { echo "inverter_edge: ngspice is not on the PATH"; return 1; }
    command -v bc >/dev/null || { echo "inverter_edge: bc is not on the PATH"; return 1; }
    [ -f "${PDK_ROOT:-}/sky130A/libs.tech/combined/continuous/models_fet.spice" ] || { echo "inverter_edge: no sky130A models under PDK_ROOT '${PDK_ROOT:-}'"; return 1; }
}

if [ "${1:-}" = --corner ]; then
    [ $# -eq 2 ] || { echo "inverter_edge: --corner takes one corner name"; exit 2; }
    corner_model "$2" >/dev/null || { echo "inverter_edge: unknown corner '$2' (tt, ss_0v9_m40, fs_0v9_m40, sf_0v9_m40)"; exit 2; }
    check_setup || exit 1
    for mp in $ratios; do echo "pMOS fingers $mp: $(edges "$2" inverter $mp || echo failed)"; done
    exit 0
fi
[ $# -eq 0 ] || { echo "inverter_edge: unknown argument '$1'"; exit 2; }
check_setup || { echo "FAIL inverter-edge-setup"; exit 1; }
rm -rf "$w"; mkdir -p "$w"

# The measure on a known ramp: a 50 ps ramp reads 50 ps (40 ps from 10 to 90%, over 0.8).
read -r r f <<< "$(edges tt ramp 50)"
awk -v r="${r:-0}" -v f="${f:-0}" 'BEGIN { exit !(r > 49.5 && r < 50.5 && f > 49.5 && f < 50.5) }' \
    && echo "PASS edge-measure-known-ramp rise $r ps, fall $f ps against 50 ps" \
    || echo "FAIL edge-measure-known-ramp rise '$r' ps, fall '$f' ps against 50 ps"

# Ramps just either side of the specification's edge.
read -r r f <<< "$(edges tt ramp 30.5)"
over_spec "$r" && over_spec "$f" && echo "PASS ramp-30p5ps-over-spec rise $r ps, fall $f ps" || echo "FAIL ramp-30p5ps-over-spec rise '$r' ps, fall '$f' ps"
read -r r f <<< "$(edges tt ramp 29.5)"
isnumber() { [[ "$1" =~ ^[0-9.]+(e[-+]?[0-9]+)?$ ]]; }
isnumber "$r" && isnumber "$f" && ! over_spec "$r" && ! over_spec "$f" \
    && echo "PASS ramp-29p5ps-within-spec rise $r ps, fall $f ps" || echo "FAIL ramp-29p5ps-within-spec rise '$r' ps, fall '$f' ps"
over_spec "garbled" && echo "FAIL over-spec-garbled-fails a word was taken as an edge" || echo "PASS over-spec-garbled-fails"

# The inverter of two pMOS fingers to one nMOS finger at each corner: the slower of its two edges.
for c in tt ss_0v9_m40 fs_0v9_m40 sf_0v9_m40; do
    read -r r f <<< "$(edges $c inverter)"
    echo "inverter edge at $c: rise $r ps, fall $f ps"
    eval "slow_$c=\$(awk -v r='${r:-0}' -v f='${f:-0}' 'BEGIN { print (r > f ? r : f) }')"
done

# The inverter of this ratio is over 30 ps at the slow cold corners.
for c in ss_0v9_m40 fs_0v9_m40 sf_0v9_m40; do
    v=$(eval echo "\$slow_$c")
    over_spec "$v" \
        && echo "PASS inverter-over-30ps-at-${c//_/-} slower edge $v ps" \
        || echo "FAIL inverter-over-30ps-at-${c//_/-} slower edge '$v' ps"
done

# The slow corners are slower than tt, or the corner's models were not read.
for c in ss_0v9_m40 fs_0v9_m40 sf_0v9_m40; do
    v=$(eval echo "\$slow_$c")
    awk -v v="$v" -v t="$slow_tt" 'BEGIN { exit !(v > t && t > 0) }' \
        && echo "PASS inverter-slower-at-${c//_/-}-than-tt $v ps against $slow_tt ps" \
        || echo "FAIL inverter-slower-at-${c//_/-}-than-tt '$v' ps against '$slow_tt' ps"
done

# The best of the ratios at each slow cold corner: an edge at the pin can only be slower than this.
for c in ss_0v9_m40 fs_0v9_m40 sf_0v9_m40; do
    read -r best at <<< "$(for mp in $ratios; do
        read -r r f <<< "$(edges $c inverter $mp)"
        awk -v r="${r:-x}" -v f="${f:-x}" -v m=$mp 'BEGIN { print (r > f ? r : f), m }'
    done | least_of)"
    echo "inverter edge at $c: best slower edge $best ps at $at pMOS fingers to one nMOS finger"
    awk -v v="$best" 'BEGIN { exit !(v > 20 && v < 30) }' \
        && echo "PASS inverter-best-ratio-20-to-30ps-at-${c//_/-} $best ps at $at pMOS fingers" \
        || echo "FAIL inverter-best-ratio-20-to-30ps-at-${c//_/-} '$best' ps at '$at' pMOS fingers"
done

# The least pick in both orders, and on a garbled line.
a=$(printf '30.5 first\n20.5 second\n' | least_of); b=$(printf '20.5 second\n30.5 first\n' | least_of)
[ "$a" = "20.5 second" ] && [ "$b" = "20.5 second" ] \
    && echo "PASS least-pick-both-orders '$a' and '$b'" \
    || echo "FAIL least-pick-both-orders '$a' and '$b'"
printf '20.5 second\nfailed\n' | least_of >/dev/null \
    && echo "FAIL least-pick-garbled-line-fails a line without a number was taken" \
    || echo "PASS least-pick-garbled-line-fails"

# A wrong kit and an unknown corner fail with one line.
out=$(PDK_ROOT=/nokit bash "$0" --corner tt 2>&1); rc=$?
[ $rc -ne 0 ] && [ "$(printf '%s\n' "$out" | wc -l)" -eq 1 ] \
    && echo "PASS inverter-edge-no-kit-fails exit $rc: $out" \
    || echo "FAIL inverter-edge-no-kit-fails exit $rc: $out"
out=$(bash "$0" --corner nokit_0v9_m40 2>&1); rc=$?
[ $rc -ne 0 ] && [ "$(printf '%s\n' "$out" | wc -l)" -eq 1 ] \
    && echo "PASS inverter-edge-unknown-corner-fails exit $rc: $out" \
    || echo "FAIL inverter-edge-unknown-corner-fails exit $rc: $out"
