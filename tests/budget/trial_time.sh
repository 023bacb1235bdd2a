#!/usr/bin/env bash
# Wall time of one tpd and one boost bench run at tt, schematic and extracted (a benchmark, not a test).
#     bash tests/budget/trial_time.sh
set -eu
cd "$(dirname "$0")/../.."
for tool in ngspice signoff; do command -v $tool >/dev/null || { echo "trial_time: $tool is not on the PATH"; exit 1; }; done
w=build/budget; rm -rf "$w"; mkdir -p "$w"
export OMP_NUM_THREADS=1

views=(schematic)
if [ -s build/layout/tbstal_slice.mag ]; then views+=(extracted)
else echo "trial_time: no build/layout (make layout): the extracted slice is not timed"; fi

wall() {  # DIR DECK: wall seconds of one ngspice run
    local t0 t1
    t0=$(date +%s.%N)
    (cd "$1" && ngspice -b "$2" > "$2.out" 2>&1) || { echo "trial_time: ngspice failed on $1/$2" >&2; exit 1; }
    t1=$(date +%s.%N)
    awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.1f", b-a}'
}

# The decks: one signoff sim a view and bench (signoff runs the benches of one call side by side), one
# run at tt and the bench's own common mode. Without --schematic, signoff extracts the slice from
# build/layout first.
for view in "${views[@]}"; do
    opt=(); [ "$view" = schematic ] && opt=(--schematic)
    for bench in tpd boost; do
        t0=$(date +%s)
        signoff sim -j 1 signoff/tbstal.toml "$bench" --corner tt --at vcm=0.8 "${opt[@]}" --out "$w/$view-$bench" > "$w/$view-$bench.out" 2>&1 \
            || { echo "trial_time: signoff sim failed on the $view $bench (see $w/$view-$bench.out)"; exit 1; }
        t1=$(date +%s)
        d=$(ls -d "$w/$view-$bench/spec/$bench"/*/ 2>/dev/null | head -n 1)
        [ -n "$d" ] && [ -s "$d/run.sp" ] || { echo "trial_time: no $bench deck from signoff sim (see $w/$view-$bench.out)"; exit 1; }
        cp "$d/run.sp" "$d/timed.sp"
        sed -e '/^\.control/,/^\.endc/c\.control\nquit\n.endc' "$d/run.sp" > "$d/load.sp"
        tl=$(wall "$d" load.sp); tr=$(wall "$d" timed.sp)
        grep -qE '^(tpd_ps|vddb_peak_v) = ' "$d/timed.sp.out" || { echo "trial_time: $view $bench printed no figure (see $d/timed.sp.out)"; exit 1; }
        echo "trial_time: $view $bench: $tr s a whole run (of which $tl s loading the models and netlist; one core); signoff sim $((t1 - t0)) s$([ "$view" = extracted ] && echo " with the extraction")"
    done
done
