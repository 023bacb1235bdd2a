# Leaf `latch`: M3 and M4 on a VBL p-well island in a deep n-well, M5 and M6 in a VDDB n-well beside it.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# M3, M4, the island and the deep n-well, with the box's bottom edge at y = 0 on the ring's outer edge.
# The reset leaf below reads the deep n-well from here to keep MSW's n-well clear of it.
proc ::hodal::layout::leaf::latch_plan {sizes} {
    set L ::hodal::layout
    set ndn  [${L}::R ndiff.nwell.sp]
    set din  [${L}::R nwell.dnwell.in]
    set dout [${L}::R nwell.dnwell.out]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set rM4 [${L}::mkrow $sizes latch M4]
    set rM3 [${L}::mkrow $sizes latch M3]

    # gate contacts face the axis, 0.4 um further apart than a li spacing
    set a [expr {[lindex [dict get $rM4 bbox] 2] - [lindex [dict get $rM4 diff] 2] + [${L}::R li.sp] / 2 + [${L}::I 0.40]}]
    set iy0 [expr {$dout + $din}]
    set yd [expr {$iy0 + $ndn}]
    lassign [${L}::mirrored $rM4 $rM3 1 0 $a $yd] M4 M3
    set W [${L}::height [${L}::D $M4]]

    # island taps at the outer ends, the island an n-well spacing tall at least
    set tx0 [expr {[lindex [${L}::D $M4] 2] + [${L}::R diff.sp]}]
    set ty0 [expr {$yd + ($W - $tapH) / 2}]
    set ix1 [${L}::max [expr {$tx0 + $tapH + [${L}::R psd.nwell.sp]}] [expr {[lindex [${L}::D $M4] 2] + $ndn}]]
    set iy1 [${L}::max [expr {$yd + $W + $ndn}] [expr {$iy0 + [${L}::R nwell.sp]}]]
    set dn [list [expr {-$ix1 - $din}] $dout [expr {$ix1 + $din}] [expr {$iy1 + $din}]]
    if {[${L}::height $dn] < [${L}::R dnwell.w]} {
        lset dn 3 [expr {[lindex $dn 1] + [${L}::R dnwell.w]}]
        set iy1 [expr {[lindex $dn 3] - $din}]
    }
    dict create M3 $M3 M4 $M4 yd $yd tap [list $tx0 $ty0] island [list [expr {-$ix1}] $iy0 $ix1 $iy1] dnwell $dn
}

proc ::hodal::layout::leaf::latch {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin latch
    set sp2  [${L}::R m2.sp]
    set enc  [${L}::max [${L}::R nwell.pdiff.enc] [${L}::R nwell.nsd.enc]]
    set dout [${L}::R nwell.dnwell.out]
    set dsp  [${L}::R diff.sp]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set vp1  [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    set h1   [expr {$vp1 / 2}]
    set pitch [expr {$vp1 + $sp2}]
    set m3a  [${L}::area_side m3.area]

    # M3, M4 and their island
    set p [latch_plan $sizes]
    set M3 [dict get $p M3]
    set M4 [dict get $p M4]
    set yd [dict get $p yd]
    ${L}::addrow $M3
    ${L}::addrow $M4
    lassign [dict get $p tap] tx0 ty0
    set tR [${L}::tap_at psd VBL $tx0 $ty0]
    set tL [${L}::tap_at psd VBL [expr {-$tx0 - $tapH}] $ty0]
    ${L}::adds [dict get $tR shapes]
    ${L}::adds [dict get $tL shapes]

    # deep n-well and its AVDD ring
    lassign [dict get $p island] ix0 iy0 ix1 iy1
    set dn [dict get $p dnwell]
    ${L}::add dnwell $dn
    lassign [${L}::grow $dn $dout] rx0 ry0 rx1 ry1
    foreach r [list [list $rx0 $ry0 $rx1 $iy0] [list $rx0 $iy1 $rx1 $ry1] [list $rx0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $rx1 $iy1]] {
        ${L}::add nwell $r
    }

    # M6 and M5 right of the ring in one VDDB n-well a deep n-well clearance out. The reset's n-well may
    # reach the bottom edge under them, so their well stays an n-well spacing over it.
    set xw [expr {[lindex $dn 2] + [${L}::R dnwell.nwell.sp]}]
    set M6 [${L}::place_row [${L}::mkrow $sizes latch M6] 1 0 [expr {$xw + $enc}] $yd]
    if {$yd - $enc < [${L}::R nwell.sp]} { ${L}::fail "latch: M6's n-well comes within [${L}::um [${L}::R nwell.sp]] um of the bottom edge (nwell.2a)" }

    # the two lines to the pMOS: OUTN at the gate contacts' height, OUTP at the drains'; M5 drains down
    # and gate up, so that its drain meets the OUTN line and its gate the OUTP line
    set xg4 [${L}::cx [${L}::T $M4 g]]
    set yn [${L}::gate_y $M4]
    set r5 [${L}::mkrow $sizes latch M5]
    set t5 [${L}::place_row $r5 1 1 0 0]
    set M5 [${L}::place_row $r5 1 1 [expr {[lindex [${L}::B $M6] 2] + $dsp - [lindex [${L}::B $t5] 0]}] [expr {$yn - [${L}::cy [${L}::T $t5 d]]}]]
    set s6 [${L}::T $M6 s]
    if {[lindex [${L}::B $M5] 1] < [lindex $s6 3] + [${L}::R m1.sp]} { ${L}::fail "latch: M5's drain bus comes within met1.2 of M6's source bus under it" }
    ${L}::addrow $M6
    ${L}::addrow $M5
    set yD [${L}::gate_y $M5]
    set yX [expr {$yD + $pitch}]

    # VDDB: M5's tap at its outer end, a column from M6's source bus under M5 up to M5's source bus
    set D5 [${L}::D $M5]
    set tV [${L}::tap_at nsd VDDB [expr {[lindex $D5 2] + $dsp}] [expr {[lindex $D5 1] + ([${L}::height $D5] - $tapH) / 2}]]
    ${L}::adds [dict get $tV shapes]
    ${L}::add nwell [${L}::well_over [list $M6 $M5] [list $tV]]
    set s5 [${L}::T $M5 s]
    set xc [${L}::cx [${L}::T $tV m]]
    ${L}::add metal1 [list [expr {$xc - $h1}] [lindex $s6 1] [expr {$xc + $h1}] [lindex $s5 3]]
    ${L}::add metal1 [list [lindex $s6 2] [lindex $s6 1] $xc [lindex $s6 3]]
    ${L}::add metal1 [list [lindex $s5 2] [lindex $s5 1] $xc [lindex $s5 3]]

    # drains and gates onto the two lines; M4's drain via at its bus's inner end, far enough out that
    # M3's riser clears the left gate riser
    set xv4 [${L}::max [expr {[lindex [${L}::T $M4 d] 0] + $h1}] [expr {$xg4 + 2 * $h1 + $sp2}]]
    foreach row [list $M4 $M6] x [list $xv4 [${L}::strip_x $M6 d]] {
        set d [${L}::T $row d]
        ${L}::add metal1 [list [expr {$x - $h1}] [${L}::min [lindex $d 1] [expr {$yD - $h1}]] [expr {$x + $h1}] [${L}::max [lindex $d 3] [expr {$yD + $h1}]]]
        ${L}::adds [${L}::via1 $x $yD]
    }
    set xg5 [${L}::cx [${L}::T $M5 g]]
    ${L}::adds [${L}::via1 $xg5 $yD]
    ${L}::add metal2 [list [expr {-$xg4 - $h1}] [expr {$yD - $h1}] [expr {$xg5 + $h1}] [expr {$yD + $h1}]]
    set xd5 [${L}::strip_x $M5 d]
    foreach x [list $xg4 [${L}::cx [${L}::T $M6 g]] $xd5] { ${L}::adds [${L}::via1 $x $yn] }
    ${L}::add metal2 [list [expr {$xg4 - $h1}] [expr {$yn - $h1}] [expr {$xd5 + $h1}] [expr {$yn + $h1}]]

    # the crossing: M3's gate riser up to the OUTP line; M3's drain and M4's gate riser up to an OUTN
    # line a line higher, which runs over the left riser
    ${L}::add metal1 [list [expr {-$xg4 - $h1}] [expr {$yn - $h1}] [expr {-$xg4 + $h1}] [expr {$yD + $h1}]]
    ${L}::adds [${L}::via1 [expr {-$xg4}] $yD]
    ${L}::adds [${L}::via1 [expr {-$xg4}] $yn]
    ${L}::add metal1 [list [expr {$xg4 - $h1}] [expr {$yn - $h1}] [expr {$xg4 + $h1}] [expr {$yX + $h1}]]
    ${L}::adds [${L}::via1 $xg4 $yX]
    set d3 [${L}::T $M3 d]
    ${L}::add metal1 [list [expr {-$xv4 - $h1}] [lindex $d3 1] [expr {-$xv4 + $h1}] [expr {$yX + $h1}]]
    ${L}::adds [${L}::via1 [expr {-$xv4}] $yX]
    ${L}::add metal2 [list [expr {-$xv4 - $h1}] [expr {$yX - $h1}] [expr {$xg4 + $h1}] [expr {$yX + $h1}]]

    # OUTP and OUTN straight down from the gate contacts to the reset's drains
    set drop [list [expr {-$xg4 - $h1}] [expr {$yn - $h1}] [expr {-$xg4 + $h1}] [expr {$yn + $h1}]]
    if {[llength $below]} {
        foreach {net r} [list OUTP $drop OUTN [${L}::mirror $drop]] {
            lassign [${L}::span $below $net metal2 latch] o0 o1
            if {$o0 != [lindex $r 0] || $o1 != [lindex $r 2]} { ${L}::fail "latch: the reset brings $net to [${L}::um $o0] to [${L}::um $o1] um, not under the gate riser at [${L}::um [lindex $r 0]] to [${L}::um [lindex $r 2]] um" }
        }
    }
    ${L}::leafport OUTP bottom metal2 $drop
    ${L}::leafport OUTN bottom metal2 [${L}::mirror $drop]

    # AOP and AON from the reset onto the source buses
    set s4 [${L}::T $M4 s]
    lassign [list [lindex $s4 0] [lindex $s4 2]] b0 b1
    if {[llength $below]} { lassign [${L}::span $below AOP metal1 latch] b0 b1 }
    set ab [list [${L}::min $b0 [lindex $s4 0]] [lindex $s4 1] [${L}::max $b1 [lindex $s4 2]] [lindex $s4 3]]
    ${L}::add metal1 $ab
    ${L}::add metal1 [${L}::mirror $ab]
    ${L}::leafport AOP bottom metal1 [list $b0 [lindex $s4 1] $b1 [lindex $s4 3]]
    ${L}::leafport AON bottom metal1 [${L}::mirror [list $b0 [lindex $s4 1] $b1 [lindex $s4 3]]]

    # the ring's AVDD tap in its lower right corner, under the source buses' height; the AVSS tap beside
    # the ring's lower left corner
    set ty [${L}::max $enc [expr {[${L}::R m3.sp] / 2 + $m3a / 2 - $tapH / 2}]]
    set tA [${L}::tap_at nsd AVDD [expr {$rx1 - $enc - $tapH}] $ty]
    set tS [${L}::tap_at psd AVSS [expr {$rx0 - [${L}::R psd.nwell.sp] - $tapH}] $ty]
    ${L}::adds [dict get $tA shapes]
    ${L}::adds [dict get $tS shapes]
    if {[lindex [${L}::T $tA m] 0] - $h1 < $xg4 + $h1 + $sp2} { ${L}::fail "latch: no room for the ring's AVDD tap beside the OUTN line (met2.2)" }

    # side ports: VBL and AVSS left, AVDD and VDDB right
    set m [${L}::T $tL m]
    ${L}::side_port VBL left [${L}::cx $m] [${L}::cy $m]
    set m [${L}::T $tS m]
    ${L}::side_port AVSS left [${L}::cx $m] [${L}::cy $m]
    set m [${L}::T $tA m]
    ${L}::side_port AVDD right [${L}::cx $m] [${L}::cy $m]
    ${L}::side_port VDDB right $xc [${L}::cy [${L}::T $tV m]]

    # the top edge over the ring, or a metal1 half spacing over the highest metal
    set mt [${L}::max [expr {$yX + $h1}] [lindex $s5 3]]
    set top [${L}::max $ry1 $mt]
    ${L}::finish [list [${L}::I 0.14] 0 [${L}::I 0.14] [expr {[${L}::max $ry1 [expr {$mt + [${L}::R m1.sp] / 2}]] - $top}]]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::latch [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save latch
    }
}
