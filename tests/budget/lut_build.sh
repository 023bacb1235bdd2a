#!/usr/bin/env bash
# Table build time on one core and on all cores, from empty folders.
set -euo pipefail
cd "$(dirname "$0")/../.."
export OMP_NUM_THREADS=1
cores=$(getconf _NPROCESSORS_ONLN)
base=build/budget/lut
rm -rf "$base"
mkdir -p "$(dirname "$base")"
for jobs in "$cores" 1; do
    out="$base/j$jobs"
    echo "lut_build: hodal lut -j $jobs into $out"
    start=$(date +%s.%N)
    bin/hodal lut -j "$jobs" --out "$out" 2> "$base-j$jobs.progress" || { echo "lut_build: hodal lut -j $jobs failed (see $base-j$jobs.progress)"; exit 1; }
    end=$(date +%s.%N)
    tail -n 1 "$base-j$jobs.progress"
    printf 'lut_build: -j %s: %.1f s wall\n' "$jobs" "$(echo "$end - $start" | bc -l)"
done
cmp -s <(cd "$base/j$cores" && find . -type f | sort | xargs cat) <(cd "$base/j1" && find . -type f | sort | xargs cat) \
    && echo "lut_build: both builds hold the same bytes" || { echo "lut_build: the two builds differ"; exit 1; }
