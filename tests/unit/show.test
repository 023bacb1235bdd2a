# Unit tests of the main job's print-out (tcltest).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
set tmp [file join $root build tests unit-show]
file delete -force $tmp
file mkdir $tmp
cd $root

proc put {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc show {sizes {study docs/study-lean-boost.md} {models benches/models.sp}} {
    if {[catch {exec tclsh lib/hodal/show.tcl $sizes $study $models 2>@1} out]} {
        return [list fail [regsub {\nchild process exited abnormally$} $out {}]]
    }
    return [list ok $out]
}
# the attempts' rows that a print-out holds
proc rows {out} { regexp -all -inline -line {^  \| [a-z0-9-]+ \| [0-9]+ \|} $out }
set sizes [slurp design/tbstal.sizes]
set models [slurp benches/models.sp]

test show-this-circuit {the committed sizes print the one attempt that ran them, cut3, at all 21 corners} -body {
    lassign [show design/tbstal.sizes] code out
    list $code [rows $out]
} -result {ok {{  | cut3 | 21 |}}}

test show-other-sizes {sizes that no attempt ran print no study figure} -body {
    set p [put mt38.sizes [string map {"MT {model nfet_01v8_lvt w 1.00 l 0.15 m 40}" "MT {model nfet_01v8_lvt w 1.00 l 0.15 m 38}"} $sizes]]
    if {[slurp $p] eq $sizes} { error "the edit did not apply" }
    lassign [show $p] code out
    list $code [rows $out] [regexp {[0-9]+ ps|[0-9]+ fJ|worst} $out] [string match "*No attempt ran these sizes*" $out]
} -result {ok {} 0 1}

test show-other-models {the committed sizes with another clock driver in the bench models print no study figure} -body {
    set p [put models60.sp [string map {".param drive_wp = 120" ".param drive_wp = 60"} $models]]
    if {[slurp $p] eq $models} { error "the edit did not apply" }
    lassign [show design/tbstal.sizes docs/study-lean-boost.md $p] code out
    list $code [rows $out]
} -result {ok {}}

test show-full-first {sizes that a screened attempt (b7-cb60-xv60-l06) and a full one (cut3-l06) both ran print the full one} -body {
    set p [put l06.sizes [string map {"MSW {model pfet_01v8_lvt w 1.00 l 0.50 m 48}" "MSW {model pfet_01v8_lvt w 1.00 l 0.60 m 48}"} $sizes]]
    if {[slurp $p] eq $sizes} { error "the edit did not apply" }
    lassign [show $p] code out
    list $code [rows $out]
} -result {ok {{  | cut3-l06 | 21 |}}}

test show-no-report {a missing study report fails with one line} -body {
    lassign [show design/tbstal.sizes [file join $tmp none.md]] code out
    list $code [llength [split $out \n]] [string match "show: *no study report*" $out]
} -result {fail 1 1}

test show-garbled-report {a report without its front table fails with one line} -body {
    set p [put garbled.md "# Lean-boost study\n\nRun: something at commit abc, 2026-12-24.\n\n## Verdict\n"]
    lassign [show design/tbstal.sizes $p] code out
    list $code [llength [split $out \n]] [string match "show: *no run line or front table*" $out]
} -result {fail 1 1}

test show-bad-sizes {a sizes file that does not read fails with one line} -body {
    lassign [show [put bad.sizes "cell tbstal_slice devices \{ M1"]] code out
    list $code [llength [split $out \n]]
} -result {fail 1}

# the choice itself, on attempts made up here, in both orders
source lib/hodal/show.tcl
test show-full-first-either-order {a full attempt comes before a screened one of the same sizes, whichever is listed first} -body {
    set s [::hodal::sizes::read design/tbstal.sizes]
    set screened [dict create sizes $s bench {} models {} full 0]
    set full [dict create sizes $s bench {} models {} full 1]
    set other [dict create sizes [dict set s devices MT m 38] bench {} models {} full 1]
    set s [::hodal::sizes::read design/tbstal.sizes]
    list [::hodal::show::matches $s benches/models.sp [dict create a-screened $screened b-full $full c-other $other]] \
         [::hodal::show::matches $s benches/models.sp [dict create b-full $full a-screened $screened c-other $other]]
} -result {{b-full a-screened} {b-full a-screened}}

cleanupTests
