#!/usr/bin/env bash
# The sign-off ledger's run times on made-up run folders with known file times.
set -u
root=$(pwd)
[ -f "$root/tests/budget/signoff_times.py" ] || { echo "signoff_times: run from the project root" >&2; exit 2; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# a run folder: its command file at t0, its log t1 seconds after
run_at() {
    mkdir -p "$1"
    touch "$1/run.sp"
    touch -d "@$2" "$1/run.log.cmd"
    [ -n "${3:-}" ] && touch -d "@$(( $2 + $3 ))" "$1/run.log"
    return 0
}
report() {
    cat > "$1/report.json" <<JSON
{"checks": {"drc": {"status": "pass", "seconds": 4.2}, "spec": {"status": "open", "seconds": 25.0}, "faults": {"status": "open", "seconds": 12.0}}}
JSON
}
times() { python3 "$root/tests/budget/signoff_times.py" "$1" 2>&1; }
check() {  # NAME EXPECTED-EXIT PATTERN OUTPUT EXIT
    if [ "$5" -eq "$2" ] && echo "$4" | grep -qE "$3"; then echo "PASS $1"; else echo "FAIL $1 (exit $5: $(echo "$4" | tr '\n' ' '))"; fi
}

# two runs of 10 and 30 s, in either order of their folders' names, and a fault's run beneath its own log
for order in a-b b-a; do
    d=$work/sum-$order
    mkdir -p "$d"; report "$d"
    first=${order%-*}; second=${order#*-}
    run_at "$d/spec/tpd/$first" 1000 10
    run_at "$d/spec/tpd/$second" 2000 30
    run_at "$d/faults/f1/run/spec/tpd/tt" 3000 7
    touch -d @2900 "$d/faults/f1/run.log.cmd"; touch -d @3100 "$d/faults/f1/run.log"
    out=$(times "$d"); rc=$?
    check "times-sum-$order" 0 "signoff time spec: 2 runs, 40 core-s, wall 25 s" "$out" $rc
done
out=$(times "$work/sum-a-b"); rc=$?
check times-fault-own-log-not-counted 0 "signoff time faults: 1 runs, 7 core-s, wall 12 s" "$out" $rc
check times-no-runs-wall 0 "signoff time drc: 0 runs, 4 core-s, wall 4 s" "$out" $rc
check times-total 0 "signoff time all: 3 runs, 0.9 core-min" "$out" $rc

# a run without its log, a log older than its command, no report, a garbled report, a check without time
d=$work/unfinished; mkdir -p "$d"; report "$d"; run_at "$d/spec/tpd/tt" 1000
out=$(times "$d"); rc=$?; check times-run-without-log 1 "wrote no log" "$out" $rc
d=$work/older; mkdir -p "$d"; report "$d"; run_at "$d/spec/tpd/tt" 1000 -5
out=$(times "$d"); rc=$?; check times-log-older 1 "older than" "$out" $rc
mkdir -p "$work/none"
out=$(times "$work/none"); rc=$?; check times-no-report 1 "no report with checks" "$out" $rc
d=$work/garbled; mkdir -p "$d"; echo '{"checks": {"spec": ' > "$d/report.json"
out=$(times "$d"); rc=$?; check times-garbled-report 1 "no report with checks" "$out" $rc
d=$work/notime; mkdir -p "$d"; echo '{"checks": {"spec": {"status": "open"}}}' > "$d/report.json"
out=$(times "$d"); rc=$?; check times-check-without-time 1 "check spec has no run time" "$out" $rc
out=$(python3 "$root/tests/budget/signoff_times.py" 2>&1); rc=$?; check times-no-argument 1 "usage" "$out" $rc
