# Prints a sizes file and the lean-boost study's verdict (`make`).
set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
if {[llength $argv] != 2} { puts stderr "usage: tclsh lib/hodal/show.tcl SIZES STUDY.md"; exit 2 }
lassign $argv sizes study
if {[catch {::hodal::sizes::read $sizes} s]} { puts stderr "show: $s"; exit 1 }
puts "Sizes of [dict get $s cell] ($sizes):"
puts [format "  %-5s %-14s %8s %6s %4s" device model "w um" "l um" m]
dict for {name d} [dict get $s devices] {
    puts [format "  %-5s %-14s %8s %6s %4s" $name [dict get $d model] [dict get $d w] [dict get $d l] [expr {[dict exists $d m] ? [dict get $d m] : "-"}]]
}
if {![file readable $study]} { puts stderr "show: $study: no study report (run `make study`)"; exit 1 }
set f [open $study]; set t [read $f]; close $f
puts "\nLean-boost study ($study):"
set verdict 0
if {![string match "*## Verdict*" $t]} { puts stderr "show: $study: no verdict section"; exit 1 }
foreach line [split $t \n] {
    if {[string match "## Verdict*" $line]} { set verdict 1; continue }
    if {[string match "Run:*" $line] || ($verdict && $line ne "")} {
        puts "  [string trimleft $line #]"
    }
}
