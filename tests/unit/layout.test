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

# the capacitors laid over the stack's foot; units are the drawing's internal ones
test near-gap-edge {rectangles exactly a gap apart are not near, one unit closer they are, in both orders} {
    list [::hodal::layout::near {0 0 10 10} {10 20 20 30} 10] [::hodal::layout::near {0 0 10 10} {10 19 20 30} 10] \
         [::hodal::layout::near {10 19 20 30} {0 0 10 10} 10] [::hodal::layout::near {0 0 10 10} {19 0 30 10} 10]
} {0 1 1 1}
test overlay-start {with nothing above within the gap the overlay stays at its start} {
    ::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{reset {50 400 90 420}}} 0
} {0 {}}
test overlay-lowered {metal3 above comes down to the gap: the overlay is lowered by the shortfall, to the unit} {
    list [::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{reset {50 368 90 380}}} 0] \
         [::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{reset {50 367 90 380}}} 0]
} {{0 {}} {-1 {}}}
test overlay-lowest-binds {of two rects above, the lower binds, whichever comes first} {
    list [lindex [::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{reset {50 340 90 380}} {latch {50 300 90 320}}} 0] 0] \
         [lindex [::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{latch {50 300 90 320}} {reset {50 340 90 380}}} 0] 0]
} {-68 -68}
test overlay-each-shape-gap {each shape keeps its own gap: metal3 80 units clear of a plate, capm nearer} {
    lindex [::hodal::layout::overlay_dy cb {{268 {10 10 90 90}} {80 {0 0 100 100}}} {{reset {50 300 90 320}}} 0] 0
} -58
test overlay-beside {metal3 beside the overlay, more than the gap off in x, does not lower it} {
    ::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{reset {369 50 400 380}}} 0
} {0 {}}
test overlay-inside {metal3 inside the overlay's span lowers it below that metal3} {
    ::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{tail {40 40 60 60}}} 0
} {-328 {}}
test overlay-blocked {lowered onto metal3 further down, the overlay gives no offset and names that metal3} {
    ::hodal::layout::overlay_dy cb {{268 {0 0 100 100}}} {{inpair {40 -600 60 -500}} {tail {40 40 60 60}}} 0
} {{} {cb would come within 1.340 um of metal3 of inpair at 0.200 -3.000 0.300 -2.500 um}}
test side-port-layers {a side port on metal2 stops its stack at metal2; another layer fails} {
    ::hodal::layout::begin tail
    ::hodal::layout::side_port CK right 0 0 metal2
    set layers [lsort -unique [lmap s [dict get $::hodal::layout::acc shapes] { lindex $s 0 }]]
    list $layers [lindex [dict get $::hodal::layout::acc ports] 0 2] \
        [catch {::hodal::layout::side_port CK right 0 0 metal4} msg] $msg
} {{metal1 metal2 via1} metal2 1 {port CK: a side port on metal4, not metal2 or metal3}}

# CK on CB's plate, planned without drawing; sizes in um, the plate 6 um square at the origin
source [file join $root layout slice.tcl]
proc um {args} { lmap v $args { ::hodal::layout::I $v } }
proc placed_for {tail_y reset_x avdd_y {extra {}}} {
    set p [dict create \
        cb    [dict create dy 0 box [um -1 -1 7 7] ports [list [list CK over metal3 [um 0 0 6 6]]] metal3 {}] \
        tail  [dict create dy 0 box [um -4 0 4 2] ports [list [list CK right metal2 [um 3 [expr {$tail_y - 0.15}] 4 [expr {$tail_y + 0.15}]]]] metal3 {}] \
        reset [dict create dy 0 box [um -4 7 12 10] ports [list [list CK over metal3 [um [expr {$reset_x - 0.15}] 8.5 [expr {$reset_x + 0.15}] 8.8]]] \
                  metal3 [list [um -4 $avdd_y 12 [expr {$avdd_y + 0.3}]]]]]
    if {[llength $extra]} { dict set p inpair [dict create dy 0 box [um -8 2 -6 4] ports [list $extra] metal3 {}] }
    return $p
}
test ck-plan-spine {the plate grows up to a wide-metal spacing under the reset's metal3 and right past the via2} {
    lassign [::hodal::layout::slice::ck_plan [placed_for 1.0 3.0 7.7]] shapes grown why
    list [lmap v $grown { ::hodal::layout::um $v }] $why [llength [lsearch -all -index 0 $shapes via3]] [llength [lsearch -all -index 0 $shapes via2]]
} {{0.000 0.000 6.350 7.300} {} 2 1}
test ck-plan-tail-beside {a tail whose CK is level with no part of the plate leaves CK to a trunk} {
    lindex [::hodal::layout::slice::ck_plan [placed_for -0.5 3.0 7.7]] 2
} {the tail's CK at -0.500 um is beside no part of CB's plate}
test ck-plan-reset-beside {a reset whose CK stack is beside the plate leaves CK to a trunk} {
    lindex [::hodal::layout::slice::ck_plan [placed_for 1.0 9.0 7.7]] 2
} {the reset's CK at 9.000 um lies beside CB's plate, not over it}
test ck-plan-no-room {metal3 so low over the plate that the via3 would meet CB's top plate leaves CK to a trunk} {
    lindex [::hodal::layout::slice::ck_plan [placed_for 1.0 3.0 6.9]] 2
} {no room for a via3 between CB and the metal3 at 6.900 um}
test ck-plan-port-runs-on {another leaf's port runs on to its trunk: to the right it crosses the plate, to the left it does not} {
    list [lindex [::hodal::layout::slice::ck_plan [placed_for 1.0 3.0 7.7 [list VCALN right metal3 [um -7 6.2 -6 6.5]]]] 2] \
         [lindex [::hodal::layout::slice::ck_plan [placed_for 1.0 3.0 7.7 [list VCALP left metal3 [um -7 6.2 -6 6.5]]]] 2]
} {{metal3 of inpair at y 6.200 to 6.500 um lies within 0.400 um of CB's plate} {}}

# leaf plans and checks that run before any drawing, on the project's sizes
source [file join $root layout leaf latch.tcl]
source [file join $root layout leaf cb.tcl]
source [file join $root layout leaf reset.tcl]
set sizes [::hodal::sizes::read [file join $root design tbstal.sizes]]
proc rule {key} { ::hodal::layout::R $key }

test latch-plan-ring {the latch's deep n-well starts a ring's outer overlap over the box's bottom edge} {
    lindex [dict get [::hodal::layout::leaf::latch_plan $sizes] dnwell] 1
} [rule nwell.dnwell.out]
test latch-plan-mirror {M3 is M4's mirror image about the axis} {
    set p [::hodal::layout::leaf::latch_plan $sizes]
    expr {[::hodal::layout::mirror [dict get $p M4 diff]] eq [dict get $p M3 diff]}
} 1
test latch-plan-narrow {M3 and M4 at w 0.42 um: the island an n-well spacing tall, the deep n-well dnwell.2 tall} {
    set s $sizes
    foreach d {M3 M4} { dict set s devices $d w 0.42 }
    set p [::hodal::layout::leaf::latch_plan $s]
    lassign [dict get $p island] - y0 - y1
    lassign [dict get $p dnwell] - d0 - d1
    list [expr {$y1 - $y0 >= [rule nwell.sp]}] [expr {$d1 - $d0 >= [rule dnwell.w]}]
} {1 1}
test latch-plan-unlike {M3 sized unlike M4 fails naming both} -body {
    set s $sizes
    dict set s devices M3 m 3
    ::hodal::layout::leaf::latch_plan $s
} -returnCodes error -result {M3 is not sized like M4, its mirror image in the layout}
test cb-capm-min {a MIM side under capm.1 stops with one line naming the device and the rule} -body {
    set s $sizes
    dict set s devices XV w 0.42
    ::hodal::layout::leaf::cb $s
} -returnCodes error -result {cb: XV w 0.42 um is below the MIM's least side of 1.000 um (capm.1)}

# MSW over the next sizes' likely range, and the latch-up check it must pass
proc msw_at {m l} {
    set s $::sizes
    dict set s devices MSW m $m
    dict set s devices MSW l $l
    return $s
}
proc fingers {row} { llength [lsearch -all -index 0 [dict get $row shapes] pfetlvt] }
test msw-split {MSW in two rows, the lower one with the odd finger; one finger is one row} {
    lmap ml {{1 0.35} {6 0.35} {24 0.35} {29 0.50} {36 0.50}} {
        lmap r [::hodal::layout::leaf::msw_plan [msw_at {*}$ml] 0 0] { fingers $r }
    }
} {1 {3 3} {12 12} {15 14} {18 18}}
test msw-facing {the upper row's drain bus lies on the lower row's, so one tap strip joins both} {
    set rows [::hodal::layout::leaf::msw_plan [msw_at 36 0.50] 0 0]
    lassign $rows lo up
    set t [::hodal::layout::leaf::msw_tap $rows 0]
    list [expr {[lindex [::hodal::layout::T $lo d] 3] == [lindex [::hodal::layout::T $up d] 1]}] \
        [expr {[::hodal::layout::cy [::hodal::layout::T $t m]] == [lindex [::hodal::layout::T $lo d] 3]}]
} {1 1}
proc msw_latchup {m l} {
    set rows [::hodal::layout::leaf::msw_plan [msw_at $m $l] 0 0]
    ::hodal::layout::begin reset
    foreach r $rows { ::hodal::layout::addrow $r }
    set t [::hodal::layout::leaf::msw_tap $rows [lindex [::hodal::layout::D [lindex $rows 0]] 2]]
    ::hodal::layout::adds [dict get $t shapes]
    ::hodal::layout::add nwell [::hodal::layout::well_over $rows [list $t]]
    ::hodal::layout::lu_check reset
}
test msw-latchup-range {every corner of MSW within LU.3 of its tap strip over the range} {
    lmap ml {{24 0.35} {24 0.50} {36 0.35} {36 0.50} {48 0.50}} { msw_latchup {*}$ml }
} {{} {} {} {} {}}

# latch-up: a pMOS diffusion 100 units square, its far corner d units from a tap in its n-well
proc lu_case {taps {wells {{-200 -200 20000 300}}}} {
    ::hodal::layout::begin reset
    dict lappend ::hodal::layout::acc pdiffs [list MX {0 0 100 100}]
    foreach w $wells { ::hodal::layout::add nwell $w }
    foreach t $taps { ::hodal::layout::add nsubdiff $t }
    ::hodal::layout::lu_check reset
}
set reach [rule lu.ntap.dist]
test lu-inside {a far corner one unit inside LU.3 passes} {
    lu_case [list [list [expr {$reach - 1}] 0 [expr {$reach + 82}] 100]]
} {}
test lu-past {a far corner just at LU.3 fails naming the device and the rule} -body {
    lu_case [list [list $reach 0 [expr {$reach + 82}] 100]]
} -returnCodes error -result {reset: MX reaches 15.000 um from its n-well tap, past the 15.000 um of LU.3 (too many fingers for one tap)}
test lu-nearest-both-orders {of two taps, the nearer one counts, in either order} {
    set near {150 0 232 100}
    set far [list [expr {2 * $reach}] 0 [expr {2 * $reach + 82}] 100]
    list [lu_case [list $near $far]] [lu_case [list $far $near]]
} {{} {}}
test lu-other-well {a tap in another n-well does not count} -body {
    lu_case {{150 0 232 100}} {{-200 -200 120 300} {140 -200 400 300}}
} -returnCodes error -result {reset: MX reaches no n-well tap, past the 15.000 um of LU.3 (too many fingers for one tap)}

# latch-up: an nMOS diffusion 100 units square in a deep n-well, its far corner d units from a p-well tap
proc lu_deep_case {taps {deep {{-200 -200 20000 300}}}} {
    ::hodal::layout::begin inpair
    dict lappend ::hodal::layout::acc ndiffs [list MN {0 0 100 100}]
    foreach d $deep { ::hodal::layout::add dnwell $d }
    foreach t $taps { ::hodal::layout::add psubdiff $t }
    ::hodal::layout::lu_check inpair
}
set preach [rule lu.ptap.dist]
test lu-deep-inside {an nMOS far corner one unit inside LU.2.1 passes} {
    lu_deep_case [list [list [expr {$preach - 1}] 0 [expr {$preach + 82}] 100]]
} {}
test lu-deep-past {an nMOS far corner just at LU.2.1 fails naming the device and the rule} -body {
    lu_deep_case [list [list $preach 0 [expr {$preach + 82}] 100]]
} -returnCodes error -result {inpair: MN reaches 15.000 um from its p-well tap, past the 15.000 um of LU.2.1 (too many fingers for one tap)}
test lu-deep-nearest-both-orders {of two p-well taps, the nearer one counts, in either order} {
    set near {150 0 232 100}
    set far [list [expr {2 * $preach}] 0 [expr {2 * $preach + 82}] 100]
    list [lu_deep_case [list $near $far]] [lu_deep_case [list $far $near]]
} {{} {}}
test lu-deep-other-well {a p-well tap in another deep n-well does not count} -body {
    lu_deep_case {{150 0 232 100}} {{-200 -200 120 300} {140 -200 400 300}}
} -returnCodes error -result {inpair: MN reaches no p-well tap, past the 15.000 um of LU.2.1 (too many fingers for one tap)}
test lu-deep-substrate {an nMOS outside every deep n-well is left to the substrate's taps} {
    lu_deep_case {} {{1000 1000 2000 2000}}
} {}

cleanupTests
