# Leaf `reset`: the reset pMOS over the latch, MSW and the SWG inverter on VDDB, the reset order's nMOS.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::reset {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin reset
    foreach opt {MCL MCLR} {
        if {[${L}::has $sizes $opt]} { ${L}::fail "reset: the layout has no place for the clamp $opt" }
    }
    foreach need {MSWN MSFP MSFN MSGD MSGU} {
        if {![${L}::has $sizes $need]} { ${L}::fail "reset: the layout draws the reset order and needs $need in the sizes" }
    }
    set enc  [${L}::max [${L}::R nwell.pdiff.enc] [${L}::R nwell.nsd.enc]]
    set dsp  [${L}::R diff.sp]
    set g    [${L}::I [dict get $::hodal::layout::rules grid]]
    set vp1  [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    set h1   [expr {$vp1 / 2}]
    set pitch [${L}::R track.pitch]
    set mb   [${L}::I 0.36]
    set gap  [${L}::I 0.50]

    # the reset pMOS, drains down: MR3 (OUTP) and MR1 (AOP) right of the axis, MR4 and MR2 mirrored
    set x3 [${L}::I 0.15]
    set tall 0
    foreach name {MR1 MR3 MSFP} { set tall [${L}::max $tall [${L}::height [dict get [${L}::mkrow $sizes reset $name] bbox]]] }
    set r3 [${L}::mkrow $sizes reset MR3]
    set rr1 [${L}::mkrow $sizes reset MR1]
    set y3 [expr {$mb + $tall - [${L}::height [dict get $r3 bbox]] - [lindex [${L}::B [${L}::place_row $r3 0 1 0 0]] 1]}]
    lassign [${L}::mirrored $r3 [${L}::mkrow $sizes reset MR4] 0 1 $x3 $y3] MR3 MR4
    set x1 [expr {[lindex [${L}::B $MR3] 2] + $dsp}]
    set y1 [expr {$mb + $tall - [${L}::height [dict get $rr1 bbox]] - [lindex [${L}::B [${L}::place_row $rr1 0 1 0 0]] 1]}]
    lassign [${L}::mirrored $rr1 [${L}::mkrow $sizes reset MR2] 0 1 $x1 $y1] MR1 MR2
    set rF [${L}::mkrow $sizes reset MSFP]
    set MSFP [${L}::row_at $sizes reset MSFP 0 1 [expr {[lindex [${L}::B $MR1] 2] + $gap}] [expr {$mb + $tall - [${L}::height [dict get $rF bbox]]}]]
    set r1 [list $MR2 $MR4 $MR3 $MR1 $MSFP]
    foreach r $r1 { ${L}::addrow $r }

    # the latch's lines landed on the drain buses
    foreach {net row} [list OUTP $MR3 AOP $MR1 OUTN $MR4 AON $MR2] {
        if {[llength $below]} {
            set sp [${L}::span $below $net metal2 reset]
        } else {
            set d [${L}::T $row d]
            set sp [list [expr {[${L}::cx $d] - $h1}] [expr {[${L}::cx $d] + $h1}]]
        }
        ${L}::land $net $sp [${L}::T $row d]
    }

    # CK along the gate contacts of MR2 to MR1, out to the right under MSFP; AVDD buses and tap on top
    set gL [${L}::T $MR2 g]
    set gR [${L}::T $MR1 g]
    set yg [${L}::gate_y $MR1]
    foreach r [list $MR2 $MR4 $MR3 $MR1] { ${L}::adds [${L}::via1 [${L}::cx [${L}::T $r g]] $yg] }
    ${L}::add {*}[${L}::wire metal2 [${L}::cx $gL] $yg [${L}::cx $gR] $yg $vp1]
    set xk [expr {[lindex $gR 2] + $h1 + [${L}::R m2.sp]}]
    ${L}::add {*}[${L}::wire metal2 [${L}::cx $gR] $yg $xk $yg $vp1]
    set sL [${L}::T $MR2 s]
    set sF [${L}::T $MSFP s]
    ${L}::add metal1 [list [lindex $sL 0] [lindex $sL 1] [lindex $sF 2] [lindex $sL 3]]
    set tA [${L}::band_tap nsd AVDD $r1 1]
    ${L}::adds [dict get $tA shapes]
    set tm [${L}::T $tA m]
    set xa [expr {[lindex $tm 2] + [${L}::I 1.20]}]
    ${L}::add metal1 [list [lindex $tm 0] [lindex $tm 1] [expr {$xa + $h1}] [lindex $tm 3]]
    set ya [${L}::cy $tm]
    set nw1 [${L}::well_over $r1 [list $tA]]
    ${L}::add nwell $nw1

    # MSGP and MSW on VDDB, drains up, an n-well spacing over the reset pMOS' n-well
    set r [${L}::mkrow $sizes reset MSGP]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set lo [expr {[lindex [dict get $r terms s] 1] - $tapH / 2}]
    set y2 [expr {[lindex $nw1 3] + [${L}::R nwell.sp] + $enc + ([lindex [dict get $r bbox] 1] - $lo)}]
    # MSGP, MSW and the nMOS band above end left of the CK line from the reset pMOS, so that it and
    # MSFP's lines up to the channel pass beside them
    set xe [expr {$xk - $h1 - [${L}::I 0.60]}]
    set r2 [${L}::band $sizes reset {MSGP MSW} 0 0 $y2 $gap]
    set r2 [lmap r $r2 { ${L}::move $r [expr {$xe - [lindex [${L}::B [lindex $r2 end]] 2]}] 0 }]
    foreach r $r2 { ${L}::addrow $r }
    lassign $r2 MSGP MSW
    set tV [${L}::band_tap nsd VDDB [list $MSGP] 0]
    ${L}::adds [dict get $tV shapes]
    set top2 [${L}::max {*}[lmap r $r2 { lindex [${L}::B $r] 3 }]]
    set nw2 [${L}::well_over $r2 [list $tV]]
    ${L}::add nwell $nw2

    # the channel's tracks, then the nMOS drains down over it, their AVSS tap on top
    set nets {VDDB VDDR SWG CKB CK CKS AVDD}
    set t0 [expr {$top2 + [${L}::R m3.sp] + [${L}::area_side m3.area] / 2}]
    set yr3 [expr {$t0 + ([llength $nets] - 1) * $pitch + [${L}::R m3.sp] + [${L}::area_side m3.area] / 2}]
    set r3 [${L}::band $sizes reset {MSGN MSFN MSGD MSWN MSGU} 1 0 $yr3 $gap]
    set r3 [lmap r $r3 { ${L}::move $r [expr {$xe - [lindex [${L}::B [lindex $r3 end]] 2]}] 0 }]
    foreach r $r3 { ${L}::addrow $r }
    set tS [${L}::band_tap psd AVSS [lrange $r3 0 2] 1]
    ${L}::adds [dict get $tS shapes]
    set points {}
    foreach r [concat $r2 $r3] {
        lappend points {*}[${L}::terminals $r {VDDB AVSS}]
    }
    lappend points [list CK m2 $xk $yg {} {}] [list AVDD fix $xa $ya {} {}]
    lappend points {*}[${L}::terminals $MSFP {AVDD}]
    set tv [${L}::T $tV m]
    lappend points [list VDDB s [expr {[lindex $tv 0] + $h1}] [${L}::cy $tv] $tv {}]
    set tr [${L}::tracks $nets $t0 $points]
    foreach {net side} {VDDB left VDDR left CKB right CK right AVDD right} {
        ${L}::leafport $net $side {*}[dict get $tr $net]
    }
    set ts [${L}::T $tS m]
    ${L}::side_port AVSS left [expr {[lindex $ts 0] + $h1}] [${L}::cy $ts]

    ${L}::finish [list [${L}::I 0.14] $mb [${L}::I 0.14] [${L}::I 0.20]]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::reset [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save reset
    }
}
