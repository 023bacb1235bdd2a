#!/usr/bin/env bash
# The tpd bench's delay at coarse maximum time steps against 1 ps (a measurement, not a test).
#     bash tests/budget/tpd_step.sh [STEP...]     (default: 10p)
set -u
cd "$(dirname "$0")/../.."
steps=("$@"); [ ${#steps[@]} -gt 0 ] || steps=(10p)
corners=(tt ss_0v9_m40)
command -v signoff >/dev/null || { echo "tpd_step: signoff is not on the PATH"; exit 1; }
w=build/tpd_step; rm -rf "$w"; mkdir -p "$w"
export OMP_NUM_THREADS=1

# Deck and configuration copies: only the csparam and the bench's deck differ.
# signoff/tbstal.toml is never edited.
setup() {  # STEP
    local deck="$w/tpd_$1.sp" cfg="$w/tbstal_$1.toml"
    sed -e "s/^\.csparam tmax = 10p /.csparam tmax = $1 /" benches/tpd.sp > "$deck"
    grep -qE "^\.csparam tmax = $1 " "$deck" || { echo "tpd_step: no '.csparam tmax = 10p' line in benches/tpd.sp"; exit 1; }
    awk -v deck="$deck" '
        /^\[\[bench\]\]/ { bench = 1 }
        bench && /^name = / { inTpd = ($3 == "\"tpd\"") }
        bench && inTpd && /^deck = / { $0 = "deck = \"" deck "\"" }
        { print }' signoff/tbstal.toml > "$cfg"
    grep -q "^deck = \"$deck\"" "$cfg" || { echo "tpd_step: the tpd bench was not found in signoff/tbstal.toml"; exit 1; }
}

# One run: STEP CORNER, one ngspice at a time and at the bench's own common mode only (the rows swept
# over vcm would add runs); the log is the one run.log under $w/STEP/CORNER/spec/tpd/.
sim() {
    local out="$w/$1/$2" t0 t1
    t0=$(date +%s)
    signoff sim -j 1 "$w/tbstal_$1.toml" tpd --corner "$2" --at vcm=0.8 --schematic -D views=cells --out "$out" > "$out.out" 2>&1
    t1=$(date +%s)
    echo "tpd_step: ran tmax=$1 at $2 in $((t1 - t0)) s" >&2
}
fig() {  # STEP CORNER INDEX(1 positive, 2 negative)
    grep -hE '^tpd_measured_ps = ' "$w/$1/$2"/spec/tpd/*/run.log 2>/dev/null | awk '{print $3}' | sed -n "$3p"
}

for s in 1p "${steps[@]}"; do
    setup "$s"; mkdir -p "$w/$s"
    for c in "${corners[@]}"; do sim "$s" "$c"; done
done

printf '%-12s %-6s %-5s %12s %12s %9s\n' corner tmax sign "tpd@tmax ps" "tpd@1p ps" "diff %"
missing=0
for s in "${steps[@]}"; do
    for c in "${corners[@]}"; do
        for i in 1 2; do
            sign=$([ $i = 1 ] && echo pos || echo neg)
            a=$(fig "$s" "$c" $i); r=$(fig 1p "$c" $i)
            d=$(awk -v a="$a" -v r="$r" 'BEGIN{ if (a == "" || r == "" || r == 0) print "n/a"; else printf "%+.2f", (a - r)/r*100 }')
            printf '%-12s %-6s %-5s %12s %12s %9s\n' "$c" "$s" "$sign" "${a:-none}" "${r:-none}" "$d"
            [ -n "$a" ] && [ -n "$r" ] || missing=1
        done
    done
done
[ "$missing" -eq 0 ] || { echo "tpd_step: a run printed no tpd_measured_ps (see $w)"; exit 1; }
