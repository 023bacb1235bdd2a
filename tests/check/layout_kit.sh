#!/usr/bin/env bash
# `make layout` without the kit's Magic startup file stops with one line naming it.
set -u
root=$(pwd)
[ -f "$root/Makefile" ] && [ -f "$root/layout/slice.tcl" ] || { echo "layout_kit: run from the project root" >&2; exit 2; }
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
git -C "$root" ls-files -z | (cd "$root" && xargs -0 cp --parents -t "$work") 2>/dev/null || { echo "FAIL copy (the project's files could not be copied)"; exit 1; }

# one case: a PDK_ROOT folder, the lines make prints, and no cell drawn
case_kit() {
    local name=$1 kit=$2
    (cd "$work" && make -s layout PDK_ROOT="$kit" > "$work/$name.out" 2> "$work/$name.err"); local rc=$?
    local lines named
    lines=$(grep -c '^layout:' "$work/$name.err")
    named=$(grep -c '^layout: no Magic startup file .*sky130A/libs.tech/magic/sky130A.magicrc' "$work/$name.err")
    if [ $rc -ne 0 ] && [ "$lines" = 1 ] && [ "$named" = 1 ] && ! ls "$work"/build/layout/*.mag > /dev/null 2>&1; then
        echo "PASS $name stops with: $(grep '^layout:' "$work/$name.err" | sed "s#$kit#PDK_ROOT#")"
    else
        echo "FAIL $name (exit $rc, $lines layout lines: $(head -n 2 "$work/$name.err" | tr '\n' ' '))"
    fi
}

mkdir -p "$work/empty" "$work/partial/sky130A/libs.tech/ngspice"
case_kit no-kit-empty-folder "$work/empty"
case_kit no-kit-without-magic "$work/partial"
