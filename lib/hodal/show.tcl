# Prints a sizes file and the lean-boost study's figures of the same circuit (`make`).
set here [file dirname [file normalize [info script]]]
source [file join $here study_lean.tcl]

namespace eval ::hodal::show {}

# The `.param NAME = VALUE` values of a models file.
proc ::hodal::show::params {path} {
    set out {}
    foreach line [split [::hodal::study::slurp $path] \n] {
        if {[regexp {^\.param\s+([a-z][a-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} { dict set out $name $value }
    }
    return $out
}

proc ::hodal::show::same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} { return [expr {double($a) == double($b)}] }
    expr {$a eq $b}
}

# Whether two sizes dicts draw the same devices.
proc ::hodal::show::same_sizes {a b} {
    set da [dict get $a devices]
    set db [dict get $b devices]
    if {[lsort [dict keys $da]] ne [lsort [dict keys $db]]} { return 0 }
    dict for {name d} $da {
        set e [dict get $db $name]
        if {[lsort [dict keys $d]] ne [lsort [dict keys $e]]} { return 0 }
        dict for {k v} $d {
            if {![same_value $v [dict get $e $k]]} { return 0 }
        }
    }
    return 1
}

# The attempts that ran this circuit: these sizes, the models file's own parameters, the decks unedited.
# Those run at all 21 corners come first.
proc ::hodal::show::matches {sizes models attempts} {
    set have [params $models]
    set full {}
    set screened {}
    dict for {name a} $attempts {
        if {![same_sizes $sizes [dict get $a sizes]]} continue
        if {[llength [dict get $a bench]]} continue
        set ok 1
        dict for {p v} [dict get $a models] {
            if {![dict exists $have $p] || ![same_value $v [dict get $have $p]]} { set ok 0 }
        }
        if {!$ok} continue
        if {[dict get $a full]} { lappend full $name } else { lappend screened $name }
    }
    concat $full $screened
}

proc ::hodal::show::main {argv} {
    if {[llength $argv] != 3} { ::hodal::sizes::fail "usage: tclsh lib/hodal/show.tcl SIZES STUDY.md MODELS" }
    lassign $argv sizes_path study models
    set s [::hodal::sizes::read $sizes_path]
    if {![file readable $study]} { ::hodal::sizes::fail "$study: no study report (run `make study`)" }
    if {![file readable $models]} { ::hodal::sizes::fail "$models: cannot read the bench models" }
    set attempts [::hodal::study::attempts [file join [file dirname [file normalize [info script]]] study attempts.tcl]]

    # the report's run line and front table
    set run ""
    set head {}
    set rows {}
    set front 0
    foreach line [split [::hodal::study::slurp $study] \n] {
        if {[string match "Run:*" $line] && $run eq ""} { set run $line }
        if {$line eq "## Front"} { set front 1; continue }
        if {$front && [string match "## *" $line]} break
        if {$front && [string match "|*" $line]} {
            set name [string trim [lindex [split $line |] 1]]
            if {$name eq "attempt"} { set head $line; continue }
            if {[regexp {^-+$} $name]} continue
            dict set rows $name $line
        }
    }
    if {$run eq "" || $head eq "" || ![dict size $rows]} { ::hodal::sizes::fail "$study: no run line or front table" }
    set names [matches $s $models $attempts]
    set name [lindex $names 0]
    if {$name ne "" && ![dict exists $rows $name]} { ::hodal::sizes::fail "$study: attempt $name has these sizes but no row in the front table (run `make study`)" }

    puts "Sizes of [dict get $s cell] ($sizes_path):"
    puts [format "  %-5s %-14s %8s %6s %4s" device model "w um" "l um" m]
    dict for {dev d} [dict get $s devices] {
        puts [format "  %-5s %-14s %8s %6s %4s" $dev [dict get $d model] [dict get $d w] [dict get $d l] [expr {[dict exists $d m] ? [dict get $d m] : "-"}]]
    }

    puts "\nLean-boost study ($study):"
    if {$name eq ""} {
        puts "  No attempt ran these sizes with these bench models, so no study figure belongs to them."
        return
    }
    # the run line up to its date: the report wraps the sentences after it
    regexp {^Run:.*?[0-9]{4}-[0-9]{2}-[0-9]{2}\.} $run run
    puts "  $run"
    puts "  The attempt $name has these sizes and bench models."
    puts "  $head"
    puts "  [dict get $rows $name]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::hodal::show::main $argv} msg]} {
        puts stderr "show: [lindex [split $msg \n] 0]"
        exit 1
    }
}
