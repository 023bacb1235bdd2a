#!/usr/bin/env bash
# Which device is slow at the kit's sf and fs sections: the on-current of one nfet_01v8_lvt (1/0.15 um)
# and one pfet_01v8_lvt (1/0.35 um) at |VGS| = |VDS| = 0.9 V, 27 C, at tt, sf and fs. The study's prose and
# the design notes read fs as slow nMOS with fast pMOS and sf as the reverse, as these currents show;
# this test fails if the kit's sections say otherwise. Prints PASS/FAIL a case.
set -u
cd "$(dirname "$0")/../.."
command -v ngspice >/dev/null || { echo "FAIL corner-sense ngspice is not on the PATH"; exit 1; }
w=build/tests/corner_sense; rm -rf "$w"; mkdir -p "$w"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$w/.spiceinit"
declare -A n p
for c in tt sf fs; do
    cat > "$w/$c.sp" <<DECK
* on-currents at $c
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $c
.temp 27
xn d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
xp dp gp 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
vd d 0 0.9
vg g 0 0.9
vdp dp 0 -0.9
vgp gp 0 -0.9
.control
op
let in_ua = -i(vd)*1e6
let ip_ua = i(vdp)*1e6
print in_ua ip_ua
.endc
.end
DECK
    (cd "$w" && OMP_NUM_THREADS=1 ngspice -b $c.sp > $c.out 2>&1)
    n[$c]=$(awk '/^in_ua = /{print $3}' "$w/$c.out"); p[$c]=$(awk '/^ip_ua = /{print $3}' "$w/$c.out")
    [ -n "${n[$c]}" ] && [ -n "${p[$c]}" ] || { echo "FAIL corner-sense-$c no current printed (see $w/$c.out)"; exit 1; }
done
gt() { awk -v a="$1" -v b="$2" 'BEGIN{exit !(a>b)}'; }
gt "${n[tt]}" "${n[fs]}" && gt "${p[fs]}" "${p[tt]}" && echo "PASS corner-sense-fs fs: nMOS ${n[fs]} uA below tt ${n[tt]} uA, pMOS ${p[fs]} uA above tt ${p[tt]} uA" \
    || echo "FAIL corner-sense-fs fs: nMOS ${n[fs]} uA (tt ${n[tt]}), pMOS ${p[fs]} uA (tt ${p[tt]})"
gt "${n[sf]}" "${n[tt]}" && gt "${p[tt]}" "${p[sf]}" && echo "PASS corner-sense-sf sf: nMOS ${n[sf]} uA above tt, pMOS ${p[sf]} uA below tt" \
    || echo "FAIL corner-sense-sf sf: nMOS ${n[sf]} uA (tt ${n[tt]}), pMOS ${p[sf]} uA (tt ${p[tt]})"
