#!/usr/bin/env bash
# The planted fault reset_pmos_042 (reset pMOS cut to one 0.42 um finger) applied to a copy of the
# sizes, against the clean sizes: the tpd bench at tt on the schematic netlists must pass the 600 ps row
# clean and fail it with the fault. It stands beside the sign-off's faults check, which cannot judge the
# fault while spec:tpd fails elsewhere on the clean slice. Prints PASS/FAIL a case.
set -u
cd "$(dirname "$0")/../.."
for tool in signoff patch tclsh; do command -v $tool >/dev/null || { echo "FAIL fault-reset $tool is not on the PATH"; exit 1; }; done
w=build/tests/fault_reset; rm -rf "$w"; mkdir -p "$w/clean/cells" "$w/fault/cells" "$w/fault/design"
cp design/tbstal.sizes "$w/fault/design/"
(cd "$w/fault" && patch -s -p1 < ../../../../tests/faults/reset_pmos_042.patch) || { echo "FAIL fault-reset the patch does not apply"; exit 1; }
head -1 tests/faults/reset_pmos_042.patch | grep -q "Deliberate test bug" || echo "FAIL fault-reset-header the patch's first line does not say it is a deliberate test bug"
tclsh lib/hodal/netlist.tcl design/tbstal.sizes "$w/clean/cells" >/dev/null || { echo "FAIL fault-reset the clean netlist"; exit 1; }
tclsh lib/hodal/netlist.tcl "$w/fault/design/tbstal.sizes" "$w/fault/cells" >/dev/null || { echo "FAIL fault-reset the faulty netlist"; exit 1; }
for v in clean fault; do
    signoff sim -j 2 signoff/tbstal.toml tpd --corner tt --schematic -D views=$w/$v/cells --out $w/$v/sim > $w/$v.out 2>&1
done
worst() { grep -hE '^tpd_ps = ' "$w/$1/sim/spec/tpd/tt/run.log" 2>/dev/null | awk 'BEGIN{m=""} {if (m=="" || $3>m) m=$3} END{print m}'; }
c=$(worst clean); f=$(worst fault)
[ -n "$c" ] && awk -v v="$c" 'BEGIN{exit !(v<=600)}' && echo "PASS fault-reset-clean-passes tpd $c ps at tt" || echo "FAIL fault-reset-clean-passes tpd '$c' ps at tt"
[ -n "$f" ] && awk -v v="$f" 'BEGIN{exit !(v>600)}' && echo "PASS fault-reset-caught tpd $f ps at tt with the fault" || echo "FAIL fault-reset-caught tpd '$f' ps at tt with the fault"
