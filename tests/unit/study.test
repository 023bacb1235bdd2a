# Unit tests of the lean-boost study's procedures (tcltest); no run is simulated.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root lib hodal study_lean.tcl]
namespace eval ::hodal::study { namespace export * }
namespace import ::hodal::study::*

set tmp [file join $root build tests unit-study]
file delete -force $tmp
file mkdir $tmp
set fixtures [file join $root tests unit fixtures study]
set lean_sizes [file join $root lib hodal study lean.sizes]

proc put {name text} {
    set p [file join $::tmp $name]
    file mkdir [file dirname $p]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return [list ok $msg]
}
# errorcode, whether the message matches, and its number of lines
proc failure {script pattern} {
    lassign [uplevel 1 [list err $script]] code msg
    list $code [string match $pattern $msg] [llength [split $msg \n]]
}

# The corner names and supplies of the limits file.
proc limit_corners {} {
    set out {}
    foreach block [split [string map {"\[\[" \x01} [slurp signoff/tbstal.limits.toml]] \x01] {
        if {![string match "corner\]\]*" $block]} continue
        regexp -line {^name = "([^"]+)"$} $block -> name
        regexp -line {^vdd = (\S+)$} $block -> vdd
        lappend out $name $vdd
    }
    return $out
}

# Differences between two sizes dicts; numbers compare as numbers.
proc size_differences {a b} {
    set out {}
    if {[dict get $a cell] ne [dict get $b cell]} { lappend out "cell [dict get $a cell] against [dict get $b cell]" }
    set da [dict get $a devices]
    set db [dict get $b devices]
    foreach name [lsort -unique [concat [dict keys $da] [dict keys $db]]] {
        if {![dict exists $da $name] || ![dict exists $db $name]} { lappend out "$name in one only"; continue }
        foreach key [lsort -unique [concat [dict keys [dict get $da $name]] [dict keys [dict get $db $name]]]] {
            if {![dict exists $da $name $key] || ![dict exists $db $name $key]} { lappend out "$name $key in one only"; continue }
            set x [dict get $da $name $key]
            set y [dict get $db $name $key]
            set numbers [expr {[string is double -strict $x] && [string is double -strict $y]}]
            if {$numbers ? $x != $y : $x ne $y} { lappend out "$name $key $x against $y" }
        }
    }
    return $out
}

# --- attempts reader ---
proc attempts_file {name body} { put $name.tcl "list $body" }

test attempts-defaults {an attempt without models, bench, wiring or full reads with none of the first two, wiring 1 and full 0} {
    set a [dict get [attempts [attempts_file defaults {{plain {about "the base" sizes {}}}}]] plain]
    list [dict get $a models] [dict get $a bench] [dict get $a wiring] [dict get $a full]
} {{} {} 1 0}
test attempts-given {values given are kept: SPICE suffixes on model values, wiring 0, full 1} {
    set a [dict get [attempts [attempts_file given {{given {about "x" sizes {} models {rail_decoupling 2p vbl_resistance 20k} bench {kcal 0.25} wiring 0 full 1}}}]] given]
    list [dict get $a models] [dict get $a bench] [dict get $a wiring] [dict get $a full]
} {{rail_decoupling 2p vbl_resistance 20k} {kcal 0.25} 0 1}
test attempts-duplicate {a name given twice fails with one line} {
    failure {attempts [attempts_file twice {{one {about "a" sizes {}}} {one {about "b" sizes {}}}}]} "*twice.tcl: attempt 'one' is named twice"
} {HODAL 1 1}
test attempts-bad-name {a name that is not lower-case words joined by dashes fails with one line} {
    list [failure {attempts [attempts_file upper {{Probe_2 {about "a" sizes {}}}}]} "*attempt name 'Probe_2' is not lower-case words*"] \
         [failure {attempts [attempts_file dashes {{b3--x {about "a" sizes {}}}}]} "*attempt name 'b3--x' is not lower-case words*"]
} {{HODAL 1 1} {HODAL 1 1}}
test attempts-not-pair {an attempt of three words fails with one line} {
    failure {attempts [attempts_file three {{one {about "a" sizes {}} extra}}]} "*: an attempt is a name and a dict*"
} {HODAL 1 1}
test attempts-unknown-key {an unknown key fails with one line naming it} {
    failure {attempts [attempts_file colour {{one {about "a" sizes {} colour red}}}]} "*: attempt one: unknown key 'colour'"
} {HODAL 1 1}
test attempts-missing-key {an attempt without sizes, or without about, fails with one line naming the key} {
    list [failure {attempts [attempts_file nosizes {{one {about "a"}}}]} "*: attempt one: missing key 'sizes'"] \
         [failure {attempts [attempts_file noabout {{one {sizes {}}}}]} "*: attempt one: missing key 'about'"]
} {{HODAL 1 1} {HODAL 1 1}}
test attempts-no-number {a models or bench value that is no number fails with one line; so does an odd list} {
    list [failure {attempts [attempts_file m12x {{one {about "a" sizes {} models {drive_wp 12x}}}}]} "*: attempt one: models drive_wp '12x' is no number"] \
         [failure {attempts [attempts_file mnan {{one {about "a" sizes {} models {vbl_level nan}}}}]} "*: attempt one: models vbl_level 'nan' is no number"] \
         [failure {attempts [attempts_file babc {{one {about "a" sizes {} bench {kcal abc}}}}]} "*: attempt one: bench kcal 'abc' is no number"] \
         [failure {attempts [attempts_file bodd {{one {about "a" sizes {} bench {kcal}}}}]} "*: attempt one: bench is no list of names and values"]
} {{HODAL 1 1} {HODAL 1 1} {HODAL 1 1} {HODAL 1 1}}
test attempts-flags {wiring or full other than 0 or 1 fails with one line} {
    list [failure {attempts [attempts_file wiring2 {{one {about "a" sizes {} wiring 2}}}]} "*: attempt one: wiring is 0 or 1"] \
         [failure {attempts [attempts_file fullyes {{one {about "a" sizes {} full yes}}}]} "*: attempt one: full is 0 or 1"]
} {{HODAL 1 1} {HODAL 1 1}}
test attempts-garbled {an attempt whose dict is garbled fails with one line naming the file and the attempt} {
    failure {attempts [attempts_file garbled {{one {about}}}]} "*garbled.tcl*one*"
} {HODAL 1 1}
test attempts-missing-file {a missing attempts file fails with one line naming it} {
    failure {attempts [file join $tmp none.tcl]} "*none.tcl*"
} {HODAL 1 1}
test attempts-committed {the committed attempts read; each one's sizes write the lean netlists and its model parameters are in the bench models} {
    set all [attempts [file join $root lib hodal study attempts.tcl]]
    set bad {}
    dict for {name a} $all {
        set dir [file join $tmp committed $name]
        file mkdir $dir
        ::hodal::sizes::write_atomic [file join $dir tbstal.sizes] [sizes_text [dict get $a sizes]]
        if {[catch {::hodal::netlist::write_tbstal [file join $dir tbstal.sizes] $dir} msg]} { lappend bad "$name: $msg" }
        if {[catch {edit_models [slurp benches/models.sp] [dict get $a models]} msg]} { lappend bad "$name: $msg" }
    }
    list [expr {[dict size $all] > 0}] $bad
} {1 {}}

# --- sizes of an attempt ---
test edit-sizes-lands {edits land on the named devices and keys; the base is left as it was} {
    set base [::hodal::sizes::read $lean_sizes]
    set e [edit_sizes $base {MSW m 20 CB w 5.00 M1 model nfet_01v8}]
    list [dict get $e devices MSW m] [dict get $e devices CB w] [dict get $e devices CB l] [dict get $e devices M1 model] \
         [dict get $base devices MSW m] [dict get $base devices M1 model]
} {20 5.00 4.00 nfet_01v8 6 nfet_01v8_lvt}
test edit-sizes-unknown-device {a device the base lacks (the old clamp MCL) fails with one line} {
    failure {edit_sizes [::hodal::sizes::read $lean_sizes] {MCL m 2}} "sizes edits: no device 'MCL'"
} {HODAL 1 1}
test edit-sizes-unknown-key {a key the device lacks (fingers of the MIM CB) fails with one line} {
    failure {edit_sizes [::hodal::sizes::read $lean_sizes] {CB m 2}} "sizes edits: device CB has no key 'm'"
} {HODAL 1 1}
test edit-sizes-not-triples {edits that are not triples of device, key and value fail} {
    failure {edit_sizes [::hodal::sizes::read $lean_sizes] {MSW m 20 CB w}} "sizes edits: not triples*"
} {HODAL 1 1}
test sizes-text-reads-back {an attempt's sizes as the study writes them read back equal} {
    set e [edit_sizes [::hodal::sizes::read $lean_sizes] {MSW m 24 MSW l 0.50 XV w 3.30 XV l 3.30}]
    size_differences $e [::hodal::sizes::read [put back.sizes [sizes_text $e]]]
} {}

# --- bench models of an attempt ---
set models_text [slurp benches/models.sp]
test edit-models-lands {the replaced values land, with their comments; no other line changes} {
    set lines [split [edit_models $models_text {drive_wp 90 vbl_level 0.45}] \n]
    set body [lrange $lines 1 end]
    set before [split $models_text \n]
    set changed 0
    foreach x $before y $body { if {$x ne $y} { incr changed } }
    list [llength [lsearch -all -regexp $body {^\.param drive_wp = 90 +\$ output pMOS width}]] \
         [llength [lsearch -all -regexp $body {^\.param vbl_level = 0.45 +\$ VBL with no load}]] \
         $changed [expr {[llength $body] == [llength $before]}]
} {1 1 2 1}
test edit-models-first-line {the written models say on their first line, a comment, that they are the study's copy} {
    set lines [split [edit_models $models_text {drive_wp 120}] \n]
    list [string match {\* *} [lindex $lines 0]] [string match -nocase *study* [lindex $lines 0]] \
         [expr {[lindex $lines 1] eq [lindex [split $models_text \n] 0]}]
} {1 1 1}
test edit-models-lacks {a parameter the file lacks fails with one line} {
    failure {edit_models $models_text {drive_wp 120 nokit_level 1}} "models: no parameter 'nokit_level'"
} {HODAL 1 1}
test edit-models-pattern-name {a name the file lacks that a pattern would take for another (drive.wp for drive_wp) fails} {
    set r [err {edit_models $models_text {drive.wp 120}}]
    list [lindex $r 0] [string match "*no parameter 'drive.wp'" [lindex $r 1]]
} {HODAL 1}

# --- wiring allowance ---
set wired [file join $tmp wired]
file mkdir $wired
::hodal::netlist::write_tbstal $lean_sizes $wired
set unwired [slurp [file join $wired tbstal_slice.spice]]
add_wiring [file join $wired tbstal_slice.spice]
set wired_text [slurp [file join $wired tbstal_slice.spice]]

test wiring-capacitors {one capacitor a net of the allowance, to AVSS inside tbstal_slice: 2 fF on AOP, AON, OUTP, OUTN, 10 fF on VDDB and CK} {
    regexp {\n\.subckt tbstal_slice [^\n]*\n(.*)\.ends tbstal_slice} $wired_text -> inside
    list [lsort [regexp -all -inline -line {^CWIRE_.*$} $inside]] [regexp -all -line {^CWIRE_} $wired_text]
} {{{CWIRE_AON AON AVSS 2f} {CWIRE_AOP AOP AVSS 2f} {CWIRE_CK CK AVSS 10f} {CWIRE_OUTN OUTN AVSS 2f} {CWIRE_OUTP OUTP AVSS 2f} {CWIRE_VDDB VDDB AVSS 10f}} 6}
test wiring-nets-on-slice {every net of the allowance is a net of the slice} {
    set nets {}
    foreach line [split $unwired \n] {
        if {[regexp {^\.subckt tbstal_slice (.*)$} $line -> ports]} { lappend nets {*}$ports }
        if {[regexp {^x\S+ (.*) \S+$} $line -> used]} { lappend nets {*}$used }
    }
    lmap net [dict keys $::hodal::study::wiring] { if {$net in $nets} continue; set net }
} {}
test wiring-marked {the wired netlist says on its first line that it is a study copy; its other lines are the netlist's as written and the capacitors} {
    set lines [split [string trimright $wired_text \n] \n]
    list [string match "\\* STUDY COPY*" [lindex $lines 0]] \
         [expr {[lsearch -all -inline -not -regexp [lrange $lines 1 end] {^CWIRE_}] eq [split [string trimright $unwired \n] \n]}]
} {1 1}
test wiring-last-line {the wired netlist ends its last line, as the netlist written did} {
    list [string index $unwired end] [string index $wired_text end]
} {{
} {
}}
test wiring-no-slice {a netlist without tbstal_slice fails with one line and is left as it was} {
    set p [put noslice.spice ".subckt other A\n.ends other\n"]
    list {*}[failure {add_wiring $p} "*noslice.spice: no tbstal_slice for the wiring allowance"] [slurp $p]
} {HODAL 1 1 {.subckt other A
.ends other
}}

# --- corners ---
test corners-full {an attempt marked full runs at the 21 corners of the limits file} {
    set c [corners_of {full 1}]
    list [llength $c] [llength [lsort -unique $c]] [expr {[lsort $c] eq [lsort [dict keys [limit_corners]]]}]
} {21 21 1}
test corners-screen {an attempt not marked full runs at the six screening corners, tt among them, all corners of the limits file} {
    set c [corners_of {full 0}]
    list [expr {$c eq $::hodal::study::screen}] [llength [lsort -unique $c]] [expr {"tt" in $c}] \
         [lmap x $c { if {$x in [dict keys [limit_corners]]} continue; set x }]
} {1 6 1 {}}
test corner-vdd {a corner's supply comes from its name; a name without one fails with one line} {
    list [corner_vdd tt] [corner_vdd ss_0v9_m40] [corner_vdd ff_1v1_125] [failure {corner_vdd nokit_fast} "corner 'nokit_fast': no supply in its name"]
} {1.0 0.9 1.1 {HODAL 1 1}}
test corner-vdd-limits {the supply read from each corner's name is the limits file's} {
    set bad {}
    dict for {c vdd} [limit_corners] { if {[corner_vdd $c] != $vdd} { lappend bad "$c [corner_vdd $c] against $vdd" } }
    set bad
} {}
test rail-level-orders {the level is the rail where it is below AVDD less the dropout; above it, AVDD less the dropout is} {
    list [format %.3f [rail_level 0.80 0.05 tt]] [format %.3f [rail_level 0.90 0.05 ss_0v9_m40]] \
         [format %.3f [rail_level 1.00 0.05 ff_1v1_125]] [format %.3f [rail_level 1.00 0.05 tt]]
} {0.800 0.850 1.000 0.950}
test rail-level-no-supply {a corner name without a supply fails with one line} {
    failure {rail_level 0.85 0.05 nokit_fast} "corner 'nokit_fast': no supply in its name"
} {HODAL 1 1}
test rail-level-suffix {a level that the attempts reader takes with a SPICE suffix (900m) reads as 0.9 V or fails; it is never compared as text} {
    lassign [err {rail_level 900m 0.05 tt}] code value
    expr {$code eq "HODAL" || ($code eq "ok" && abs($value - 0.9) < 1e-9)}
} 1
test number-scales {plain and scaled SPICE numbers read as numbers} {
    lmap v {0.85 900m 2p 20k 1e-3 .5} { format %.3e [number $v] }
} {8.500e-01 9.000e-01 2.000e-12 2.000e+04 1.000e-03 5.000e-01}
test number-garbled {a stray letter, a bare scale or an empty value fails} {
    lmap v {1.2x m {} 1..2} { lindex [err {number $v}] 0 }
} {HODAL HODAL HODAL HODAL}

# --- worst corner ---
proc by {args} {
    set d [dict create]
    foreach {c v} $args { dict set d $c tpd tpd $v }
    return $d
}
test worst-corner-max {max picks the greater value and its corner in either order} {
    list [worst_corner [by tt 300 ss_0v9_125 700] tpd tpd max] [worst_corner [by ss_0v9_125 700 tt 300] tpd tpd max]
} {{700 ss_0v9_125} {700 ss_0v9_125}}
test worst-corner-min {min picks the lesser value and its corner in either order} {
    list [worst_corner [by tt 300 ss_0v9_125 700] tpd tpd min] [worst_corner [by ss_0v9_125 700 tt 300] tpd tpd min]
} {{300 tt} {300 tt}}
test worst-corner-bad-order {an order other than max or min fails} {
    lindex [err {worst_corner [by tt 300 ss_0v9_125 700] tpd tpd absmax}] 0
} HODAL

# --- summary ---
# Made-up results of one attempt at CORNERS: every figure meets its row, VDDB 2 mV below its rail.
proc fake {corners {level 0.85} {dropout 0.05} {energy 150}} {
    set one [dict create]
    foreach c $corners {
        dict set one tpd $c [dict create tpd 400 raw 400 edge 0.8 settle 2.0 memory 0.1 ck_rise 130 ck_fall 97 vbl_min 0.33]
        dict set one boost $c [dict create vddb_peak_v 1.40 peak_cmp_v 1.40 peak_rst_v 1.30 winner_end_v 1.00 \
            vddb_edge_v [expr {[rail_level $level $dropout $c] - 0.002}]]
    }
    dict set one energy tt [dict create energy_fj $energy energy_avdd_fj 100 energy_rail_fj 20 energy_drive_fj 25 \
        energy_ck_fj 10 energy_vbl_fj 0.1 energy_tap_fj 0.05 ck_charge_fc 10]
    return $one
}
proc with {one bench corner name value} { dict set one $bench $corner $name $value; return $one }
proc sum {one {level 0.85} {dropout 0.05}} { summary [dict create x $one] x $level $dropout }
set full $::hodal::study::corners
set screen $::hodal::study::screen

test summary-tpd-limit {tpd 600 ps at one corner meets; 600.1 ps misses} {
    set at600 [sum [with [fake $full] tpd ss_0v9_125 tpd 600]]
    set past [sum [with [fake $full] tpd ss_0v9_125 tpd 600.1]]
    list [dict get $at600 tpd_misses] [dict get $at600 meets] [dict get $past tpd_misses] [dict get $past meets] [dict get $past tpd_at]
} {0 1 1 0 ss_0v9_125}
test summary-peak-limit {a peak of 1.5 V at one corner meets; 1.501 V misses} {
    set at15 [sum [with [fake $full] boost sf_1v1_m40 vddb_peak_v 1.5]]
    set past [sum [with [fake $full] boost sf_1v1_m40 vddb_peak_v 1.501]]
    list [dict get $at15 peak_misses] [dict get $at15 meets] [dict get $past peak_misses] [dict get $past meets] [dict get $past peak_at]
} {0 1 1 0 sf_1v1_m40}
test summary-edge-limit {VDDB 9.9 mV below its rail passes the edge rule, 10.1 mV does not, where the level sets the rail (tt) and where the dropout does (ss_0v9_m40)} {
    set out {}
    foreach {c edge} {tt 0.8901 tt 0.8899 ss_0v9_m40 0.8401 ss_0v9_m40 0.8399} {
        lappend out [dict get [sum [with [fake $full 0.90 0.05] boost $c vddb_edge_v $edge] 0.90 0.05] edge_misses]
    }
    set out
} {0 1 0 1}
test summary-edge-worst {the corner where VDDB ends furthest below its rail is found in either order} {
    set out {}
    foreach corners [list $screen [lreverse $screen]] {
        set one [with [fake $corners] boost tt vddb_edge_v [expr {0.85 - 0.005}]]
        set one [with $one boost fs_0v9_125 vddb_edge_v [expr {0.85 - 0.008}]]
        set s [sum $one]
        lappend out [format %.1f [dict get $s edge_short]] [dict get $s edge_at]
    }
    set out
} {8.0 fs_0v9_125 8.0 fs_0v9_125}
test summary-winner-limit {the winner at 1.1 V at tt is within the rule, 1.101 V is not; other corners do not count} {
    list [dict get [sum [with [fake $full] boost tt winner_end_v 1.1]] winner_ok] \
         [dict get [sum [with [fake $full] boost tt winner_end_v 1.101]] winner_ok] \
         [dict get [sum [with [fake $full] boost ss_1v1_m40 winner_end_v 1.3]] winner_ok]
} {1 0 1}
test summary-meets-full-only {an attempt meets only where it ran at all 21 corners} {
    set s [sum [fake $screen]]
    set f [sum [fake $full]]
    list [dict get $s corners] [dict get $s meets] [dict get $f corners] [dict get $f meets]
} {6 0 21 1}
test summary-no-tt {an attempt without a run at tt fails with one line} {
    failure {sum [fake [lrange $screen 1 end]]} "summary: attempt x has no run at tt"
} {HODAL 1 1}

# --- the report's verdict ---
proc attempt {full} { dict create about "made up" sizes {} models {rail_level 0.85 rail_dropout 0.05} bench {} wiring 1 full $full }
# NAME FULL ONE ...: the verdict of the report on these attempts, in this order.
proc verdict {args} {
    set res [dict create]
    set all [dict create]
    foreach {name full one} $args {
        dict set res $name $one
        dict set all $name [attempt $full]
    }
    regexp {\n## Verdict\n\n(.*)$} [report $res $all "a test"] -> v
    return $v
}
# the first N corners of the full list at TPD ps
proc slow {one n tpd} {
    foreach c [lrange $::full 0 [expr {$n - 1}]] { set one [with $one tpd $c tpd $tpd] }
    return $one
}

test verdict-meets-named {an attempt that meets is named, one that misses is not} {
    set v [verdict good 1 [fake $full] bad 1 [slow [fake $full] 2 700]]
    list [string match "good meet tpd and boost_peak at all 21 corners*" $v] [string match "*least energy at tt is good, 150 fJ*" $v] [string match *bad* $v]
} {1 1 0}
test verdict-least-energy {of two that meet, the one with the least energy at tt is named, in either order} {
    set out {}
    foreach order {{thrifty heavy} {heavy thrifty}} {
        set args {}
        foreach name $order { lappend args $name 1 [fake $::full 0.85 0.05 [expr {$name eq "thrifty" ? 120 : 180}]] }
        regexp {least energy at tt is (\S+),} [verdict {*}$args] -> best
        lappend out $best
    }
    set out
} {thrifty thrifty}
test verdict-closest-full {with none meeting, the full attempt with the fewest misses is named, in either order; a screened one without a miss is never named} {
    set runs [dict create near [list 1 [slow [fake $full] 1 700]] far [list 1 [slow [fake $full] 3 700]] screened [list 0 [fake $screen]]]
    set out {}
    foreach order {{near far screened} {screened far near}} {
        set args {}
        foreach name $order { lappend args $name {*}[dict get $runs $name] }
        set v [verdict {*}$args]
        regexp {the closest, [^,]+, is (\S+) \(} $v -> best
        lappend out [string match "No attempt meets*" $v] $best [string match *screened* $v]
    }
    set out
} {1 near 0 1 near 0}
test verdict-closest-tie {with equal misses, the full attempt with the lesser worst tpd is named, in either order} {
    set out {}
    foreach order {{quick slack} {slack quick}} {
        set args {}
        foreach name $order { lappend args $name 1 [slow [fake $::full] 1 [expr {$name eq "quick" ? 650 : 700}]] }
        regexp {the closest, [^,]+, is (\S+) \(} [verdict {*}$args] -> best
        lappend out $best
    }
    set out
} {quick quick}
test verdict-none-full {with only screened attempts, none is named closest} {
    set v [verdict first 0 [fake $screen] second 0 [slow [fake $screen] 1 700]]
    list [string match "*No attempt ran at all 21 corners.*" $v] [string match *closest* $v] [string match *first* $v]
} {1 0 0}

# --- run logs and their figures ---
# A copy of a fixture log where signoff sim leaves a run's log, under each of SUBS.
proc run_log {name bench corner fixture {subs {tt_vcm_0.8}}} {
    foreach sub $subs {
        put [file join $name $bench-$corner spec $bench $sub run.log] [slurp [file join $::fixtures $fixture]]
    }
    file join $::tmp $name
}
proc rounded {row} { dict map {k v} $row { format %.6g $v } }

test figures-tpd {the tpd figures are the worst of both signs: the greatest delay, edge settling and CK edges, the least VDDB and VBL, the memory of greatest magnitude} {
    rounded [figures [run_log logs tpd tt tpd.txt] tpd tt]
} {tpd 371.2 raw 369.04 edge 0.841278 settle 2.41 memory -0.1 ck_rise 130.1 ck_fall 97.1375 vbl_min 0.329714}
test figures-boost {the boost figures of one run} {
    rounded [figures [run_log logs boost tt boost.txt] boost tt]
} {vddb_peak_v 1.3784 peak_cmp_v 1.3784 peak_rst_v 1.30504 winner_end_v 1.20259 vddb_edge_v 0.838784}
test figures-energy {the energy figures of one run} {
    set row [rounded [figures [run_log logs energy tt energy.txt] energy tt]]
    list [dict get $row energy_fj] [dict get $row energy_drive_fj] [dict get $row ck_charge_fc] [dict size $row]
} {236.785 98.4 23.011 8}
test figures-missing-figure {a tpd log without a figure (no ck_rise_ps: CK did not rise) fails with one line} {
    set p [put ckflat.log [regsub -all -line {^ck_rise_ps = .*\n} [slurp [file join $fixtures tpd.txt]] {}]]
    file mkdir [file join $tmp ckflat tpd-tt spec tpd tt_vcm_0.8]
    file copy $p [file join $tmp ckflat tpd-tt spec tpd tt_vcm_0.8 run.log]
    failure {figures [file join $tmp ckflat] tpd tt} "figure ck_rise_ps was not printed"
} {HODAL 1 1}
test figures-unknown-bench {a bench the study does not know fails} {
    failure {figures [run_log logs noise tt tpd.txt] noise tt} "figures: unknown bench 'noise'"
} {HODAL 1 1}
test log-of-missing {a run without its log fails with one line} {
    file mkdir [file join $tmp nolog tpd-tt]
    failure {log_of [file join $tmp nolog] tpd tt} "*tpd-tt: 0 run logs where one was expected*"
} {HODAL 1 1}
test log-of-two {a run with two logs fails with one line} {
    failure {log_of [run_log twologs tpd tt tpd.txt {tt_vcm_0.8 tt_vcm_0.9}] tpd tt} "*tpd-tt: 2 run logs where one was expected*"
} {HODAL 1 1}

# --- the design's sizes ---
test design-sizes-chosen {the design's sizes are those of the chosen attempt: the one marked full whose about starts with "chosen"} {
    set all [attempts [file join $root lib hodal study attempts.tcl]]
    set chosen {}
    dict for {name a} $all {
        if {[dict get $a full] && [string match -nocase chosen* [dict get $a about]]} { lappend chosen $name }
    }
    if {[llength $chosen] != 1} { return [list [llength $chosen] {}] }
    list 1 [size_differences [::hodal::sizes::read [file join $root design tbstal.sizes]] [dict get $all [lindex $chosen 0] sizes]]
} {1 {}}

cleanupTests
