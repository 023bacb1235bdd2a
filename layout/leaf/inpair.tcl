# Leaf `inpair`: M1 and M2 on their own p-well islands in one deep n-well, sources down, drains up.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::inpair {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin inpair
    set ndn  [${L}::R ndiff.nwell.sp]
    set pnw  [${L}::R psd.nwell.sp]
    set enc  [${L}::max [${L}::R nwell.pdiff.enc] [${L}::R nwell.nsd.enc]]
    set din  [${L}::R nwell.dnwell.in]
    set dout [${L}::R nwell.dnwell.out]
    set nww  [${L}::R nwell.w]
    set dsp  [${L}::R diff.sp]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]

    # M2 right of the axis with its gate contact outside, M1 its mirror image, each island's inner tap
    # between its row and the strip. The inner taps keep ndiff.nwell.sp from the strip: at psd.nwell.sp,
    # the DRC of the written GDS found the strip split beside them (nwell.2a) and LVS the islands shorted.
    set xi [expr {$nww / 2 + $ndn}]
    set xa [expr {$xi + $tapH + $dsp}]
    lassign [${L}::mirrored [${L}::mkrow $sizes inpair M2] [${L}::mkrow $sizes inpair M1] 0 0 $xa 0] M2 M1
    ${L}::addrow $M1
    ${L}::addrow $M2
    set W [${L}::height [${L}::D $M2]]

    # island taps at the outer ends
    set ty0 [expr {($W - $tapH) / 2}]
    set tx0 [expr {[lindex [${L}::B $M2] 2] + $dsp}]
    set tN [${L}::tap_at psd VCALN $tx0 $ty0]
    set tP [${L}::tap_at psd VCALP [expr {-$tx0 - $tapH}] $ty0]
    ${L}::adds [dict get $tN shapes]
    ${L}::adds [dict get $tP shapes]

    # inner taps, joined to the outer ones in metal2 over the rows: a 40-finger row is longer than
    # LU.2.1's 15 um from one end
    set iN [${L}::tap_at psd VCALN $xi $ty0]
    set iP [${L}::tap_at psd VCALP [expr {-$xi - $tapH}] $ty0]
    ${L}::adds [dict get $iN shapes]
    ${L}::adds [dict get $iP shapes]
    set vp [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    foreach {inner outer} [list $iN $tN $iP $tP] {
        set a [${L}::T $inner m]
        set b [${L}::T $outer m]
        set y [${L}::cy $a]
        ${L}::adds [${L}::via1 [${L}::cx $a] $y]
        ${L}::adds [${L}::via1 [${L}::cx $b] $y]
        ${L}::add {*}[${L}::wire metal2 [${L}::cx $a] $y [${L}::cx $b] $y $vp]
    }

    # deep n-well, its n-well ring on AVDD, and the strip that splits the islands
    set ix1 [expr {$tx0 + $tapH + $pnw}]
    set iy0 [expr {-$ndn}]
    set iy1 [${L}::max [expr {$W + $ndn}] [expr {$iy0 + [${L}::R nwell.sp]}]]
    set dn [list [expr {-$ix1 - $din}] [expr {$iy0 - $din}] [expr {$ix1 + $din}] [expr {$iy1 + $din}]]
    if {[${L}::height $dn] < [${L}::R dnwell.w]} {
        lset dn 3 [expr {[lindex $dn 1] + [${L}::R dnwell.w]}]
        set iy1 [expr {[lindex $dn 3] - $din}]
    }
    ${L}::add dnwell $dn
    lassign [${L}::grow $dn $dout] rx0 ry0 rx1 ry1
    foreach r [list [list $rx0 $ry0 $rx1 $iy0] [list $rx0 $iy1 $rx1 $ry1] [list $rx0 $iy0 [expr {-$ix1}] $iy1] \
                    [list $ix1 $iy0 $rx1 $iy1] [list [expr {-$nww / 2}] $iy0 [expr {$nww / 2}] $iy1]] {
        ${L}::add nwell $r
    }

    # AVDD taps in the ring's upper corners
    set ay [expr {$iy1 + $enc}]
    set aR [${L}::tap_at nsd AVDD [expr {$ix1 + $enc}] $ay]
    set aL [${L}::tap_at nsd AVDD [expr {-$ix1 - $enc - $tapH}] $ay]
    ${L}::adds [dict get $aR shapes]
    ${L}::adds [dict get $aL shapes]

    # TAIL: both source buses joined across the axis, one strap down to the tail
    set s1 [${L}::T $M1 s]
    set s2 [${L}::T $M2 s]
    ${L}::add metal1 [list [lindex $s1 2] [lindex $s1 1] [lindex $s2 0] [lindex $s1 3]]
    set t0 [expr {-[${L}::I 1.0]}]
    set t1 [${L}::I 1.0]
    if {[llength $below]} {
        lassign [${L}::span $below TAIL metal1 inpair] b0 b1
        set t0 [${L}::max $t0 $b0]
        set t1 [${L}::min $t1 $b1]
        if {$t1 - $t0 < [${L}::R m1.w]} { lassign [list $b0 $b1] t0 t1 }
    }
    ${L}::leafport TAIL bottom metal1 [list $t0 $ry0 $t1 [lindex $s2 3]]

    # AOP, AON: a strap up from each drain bus at its inner end
    set sw [${L}::I 0.50]
    set d2 [${L}::T $M2 d]
    ${L}::leafport AOP top metal1 [list [lindex $d2 0] [lindex $d2 1] [expr {[lindex $d2 0] + $sw}] $ry1]
    ${L}::leafport AON top metal1 [${L}::mirror [list [lindex $d2 0] [lindex $d2 1] [expr {[lindex $d2 0] + $sw}] $ry1]]

    # side ports: gates, island taps, AVDD
    # the gates leave a track pitch under their contacts, clear of the island taps' stacks
    set vp1 [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    foreach {net row side} [list INN $M2 right INP $M1 left] {
        set g [${L}::T $row g]
        set x [${L}::cx $g]
        set y [${L}::gate_y $row]
        set yl [expr {$y - [${L}::R track.pitch]}]
        ${L}::adds [${L}::via1 $x $y]
        ${L}::add {*}[${L}::wire metal2 $x $y $x $yl $vp1]
        ${L}::adds [${L}::via2 $x $yl]
        set h [expr {[${L}::R m3.w] / 2}]
        ${L}::leafport $net $side metal3 [list [expr {$x - $h}] [expr {$yl - $h}] [expr {$x + $h}] [expr {$yl + $h}]]
    }
    set m [${L}::T $tN m]
    ${L}::side_port VCALN right [${L}::cx $m] [${L}::cy $m]
    set m [${L}::T $tP m]
    ${L}::side_port VCALP left [${L}::cx $m] [${L}::cy $m]
    set m [${L}::T $aR m]
    ${L}::side_port AVDD right [${L}::cx $m] [${L}::cy $m]
    ${L}::finish {0 0 0 0}
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::inpair [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save inpair
    }
}
