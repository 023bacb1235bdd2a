#!/usr/bin/env bash
# The rail at rest with CK low and the boost from the operating point. Prints PASS/FAIL a case.
set -u
cd "$(dirname "$0")/../.."
for tool in ngspice signoff; do command -v $tool >/dev/null || { echo "FAIL rail-rest $tool is not on the PATH"; exit 1; }; done
[ -n "${PDK_ROOT:-}" ] || { echo "FAIL rail-rest PDK_ROOT is not set"; exit 1; }
lib=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -r "$lib" ] || { echo "FAIL rail-rest the kit's library $lib is missing"; exit 1; }
w=build/tests/rail_rest; rm -rf "$w"; mkdir -p "$w"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$w/.spiceinit"

source tests/compare.sh
under() {  # NAME VALUE MAX: VALUE below MAX
    if ! isnum "$2"; then echo "FAIL $1 '$2' is no number"; return; fi
    if awk -v v="$2" -v m="$3" 'BEGIN{exit !(v < m)}'; then echo "PASS $1 $2 under $3"; else echo "FAIL $1 $2 not under $3"; fi
}
fig() { awk -v k="$2" '$1 == k && $2 == "=" {print $3; exit}' "$w/$1.out" 2>/dev/null; }
param() { sed -n "s/^\.param $1 = \([^ ]*\) .*/\1/p" benches/models.sp; }
si() { awk -v v="$1" 'BEGIN{ n = v + 0; s = substr(v, length(n "") + 1); f = (s == "u") ? 1e-6 : (s == "m") ? 1e-3 : (s == "k") ? 1e3 : (s == "") ? 1 : ""; if (f != "") printf "%.6g", n * f }'; }

# the compare itself, on made-up values
[ "$(check t 1.5001 0 1.5)" = "FAIL t 1.5001 not in [0, 1.5]" ] && [ "$(check t 1.4999 0 1.5)" = "PASS t 1.4999 in [0, 1.5]" ] \
    && [ "$(check t 0.8399 0.84 1)" = "FAIL t 0.8399 not in [0.84, 1]" ] && [ "$(check t 1.5x 0 2)" = "FAIL t '1.5x' is no number" ] \
    && [ "$(check t "" 0 2)" = "FAIL t no value printed" ] && [ "$(under t 40.001 40)" = "FAIL t 40.001 not under 40" ] \
    && [ "$(under t 39.999 40)" = "PASS t 39.999 under 40" ] && [ "$(under t x 40)" = "FAIL t 'x' is no number" ] && echo "PASS rail-rest-compare just past each bound, a garbled and a missing value" \
    || echo "FAIL rail-rest-compare the compare misjudges a made-up value"

# the readers, on made-up files and values
printf 'rest_v = 8.5e-01\nleak_ua = 2.4x\n' > "$w/made.out"
[ "$(fig made rest_v)" = "8.5e-01" ] && [ "$(check t "$(fig made leak_ua)" 0 40)" = "FAIL t '2.4x' is no number" ] \
    && [ "$(check t "$(fig none rest_v)" 0 1)" = "FAIL t no value printed" ] && [ "$(si 40u)" = "4e-05" ] && [ "$(si 850k)" = "850000" ] \
    && [ -z "$(si 40x)" ] && echo "PASS rail-rest-readers a figure read, a garbled one and a missing file fail, units read and a garbled unit refused" \
    || echo "FAIL rail-rest-readers a made-up file or value is misread"

level=$(param rail_level); dropout=$(param rail_dropout); slices=$(param rail_slices); bleed=$(si "$(param rail_bleed)")
for v in level dropout slices bleed; do isnum "${!v}" || { echo "FAIL rail-rest benches/models.sp gives no number for $v ('${!v}')"; exit 1; }; done

# One deck a corner: the slice alone with CK low and VDDR held at the rail's level (its leak into the
# rail), then the slice on the bench models of the regulator and the body bias (the rail at rest).
corners="tt tt_0v9_m40 tt_0v9_125 tt_1v1_m40 tt_1v1_125 ss_0v9_m40 ss_0v9_125 ss_1v1_m40 ss_1v1_125
  ff_0v9_m40 ff_0v9_125 ff_1v1_m40 ff_1v1_125 sf_0v9_m40 sf_0v9_125 sf_1v1_m40 sf_1v1_125
  fs_0v9_m40 fs_0v9_125 fs_1v1_m40 fs_1v1_125"
vdd() { case $1 in *_0v9_*) echo 0.9 ;; *_1v1_*) echo 1.1 ;; *) echo 1.0 ;; esac; }
deck() {  # NAME CORNER MODELS VDDR: VDDR "model" puts the regulator model on the rail
    local process=${2%%_*} temp=27 rail leak
    case $2 in *_m40) temp=-40 ;; *_125) temp=125 ;; esac
    if [ "$4" = model ]; then rail="xrail VDDR AVDD AVSS regulator"; leak=""
    else rail="VR VDDR 0 $4"; leak="let leak_ua = i(vr)*1e6"; fi
    cat > "$w/$1.sp" <<DECK
* rest of the slice at $2
.lib $lib $process
.temp $temp
.param vdd = $(vdd "$2")
.include $PWD/$3
.include $PWD/cells/tbstal_slice.spice
.include $PWD/cells/inpair.spice
.include $PWD/cells/tail.spice
.include $PWD/cells/latch.spice
.include $PWD/cells/reset.spice
.include $PWD/cells/cb.spice
VAVDD AVDD 0 {vdd}
VAVSS AVSS 0 0
VCK CK 0 0
VINP INP 0 0.8
VINN INN 0 0.8
VTAP TAP 0 {0.185*vdd}
RSELP TAP VCALP 20k
RSELN TAP VCALN 20k
xbias VBL AVDD AVSS vblsource
$rail
xdut INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR VBL tbstal_slice
.control
op
let rest_v = v(vddr)
$leak
print rest_v${leak:+ leak_ua}
quit
.endc
.end
DECK
}
names=""
for c in $corners; do
    deck "leak-$c" "$c" benches/models.sp "$level"; deck "rest-$c" "$c" benches/models.sp model
    names="$names leak-$c rest-$c"
done
echo $names | tr ' ' '\n' | xargs -P "${JOBS:-2}" -I @ sh -c "cd $w && OMP_NUM_THREADS=1 ngspice -b @.sp > @.out 2>&1"

# The bleed must take the leak of every slice on the rail, and the rail must stand at its level
# min(AVDD - dropout, level): 1 mV over it at most, and 10 mV under it at most.
for c in $corners; do
    leak=$(fig "leak-$c" leak_ua)
    if isnum "$leak"; then
        under "rail-bleed-takes-the-leak-${c//_/-}" "$(awk -v l="$leak" -v n="$slices" 'BEGIN{printf "%.3f", l * n}')" "$(awk -v b="$bleed" 'BEGIN{printf "%.3f", b * 1e6}')"
    else echo "FAIL rail-bleed-takes-the-leak-${c//_/-} no leak read at $c ('$leak', see $w/leak-$c.out)"; fi
    lv=$(awk -v a="$(vdd "$c")" -v d="$dropout" -v l="$level" 'BEGIN{print (a - d < l) ? a - d : l}')
    check "rail-at-rest-${c//_/-}" "$(fig "rest-$c" rest_v)" "$(awk -v l="$lv" 'BEGIN{print l - 0.01}')" "$(awk -v l="$lv" 'BEGIN{print l + 0.001}')"
done

# A second reading of the leak at ff_1v1_125: on a copy of the regulator model with 1 uA of bleed, the
# rail floats where the seven slices' leak equals the bleed's current, so the leak of one slice held at
# that level, times seven, must give it within 5%.
sed "s/^\.param rail_bleed = [^ ]* /.param rail_bleed = 1u /" benches/models.sp > "$w/bleed1u.sp"
if ! grep -q "^\.param rail_bleed = 1u " "$w/bleed1u.sp"; then echo "FAIL rail-leak-second-reading benches/models.sp has no rail_bleed line to edit"
else
    deck float ff_1v1_125 "$w/bleed1u.sp" model; (cd "$w" && OMP_NUM_THREADS=1 ngspice -b float.sp > float.out 2>&1)
    vf=$(fig float rest_v)
    if isnum "$vf"; then
        deck atfloat ff_1v1_125 benches/models.sp "$vf"; (cd "$w" && OMP_NUM_THREADS=1 ngspice -b atfloat.sp > atfloat.out 2>&1)
        lf=$(fig atfloat leak_ua)
        if isnum "$lf"; then
            check rail-leak-second-reading "$(awk -v l="$lf" -v n="$slices" -v v="$vf" -v r="$level" 'BEGIN{printf "%.4f", l * 1e-6 * n / (v / (r / 1e-6))}')" 0.95 1.05
        else echo "FAIL rail-leak-second-reading no leak read at $vf V ('$lf', see $w/atfloat.out)"; fi
    else echo "FAIL rail-leak-second-reading no floating level read ('$vf', see $w/float.out)"; fi
fi

# The boost bench on the schematic at the two hot 1.1 V corners of the fast pMOS, where the leak is
# largest: every cycle from the operating point, the first comparisons after CK has stood low among them.
for c in ff_1v1_125 fs_1v1_125; do
    signoff sim -j 1 signoff/tbstal.toml boost --corner $c --schematic --out "$w/boost-$c" > "$w/boost-$c.out" 2>&1
    log=$w/boost-$c/spec/boost/$c/run.log
    check "boost-peak-from-rest-${c//_/-}" "$(awk '$1 == "vddb_peak_v" && $2 == "=" {print $3; exit}' "$log" 2>/dev/null)" 0 1.5
    check "boost-first-comparison-${c//_/-}" "$(awk '$1 == "vddb_peak_first_v" && $2 == "=" {print $3; exit}' "$log" 2>/dev/null)" 0 1.5
done
