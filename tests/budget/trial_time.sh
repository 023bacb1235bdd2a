#!/usr/bin/env bash
# Benchmark, printed and not a test: the time of one two-comparison trial (one 4 ns transient of the tpd
# bench's stimulus) on the schematic netlist and on the R+C-extracted slice, at tt, one ngspice thread.
# The models' loading is left out: each deck runs N trials in one process and reads ngspice's own
# cumulative analysis time after each.
#     bash tests/budget/trial_time.sh [N]
set -eu
cd "$(dirname "$0")/../.."
n=${1:-5}
[[ "$n" =~ ^[1-9][0-9]*$ ]] || { echo "trial_time: N must be a whole number of trials"; exit 2; }
for tool in ngspice signoff; do command -v $tool >/dev/null || { echo "trial_time: $tool is not on the PATH"; exit 1; }; done
w=build/budget; rm -rf "$w"; mkdir -p "$w"
signoff extract signoff/tbstal.toml tbstal_slice > "$w/extract.out" 2>&1 || { echo "trial_time: signoff extract failed (see $w/extract.out)"; exit 1; }
[ -s build/extracted/tbstal_slice.spice ] || { echo "trial_time: no extracted netlist"; exit 1; }
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$w/.spiceinit"
deck() {  # VIEW TRIALS: a deck running TRIALS trials
    echo "* one-trial timing on the $1 netlist"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".temp 27"
    echo ".param vdd=1.0"
    if [ "$1" = schematic ]; then cat cells/{inpair,tail,latch,reset,bstdrv,cb,tbstal_slice}.spice
    else cat build/extracted/tbstal_slice.spice; fi
    sed -n '/^\* Stimulus parameters/,/^xdut/p' benches/tpd.sp
    printf '.control\nalterparam vin1 = -10m\nalterparam vin2 = 1m\nlet k = 0\nwhile k < %s\n  reset\n  tran 5p 4n\n  destroy all\n  let k = k + 1\nend\nquit\n.endc\n.end\n' "$2"
}
wall() {  # DECK: wall seconds of one ngspice run
    local t0 t1
    t0=$(date +%s.%N)
    (cd "$w" && OMP_NUM_THREADS=1 ngspice -b "$1" > "$1.out" 2>&1) || { echo "trial_time: ngspice failed on $1 (see $w/$1.out)" >&2; exit 1; }
    t1=$(date +%s.%N)
    awk -v a="$t0" -v b="$t1" 'BEGIN{printf "%.3f", b-a}'
}
for view in schematic extracted; do
    deck $view 1 > "$w/$view-1.sp"
    deck $view $((n+1)) > "$w/$view-n.sp"
    t1=$(wall $view-1.sp); tn=$(wall $view-n.sp)
    per=$(awk -v a="$t1" -v b="$tn" -v n="$n" 'BEGIN{printf "%.3f", (b-a)/n}')
    echo "trial_time: $view: $per s a trial ((wall of $((n+1)) trials $tn s - wall of 1 trial $t1 s) / $n; one core)"
done
