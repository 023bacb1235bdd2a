# The test run's counters, verdicts and timed steps, sourced by tests/run and its own check.
pass=0; fail=0; miss=0
# A failing case listed in signoff/pending as hodal:test:NAME is printed as MISS and does not fail the run.
listed() { awk -v k="hodal:test:$1" '$1 == k { f = 1 } END { exit !f }' signoff/pending 2>/dev/null; }
verdict() {  # NAME STATUS(0 pass) DETAIL
    if [ "$2" -eq 0 ]; then pass=$((pass+1)); echo "PASS $1 $3"
    elif listed "$1"; then miss=$((miss+1)); echo "MISS $1 $3 (listed in signoff/pending)"
    else fail=$((fail+1)); echo "FAIL $1 $3"; fi
}
# Each step's wall time and its processor time (user and system, with every process it started), so
# that the ledger counts core-seconds and not only the wall clock.
ledger=""
TIMEFORMAT='%R %U %S'
timed() {  # NAME COMMAND...: runs the command, its output already redirected by the caller; the run
    # time goes to build/tests/NAME.time
    # the step's name is not called name: the commands it runs read the caller's $name
    local step=$1 tf=build/tests/$1.time rc
    shift
    { time "$@" ; } 2> "$tf"; rc=$?
    read -r real user sys < <(tail -n 1 "$tf")
    if ! [[ "${real:-}" =~ ^[0-9.]+$ && "${user:-}" =~ ^[0-9.]+$ && "${sys:-}" =~ ^[0-9.]+$ ]]; then
        verdict "time-$step" 1 "(no run time read from $tf)"
        return $rc
    fi
    ledger="$ledger$(printf '%-28s %8.0f %10.1f' "$step" "$real" "$(echo "$user + $sys" | bc)")
"
    return $rc
}

# COMMAND's output and errors into the file OUT.
to_file() {  # OUT COMMAND...
    local out=$1
    shift
    "$@" > "$out" 2>&1
}
