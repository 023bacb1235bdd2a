# Leaf `inpair`: the input pair M1, M2 (nfet_01v8) in one deep n-well, each device on its own p-well
# island (architecture, section 6): M1's island tapped to VCALP, M2's to VCALN, the islands split by
# an n-well strip that joins the n-well ring on AVDD over the deep n-well's edge (nwell.5a), tapped
# to AVDD in its lower and upper sides. M2's island is M1's mirror image about the strip, so the
# pair's nets run alike. (The common-centroid ABBA arrangement in four islands is a later step.)
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/inpair.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::inpair {sizes} {
    set L ::hodal::layout
    set leaf inpair
    set ports [dict get $::hodal::topo::tbstal::leaves $leaf ports]
    ${L}::newcell $leaf
    set rows {}
    foreach name {M1 M2} {
        set dev [${L}::device $sizes $leaf $name]
        if {[::hodal::sizes::kind [dict get $dev model]] ne "nmos"} { ${L}::fail "$leaf: $name is no nMOS" }
        dict set rows $name [${L}::mos_row $name [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev m] $dev]
        dict set rows $name body [dict get $dev b]
    }
    # island content width, and the space from island content to the n-well (diff/tap.9, .11)
    set gw [${L}::max [lindex [dict get $rows M1 bbox] 2] [lindex [dict get $rows M2 bbox] 2]]
    set isp [${L}::max [${L}::R ndiff.nwell.sp] [${L}::R psd.nwell.sp]]
    set sp [${L}::R m1.sp]
    set pins {}
    set shapes {}
    # island A (M1): tap, then the row; origin of the inner region (inside the ring) at 0 0
    set y $isp
    set tapA [${L}::tap_row psd [dict get $rows M1 body] 0 $gw]
    set tapA [${L}::move_row $tapA $isp $y]
    set y [expr {[lindex [dict get $tapA bbox] 3] + $sp}]
    set rA [dict get $rows M1]
    set rA [${L}::move_row $rA [expr {$isp - [lindex [dict get $rA bbox] 0]}] [expr {$y - [lindex [dict get $rA bbox] 1]}]]
    set ys0 [expr {[lindex [dict get $rA bbox] 3] + $isp}]
    set ys1 [expr {$ys0 + [${L}::R nwell.w]}]
    # island B (M2): the row mirrored, then the tap
    set rB [${L}::mirror_row [dict get $rows M2]]
    set y [expr {$ys1 + $isp}]
    set rB [${L}::move_row $rB [expr {$isp - [lindex [dict get $rB bbox] 0]}] [expr {$y - [lindex [dict get $rB bbox] 1]}]]
    set y [expr {[lindex [dict get $rB bbox] 3] + $sp}]
    set tapB [${L}::tap_row psd [dict get $rows M2 body] 0 $gw]
    set tapB [${L}::move_row $tapB $isp $y]
    set iy1 [expr {[lindex [dict get $tapB bbox] 3] + $isp}]
    set ix1 [expr {$isp + $gw + $isp}]
    foreach r [list $tapA $rA $rB $tapB] {
        lappend shapes {*}[dict get $r shapes]
        lappend pins {*}[dict get $r pins]
    }
    # deep n-well: the inner region grown by the ring's inner overlap, at least dnwell.2 wide
    set din [${L}::R nwell.dnwell.in]
    set dn [${L}::grow [list 0 0 $ix1 $iy1] $din]
    lassign $dn dx0 dy0 dx1 dy1
    set dmin [${L}::R dnwell.w]
    if {$dx1 - $dx0 < $dmin} { set dx1 [expr {$dx0 + $dmin}]; set ix1 [expr {$dx1 - $din}] }
    if {$dy1 - $dy0 < $dmin} { set dy1 [expr {$dy0 + $dmin}]; set iy1 [expr {$dy1 - $din}] }
    set dn [list $dx0 $dy0 $dx1 $dy1]
    lappend shapes [list dnwell $dn]
    # n-well ring (deep n-well edge + nwell.5a outside) and the strip between the islands
    set ring [${L}::grow $dn [${L}::R nwell.dnwell.out]]
    lassign $ring ox0 oy0 ox1 oy1
    lappend shapes [list nwell [list $ox0 $oy0 $ox1 0]] [list nwell [list $ox0 $iy1 $ox1 $oy1]] \
        [list nwell [list $ox0 0 0 $iy1]] [list nwell [list $ix1 0 $ox1 $iy1]] \
        [list nwell [list 0 $ys0 $ix1 $ys1]]
    # ring taps (nsd to AVDD) in the ring's lower and upper sides
    set ne [${L}::R nwell.nsd.enc]
    set avdd [lindex $ports end]
    foreach {sy0 sy1} [list $oy0 0 $iy1 $oy1] {
        set t [${L}::tap_row nsd $avdd [expr {$ox0 + $ne}] [expr {$ox1 - $ne}]]
        set th [${L}::height [dict get $t bbox]]
        set t [${L}::move_row $t 0 [expr {$sy0 + ($sy1 - $sy0 - $th) / 2}]]
        lappend shapes {*}[dict get $t shapes]
        lappend pins {*}[dict get $t pins]
    }
    ${L}::put $shapes
    set xs [expr {$ox1 + $sp}]
    set ytop [expr {$oy1 + [${L}::R m2.sp]}]
    set spn [${L}::spines $pins $ports $xs $ytop]
    ${L}::put [dict get $spn shapes]
    ${L}::label_stubs [dict get $spn stubs] $ports $ytop
    ${L}::leaf_result $leaf [${L}::union $ring [dict get $spn bbox]] $ytop [dict get $spn stubs] metal2 \
        [list $ring] [list $dn]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::inpair [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save inpair
    }
}
