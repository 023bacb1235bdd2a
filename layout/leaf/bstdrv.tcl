# Leaf `bstdrv`: the boost driver's nMOS and pMOS in two bands about a channel of tracks.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::bstdrv {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin bstdrv
    foreach need {MBFP MBFN MBD} {
        if {![${L}::has $sizes $need]} { ${L}::fail "bstdrv: the layout draws the reset order and needs $need in the sizes" }
    }
    set enc  [${L}::max [${L}::R nwell.pdiff.enc] [${L}::R nwell.nsd.enc]]
    set vp1  [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    set h1   [expr {$vp1 / 2}]
    set pitch [${L}::R track.pitch]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set gap  [${L}::I 0.80]
    set mb   [${L}::I 0.20]

    # nMOS, drains up, their AVSS tap under them
    set r [${L}::mkrow $sizes bstdrv MB1N]
    set yn [expr {$mb + $tapH / 2 + [lindex [dict get $r bbox] 1] - [lindex [dict get $r terms s] 1]}]
    set nb [${L}::band $sizes bstdrv {MB1N MBFN MBD MB2N} 0 0 $yn $gap]
    set w [expr {[lindex [${L}::B [lindex $nb end]] 2] - [lindex [${L}::B [lindex $nb 0]] 0]}]
    set nb [lmap r $nb { ${L}::move $r [expr {-$w / 2}] 0 }]
    foreach r $nb { ${L}::addrow $r }
    set tS [${L}::band_tap psd AVSS $nb 0]
    ${L}::adds [dict get $tS shapes]
    set topn [${L}::max {*}[lmap r $nb { lindex [${L}::B $r] 3 }]]

    # tracks, then the pMOS drains down: MB2P in its VDDR n-well at the left, MB1P and MBFP on AVDD
    set nets {CK CKF CKB BST}
    set t0 [expr {$topn + [${L}::R m3.sp] + [${L}::area_side m3.area] / 2}]
    set yp [expr {$t0 + ([llength $nets] - 1) * $pitch + [${L}::R m3.sp] + [${L}::area_side m3.area] / 2}]
    set x0 [lindex [${L}::B [lindex $nb 0]] 0]
    set MB2P [lindex [${L}::band $sizes bstdrv {MB2P} 1 $x0 $yp $gap] 0]
    set xw [expr {[lindex [${L}::D $MB2P] 2] + [${L}::R nwell.sp] + 2 * $enc}]
    set pb [${L}::band $sizes bstdrv {MB1P MBFP} 1 $xw $yp $gap]
    foreach r [concat [list $MB2P] $pb] { ${L}::addrow $r }
    set tR [${L}::band_tap nsd VDDR [list $MB2P] 1]
    set tA [${L}::band_tap nsd AVDD $pb 1]
    ${L}::adds [dict get $tR shapes]
    ${L}::adds [dict get $tA shapes]
    ${L}::add nwell [${L}::well_over [list $MB2P] [list $tR]]
    ${L}::add nwell [${L}::well_over $pb [list $tA]]

    # the channel
    set points {}
    foreach r [concat $nb [list $MB2P] $pb] {
        lappend points {*}[${L}::terminals $r {AVSS AVDD VDDR}]
    }
    set tr [${L}::tracks $nets $t0 $points]
    foreach net {CK CKB BST} { ${L}::leafport $net right {*}[dict get $tr $net] }

    # supplies out at the sides
    set m [${L}::T $tS m]
    ${L}::side_port AVSS left [expr {[lindex $m 0] + $h1}] [${L}::cy $m]
    set m [${L}::T $tR m]
    ${L}::side_port VDDR left [expr {[lindex $m 0] + $h1}] [${L}::cy $m]
    set m [${L}::T $tA m]
    ${L}::side_port AVDD right [expr {[lindex $m 2] - $h1}] [${L}::cy $m]
    ${L}::finish [list [${L}::I 0.14] $mb [${L}::I 0.14] [${L}::I 0.20]]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::bstdrv [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save bstdrv
    }
}
