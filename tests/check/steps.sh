#!/usr/bin/env bash
# The test run's own steps: the timed ledger, the output files and the verdicts.
set -u
root=$(pwd)
[ -f "$root/tests/steps.sh" ] || { echo "steps: run from the project root" >&2; exit 2; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cd "$work"
mkdir -p build/tests signoff
printf 'hodal:test:listed-case   a case that fails on purpose here\n' > signoff/pending

check() {  # NAME CONDITION-STATUS DETAIL
    if [ "$2" -eq 0 ]; then echo "PASS $1"; else echo "FAIL $1 ($3)"; fi
}

# each case in a subshell, with fresh counters
(
    source "$root/tests/steps.sh"
    name=caller
    timed step-one to_file "out file.txt" sh -c 'sleep 0.2; echo written; exit 3' > /dev/null; rc=$?
    read -r step wall processor <<< "$ledger"
    ok=1
    [ "$rc" = 3 ] && [ "$step" = step-one ] && [[ "$wall" =~ ^[0-9]+$ ]] && [[ "$processor" =~ ^[0-9.]+$ ]] \
        && [ "$(cat "out file.txt")" = written ] && [ "$name" = caller ] && ok=0
    check timed-ledger-and-exit $ok "exit $rc, ledger '$ledger', name '$name'"
)
(
    source "$root/tests/steps.sh"
    TIMEFORMAT='garbled'
    lines=$(timed step-two true)
    echo "$lines" | grep -q '^FAIL time-step-two (no run time read from build/tests/step-two.time)'
    check timed-unreadable-time $? "printed '$lines'"
)
(
    source "$root/tests/steps.sh"
    out=$(verdict passed-case 0 ""; verdict listed-case 1 ""; verdict other-case 1 ""; echo "$pass $miss $fail")
    p=$(echo "$out" | grep -c '^PASS passed-case')
    m=$(echo "$out" | grep -c '^MISS listed-case')
    f=$(echo "$out" | grep -c '^FAIL other-case')
    [ "$p$m$f" = 111 ] && [ "$(echo "$out" | tail -n 1)" = "1 1 1" ]
    check verdict-pass-miss-fail $? "printed '$(echo "$out" | tr '\n' ';')'"
)
