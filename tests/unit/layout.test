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

cleanupTests
