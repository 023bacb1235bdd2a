# Leaf `latch`: M3, M4 on the pair's drains, M5, M6 in an n-well on VDDB, the gates cross-coupled.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::latch {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin latch
    set sp1  [${L}::R m1.sp]
    set sp2  [${L}::R m2.sp]
    set enc  [${L}::max [${L}::R nwell.pdiff.enc] [${L}::R nwell.nsd.enc]]
    set g    [${L}::I [dict get $::hodal::layout::rules grid]]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set vp1  [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    set h1   [expr {$vp1 / 2}]
    set mb   [${L}::I 0.20]

    # gate contacts face the axis, a li spacing apart
    set rM4 [${L}::mkrow $sizes latch M4]; set rM3 [${L}::mkrow $sizes latch M3]
    set rM6 [${L}::mkrow $sizes latch M6]; set rM5 [${L}::mkrow $sizes latch M5]
    set a 0
    foreach r [list $rM4 $rM6] {
        set a [${L}::max $a [expr {[lindex [dict get $r bbox] 2] - [lindex [dict get $r diff] 2] + [${L}::R li.sp] / 2}]]
    }
    set a [expr {$a + [${L}::I 0.40]}]

    # M3, M4: source buses just over the bottom edge
    set y4 [expr {$mb - [lindex [dict get $rM4 bbox] 1]}]
    lassign [${L}::mirrored $rM4 $rM3 1 0 $a $y4] M4 M3
    set s4 [${L}::T $M4 s]
    set ybox [expr {[lindex $s4 1] - $mb}]

    # M5, M6 in the VDDB n-well, clear of the pair's deep n-well (its ring reaches the bottom edge) and
    # of the two crossings over M4's drain bus
    set d4 [${L}::T $M4 d]
    set yb [expr {[lindex $d4 3] + $sp2 + $h1}]
    set yb2 [expr {$yb + $vp1 + 2 * $sp2}]
    set y6 [expr {$ybox + [${L}::R dnwell.nwell.sp] - [${L}::R nwell.dnwell.out] + $enc + 10 * $g}]
    set y6 [${L}::max $y6 [expr {$yb2 + $h1 + $sp2 - [lindex [dict get $rM6 bbox] 1]}]]
    lassign [${L}::mirrored $rM6 $rM5 1 0 $a $y6] M6 M5
    foreach r [list $M3 $M4 $M5 $M6] { ${L}::addrow $r }

    # AOP, AON from the pair: the bus and the strap below joined down to the bottom edge
    set ends [list [lindex $s4 0] [lindex $s4 2]]
    if {[llength $below]} {
        lassign [${L}::span $below AOP metal1 latch] b0 b1
        lappend ends $b0 $b1
    }
    set jr [list [${L}::min {*}$ends] [lindex $s4 1] [${L}::max {*}$ends] [lindex $s4 3]]
    ${L}::leafport AOP bottom metal1 $jr
    ${L}::leafport AON bottom metal1 [${L}::mirror $jr]

    # gate lines: M4's and M6's gates (OUTN) at the right of the axis, M3's and M5's (OUTP) at the left
    set g4 [${L}::T $M4 g]; set g6 [${L}::T $M6 g]
    set gl [list [${L}::max [lindex $g4 0] [lindex $g6 0]] [lindex $g4 1] [${L}::min [lindex $g4 2] [lindex $g6 2]] [lindex $g6 3]]
    ${L}::add metal1 $gl
    ${L}::add metal1 [${L}::mirror $gl]

    # drain lines in metal2: M4's drain bus up to M6's and on to the top edge (OUTP), mirrored (OUTN)
    set d6 [${L}::T $M6 d]
    set dlx [${L}::cx $d6]
    foreach bus [list $d4 $d6] {
        if {$dlx - $h1 < [lindex $bus 0] || $dlx + $h1 > [lindex $bus 2]} {
            ${L}::add metal1 [list [${L}::min [lindex $bus 0] [expr {$dlx - $h1}]] [lindex $bus 1] [${L}::max [lindex $bus 2] [expr {$dlx + $h1}]] [lindex $bus 3]]
            ${L}::add metal1 [${L}::mirror [list [${L}::min [lindex $bus 0] [expr {$dlx - $h1}]] [lindex $bus 1] [${L}::max [lindex $bus 2] [expr {$dlx + $h1}]] [lindex $bus 3]]]
        }
    }
    set shp [concat [${L}::via1 $dlx [${L}::cy $d4]] [${L}::via1 $dlx [${L}::cy $d6]]]
    set dl [list [expr {$dlx - $h1}] [expr {[${L}::cy $d4] - $h1}] [expr {$dlx + $h1}] [lindex $d6 3]]

    # crossings in metal2: the right drain line to the left gate line, and its mirror image higher up
    set glx [expr {-[${L}::cx $gl]}]
    set s6 [${L}::T $M6 s]
    set cross [concat [${L}::via1 $glx $yb] [list [list metal2 [list [expr {$glx - $h1}] [expr {$yb - $h1}] [lindex $dl 2] [expr {$yb + $h1}]]]]]
    ${L}::adds $shp
    ${L}::adds $cross
    ${L}::adds [${L}::mirror_shapes [concat $shp [${L}::shift_shapes $cross 0 [expr {$yb2 - $yb}]]]]
    ${L}::leafport OUTP top metal2 $dl
    ${L}::leafport OUTN top metal2 [${L}::mirror $dl]

    # VDDB: M5's and M6's source buses joined in metal2 across the axis, the n-well tap at the axis
    set vx [expr {[lindex $s6 0] + $h1}]
    ${L}::adds [concat [${L}::via1 $vx [${L}::cy $s6]] [${L}::via1 [expr {-$vx}] [${L}::cy $s6]]]
    ${L}::add metal2 [list [expr {-$vx - $h1}] [lindex $s6 1] [expr {$vx + $h1}] [lindex $s6 3]]
    set tyv [${L}::max $y6 [expr {[lindex $g6 3] + $sp1}]]
    set tV [${L}::tap_at nsd VDDB [expr {-$tapH / 2}] $tyv]
    ${L}::adds [dict get $tV shapes]
    set tvm [${L}::T $tV m]
    ${L}::adds [${L}::via1 0 [${L}::cy $tvm]]
    ${L}::add metal2 [list [expr {-$h1}] [lindex $s6 1] $h1 [expr {[${L}::cy $tvm] + $h1}]]
    set nw [${L}::well_over [list $M5 $M6] [list $tV]]
    ${L}::add nwell $nw

    # AVSS taps over M3's and M4's drain buses, outside the crossings
    set tA [${L}::tap_at psd AVSS [lindex [${L}::D $M4] 0] [expr {[lindex $d4 3] + $sp1}]]
    ${L}::adds [dict get $tA shapes]
    ${L}::adds [${L}::mirror_shapes [dict get $tA shapes]]

    # AOP and AON on to the top edge for the reset pMOS, outside the rows
    set xo [expr {[${L}::max [lindex [${L}::B $M4] 2] [lindex [${L}::B $M6] 2] [lindex $dl 2]] + $sp2 + $h1}]
    set xv [expr {[lindex $s4 2] - $h1}]
    set up [concat [${L}::via1 $xv [${L}::cy $s4]] \
        [list [list metal2 [list [expr {$xv - $h1}] [expr {[${L}::cy $s4] - $h1}] [expr {$xo + $h1}] [expr {[${L}::cy $s4] + $h1}]]]]]
    ${L}::adds $up
    ${L}::adds [${L}::mirror_shapes $up]
    set ar [list [expr {$xo - $h1}] [expr {[${L}::cy $s4] - $h1}] [expr {$xo + $h1}] [lindex $d6 3]]
    ${L}::leafport AOP top metal2 $ar
    ${L}::leafport AON top metal2 [${L}::mirror $ar]

    # side ports: VDDB from M5's source bus, AVSS from the left tap
    set s5 [${L}::T $M5 s]
    ${L}::side_port VDDB left [expr {[lindex $s5 0] + $h1}] [${L}::cy $s5]
    set m [${L}::mirror [${L}::T $tA m]]
    ${L}::side_port AVSS left [${L}::cx $m] [${L}::cy $m]

    # the top edge clear of the n-well by half the n-well spacing
    set top [expr {[lindex $nw 3] + [${L}::R nwell.sp] / 2 + 2 * $g - [lindex $d6 3]}]
    ${L}::finish [list [${L}::I 0.14] $mb [${L}::I 0.14] [${L}::max $top 0]]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::latch [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save latch
    }
}
