# Unit tests of the layout's plain-Tcl procedures (no Magic needed).
package require tcltest
namespace import ::tcltest::*
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root layout lib.tcl]
namespace eval ::hodal::layout { namespace export * }

test overlap-touching {boxes that share an edge do not overlap} {
    ::hodal::layout::overlap_pair {tail {0 0 10 5} inpair {0 5 10 9}}
} {}
test overlap-one-unit {boxes one unit into each other overlap, named in order} {
    ::hodal::layout::overlap_pair {tail {0 0 10 5} inpair {0 4 10 9}}
} {inpair tail}
test overlap-other-order {the same boxes listed the other way round} {
    ::hodal::layout::overlap_pair {inpair {0 4 10 9} tail {0 0 10 5}}
} {inpair tail}
test overlap-side {side by side, one unit apart, then one unit over} {
    list [::hodal::layout::overlap_pair {a {0 0 10 10} b {11 0 20 10}}] \
         [::hodal::layout::overlap_pair {a {0 0 10 10} b {9 0 20 10}}]
} {{} {a b}}
test overlap-three {of three boxes, the pair that overlaps} {
    ::hodal::layout::overlap_pair {a {0 0 10 10} b {0 10 10 20} c {5 15 8 30}}
} {b c}
test span-missing {a net the leaf below does not bring fails with one line naming it} -body {
    ::hodal::layout::span {{TAIL metal1 -100 100}} AOP metal1 latch
} -returnCodes error -result {latch: the leaf below brings no AOP on metal1 to its top edge}
test span-wrong-layer {the right net on another layer fails too} -body {
    ::hodal::layout::span {{AOP metal2 -100 100}} AOP metal1 latch
} -returnCodes error -result {latch: the leaf below brings no AOP on metal1 to its top edge}
test span-found {the span of the net on its layer} {
    ::hodal::layout::span {{TAIL metal1 -100 100} {AOP metal1 20 40}} AOP metal1 latch
} {20 40}
test wire-diagonal {a wire neither horizontal nor vertical fails} -body {
    ::hodal::layout::wire metal2 0 0 10 10 40
} -returnCodes error -match glob -result {wire on metal2 from 0 0 to 10 10 is neither*}
test wire-vertical {a vertical wire runs w/2 past each end} {
    ::hodal::layout::wire metal2 10 0 10 100 40
} {metal2 {-10 -20 30 120}}
test grid-off {a value off the drawing grid fails} -body {
    ::hodal::layout::I 0.0012 test
} -returnCodes error -match glob -result {test: 0.0012 um is off the 0.005 um drawing grid}

# tracks: each case starts a leaf of its own
proc lines_of {shapes} { lmap s [lsearch -all -inline -index 0 $shapes metal2] { lindex $s 1 } }
test tracks-apart {two nets' lines a line pitch apart stay where they are asked} {
    ::hodal::layout::begin tail
    set p [::hodal::layout::line_pitch]
    ::hodal::layout::tracks {A B} 1000 [list [list A fix 0 0 {} {} X] [list B fix $p 0 {} {} Y]]
    llength [lsearch -all -index 0 [dict get $::hodal::layout::acc shapes] via2]
} 2
test tracks-one-unit-close {a bus line one unit inside the pitch of a fixed line moves along its bus} {
    ::hodal::layout::begin tail
    set p [::hodal::layout::line_pitch]
    set bus [list -400 -32 400 32]
    ::hodal::layout::tracks {A B} 1000 [list [list A fix 0 0 {} {} X] [list B d [expr {$p - 1}] 0 $bus {} Y]]
    set xs [lmap r [lines_of [dict get $::hodal::layout::acc shapes]] { expr {([lindex $r 0] + [lindex $r 2]) / 2} }]
    expr {[::tcl::mathfunc::max {*}[lmap x $xs { expr {abs($x)} }]] >= $p}
} 1
test tracks-both-orders {the same two points listed the other way round are placed alike} {
    set got {}
    set p [::hodal::layout::line_pitch]
    set bus [list -400 -32 400 32]
    foreach pts [list [list [list A fix 0 0 {} {} X] [list B d 10 0 $bus {} Y]] [list [list B d 10 0 $bus {} Y] [list A fix 0 0 {} {} X]]] {
        ::hodal::layout::begin tail
        ::hodal::layout::tracks {A B} 1000 $pts
        lappend got [lsort [lmap r [lines_of [dict get $::hodal::layout::acc shapes]] { lindex $r 0 }]]
    }
    expr {[lindex $got 0] eq [lindex $got 1]}
} 1
test tracks-no-room {a fixed line too close to another net's fails with one line naming the device} -body {
    ::hodal::layout::begin tail
    ::hodal::layout::tracks {A B} 1000 [list [list A fix 0 0 {} {} MX] [list B fix 10 0 {} {} MY]]
} -returnCodes error -match glob -result {tracks: no room for MY's B line at *met2.2*}
test tracks-unknown-net {a point on a net without a track fails} -body {
    ::hodal::layout::begin tail
    ::hodal::layout::tracks {A} 1000 [list [list C fix 0 0 {} {} MX]]
} -returnCodes error -result {tracks: no track for net C}
test tracks-empty-track {a track with no terminal fails} -body {
    ::hodal::layout::begin tail
    ::hodal::layout::tracks {A B} 1000 [list [list A fix 0 0 {} {} MX]]
} -returnCodes error -result {tracks: net B has no terminal}
test overlap-garbled {a box that is not four numbers fails} -body {
    ::hodal::layout::overlap_pair {a {0 0 10} b {0 0 10 10}}
} -returnCodes error -result {slice: the box of a is not four whole numbers: 0 0 10}

cleanupTests
