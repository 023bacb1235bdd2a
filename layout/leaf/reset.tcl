# Leaf `reset`: the reset pMOS in an AVDD n-well between the pair's and the latch's deep n-wells, MSW beside.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]
source [file join [file dirname [file normalize [info script]]] latch.tcl]

# MSW's two rows, not placed: the lower one has the odd finger, and one finger is one row.
proc ::hodal::layout::leaf::msw_rows {sizes} {
    set L ::hodal::layout
    set dev [${L}::device $sizes reset MSW]
    set m [dict get $dev m]
    set rows {}
    foreach n [list [expr {($m + 1) / 2}] [expr {$m / 2}]] {
        if {$n > 0} { lappend rows [${L}::mos_row MSW [dict get $dev model] [dict get $dev w] [dict get $dev l] $n $dev] }
    }
    return $rows
}

# MSW's rows placed, gate contacts at the left: the lower one's diffusion at x y with its drain bus up,
# the upper one's drain bus down on it.
proc ::hodal::layout::leaf::msw_plan {sizes x y} {
    set L ::hodal::layout
    lassign [msw_rows $sizes] rl ru
    set lower [${L}::place_row $rl 1 0 $x $y]
    if {$ru eq ""} { return [list $lower] }
    set yd [lindex [${L}::T $lower d] 3]
    set du [lindex [${L}::T [${L}::place_row $ru 1 1 0 0] d] 1]
    list $lower [${L}::place_row $ru 1 1 $x [expr {$yd - $du}]]
}

# The VDDB tap strip along MSW's drain buses, from the rows' left end to x1.
proc ::hodal::layout::leaf::msw_tap {rows x1} {
    set L ::hodal::layout
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set lower [lindex $rows 0]
    set x0 [lindex [${L}::D $lower] 0]
    ${L}::tap_at nsd VDDB $x0 [expr {[lindex [${L}::T $lower d] 3] - $tapH / 2}] [expr {$x1 + $tapH / 2 - $x0}]
}

# The leaf sits between two deep n-wells whose AVDD rings reach its bottom and top edges. Its AVDD n-well
# runs from edge to edge and joins both rings, so the reset pMOS need no deep n-well clearance. MSW's
# VDDB n-well keeps that clearance from both: up from the pair's, out from the latch's.
proc ::hodal::layout::leaf::reset {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin reset
    set sp1  [${L}::R m1.sp]
    set sp2  [${L}::R m2.sp]
    set enc  [${L}::max [${L}::R nwell.pdiff.enc] [${L}::R nwell.nsd.enc]]
    set dsp  [${L}::R diff.sp]
    set dout [${L}::R nwell.dnwell.out]
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]
    set vp1  [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    set h1   [expr {$vp1 / 2}]
    set h2   [expr {([${L}::R via2.w] + 2 * [${L}::R m2.via2.enc1]) / 2}]
    set h3   [expr {[${L}::area_side m3.area] / 2}]
    set mb   [${L}::I 0.20]

    # two rows about the axis on one AVDD tap strip: MR2 and MR1 drains down onto the pair's AON and AOP,
    # MR3 and MR4 over them drains up under the latch's OUTP and OUTN
    set r1 [${L}::mkrow $sizes reset MR1]
    set r4 [${L}::mkrow $sizes reset MR4]
    set x0 [expr {($dsp + 1) / 2}]
    set y1 [expr {$mb - [lindex [${L}::B [${L}::place_row $r1 0 1 0 0]] 1]}]
    lassign [${L}::mirrored $r1 [${L}::mkrow $sizes reset MR2] 0 1 $x0 $y1] MR1 MR2
    set yj [lindex [${L}::T $MR1 s] 3]
    set y4 [expr {$yj - [lindex [${L}::T [${L}::place_row $r4 0 0 0 0] s] 1]}]
    lassign [${L}::mirrored $r4 [${L}::mkrow $sizes reset MR3] 0 0 $x0 $y4] MR4 MR3
    set rows [list $MR2 $MR1 $MR3 $MR4]
    set xs {}
    foreach r $rows { lappend xs [lindex [${L}::D $r] 0] [lindex [${L}::D $r] 2] }
    set tA [${L}::tap_at nsd AVDD [${L}::min {*}$xs] [expr {$yj - $tapH / 2}] [expr {[${L}::max {*}$xs] - [${L}::min {*}$xs]}]]
    set nw [${L}::well_over $rows [list $tA]]

    # MSW in two rows, drains facing across one VDDB tap strip, so that every finger is near a tap
    # however many there are; its n-well a deep n-well clearance over the pair's and out from the
    # latch's, its VDDR stack a metal3 spacing over CK's port, which runs under it over AVDD's
    set a3 [${L}::area_side m3.area]
    set yp [expr {$mb + $h3}]
    set yc [expr {$yp + $a3 + [${L}::R m3.sp]}]
    set ldn [dict get [latch_plan $sizes] dnwell]
    set xw [${L}::max [expr {[lindex $nw 2] + [${L}::R nwell.sp]}] [expr {[lindex $ldn 2] + [${L}::R dnwell.nwell.sp]}]]
    set rw [lindex [msw_rows $sizes] 0]
    set sm [${L}::cy [${L}::T [${L}::place_row $rw 1 0 0 0] s]]
    set yw [${L}::max [expr {[${L}::R dnwell.nwell.sp] - $dout + $enc}] [expr {$yc + $a3 + [${L}::R m3.sp] - $sm}]]
    set msw [msw_plan $sizes [expr {$xw + $enc}] $yw]
    set MSW [lindex $msw 0]
    set top [lindex $msw end]
    set D [${L}::D $MSW]
    set xr [expr {[${L}::min {*}[lmap r $msw { lindex [${L}::T $r s] 2 }]] - $h1}]
    set xt [${L}::max [expr {[lindex $D 2] + $dsp + $tapH / 2}] [expr {$xr + $h1 + $sp2 + $h2}]]
    set tV [msw_tap $msw $xt]
    set nw2 [${L}::well_over $msw [list $tV]]

    # the top edge: the gap between the deep n-wells, and room over MSW's n-well and over the reset rows
    # for AOP's and AON's turn onto metal1. The reset rows move up under it, so that OUTP and OUTN are
    # short; AOP and AON cross the leaf anyway.
    set d4 [${L}::T $MR4 d]
    set turn [expr {2 * $h1 + $sp1 + $sp1 / 2}]
    set H [${L}::max [expr {[${L}::R dnwell.sp] - 2 * $dout}] [expr {[lindex $d4 3] + $turn}] \
        [expr {[lindex [${L}::B $top] 3] + $sp1 / 2}] [lindex $nw2 3]]
    set lift [expr {$H - $turn - [lindex $d4 3]}]
    lassign [lmap r $rows { ${L}::move $r 0 $lift }] MR2 MR1 MR3 MR4
    set rows [list $MR2 $MR1 $MR3 $MR4]
    set tA [${L}::move $tA 0 $lift]
    set yj [expr {$yj + $lift}]
    foreach r $rows { ${L}::addrow $r }
    ${L}::adds [dict get $tA shapes]
    foreach r $msw { ${L}::addrow $r }
    ${L}::adds [dict get $tV shapes]
    ${L}::add nwell $nw2

    # CK: a stack on each gate contact, one metal3 line at the lower row's stacks, the upper row's down to it
    set yk [${L}::gate_y $MR1]
    foreach r $rows { ${L}::adds [${L}::stack [${L}::cx [${L}::T $r g]] [${L}::gate_y $r] metal3] }
    foreach r [list $MR3 $MR4] {
        set x [${L}::cx [${L}::T $r g]]
        ${L}::add metal3 [list [expr {$x - $h3}] [expr {$yk - $h3}] [expr {$x + $h3}] [expr {[${L}::gate_y $r] + $h3}]]
    }

    # AOP and AON from the pair's straps onto the lower drain buses and on up to the top edge
    set d1 [${L}::T $MR1 d]
    set xa [${L}::cx $d1]
    lassign [list [expr {$xa - $h1}] [expr {$xa + $h1}]] j0 j1
    if {[llength $below]} {
        lassign [${L}::span $below AOP metal1 reset] j0 j1
        set xa [expr {($j0 + $j1) / 2}]
    }
    set xo [${L}::cx [${L}::T [dict get [latch_plan $sizes] M4] g]]

    # the AOP line over the strap, or beside a CK stack in its way; it clears the stacks and the OUTN line
    # by a metal2 spacing
    set need [expr {$h2 + $sp2 + $h1}]
    set gs [lmap r $rows { ${L}::cx [${L}::T $r g] }]
    set cands [list $xa]
    foreach g $gs { if {abs($xa - $g) < $need} { lappend cands [expr {$g + $need}] [expr {$g - $need}] } }
    set ok {}
    foreach x $cands {
        set bad [expr {abs($x - $xo) < 2 * $h1 + $sp2 || $x - $h1 < $sp1 / 2}]
        foreach g $gs { if {abs($x - $g) < $need} { set bad 1 } }
        if {!$bad} { set ok $x; break }
    }
    if {$ok eq ""} { ${L}::fail "reset: no place for the AOP line from MR1's drain within met2.2 of the CK stacks and the OUTN line" }
    set xa $ok
    set bus1 [list [${L}::min $j0 [lindex $d1 0] [expr {$xa - $h1}]] [lindex $d1 1] [${L}::max $j1 [lindex $d1 2] [expr {$xa + $h1}]] [lindex $d1 3]]
    if {[lindex $bus1 0] < $sp1 / 2} { ${L}::fail "reset: AOP's metal1 from the pair's strap to MR1's drain comes within met1.2 of AON's" }
    ${L}::add metal1 $bus1
    ${L}::add metal1 [${L}::mirror $bus1]
    ${L}::leafport AOP bottom metal1 [list $j0 [lindex $d1 1] $j1 [lindex $d1 3]]
    ${L}::leafport AON bottom metal1 [${L}::mirror [list $j0 [lindex $d1 1] $j1 [lindex $d1 3]]]

    # OUTP and OUTN straight up from the upper drain buses under the latch's gate risers
    set d4 [${L}::T $MR4 d]
    set bus4 [list [${L}::min [lindex $d4 0] [expr {$xo - $h1}]] [lindex $d4 1] [${L}::max [lindex $d4 2] [expr {$xo + $h1}]] [lindex $d4 3]]
    if {[lindex $bus4 0] < $sp1 / 2} { ${L}::fail "reset: MR4's drain bus under the latch's OUTN line comes within met1.2 of MR3's" }
    ${L}::add metal1 $bus4
    ${L}::add metal1 [${L}::mirror $bus4]

    foreach r $rows {
        if {abs($xo - [${L}::cx [${L}::T $r g]]) < $need} {
            ${L}::fail "reset: the OUTN line comes within met2.2 of the CK stack on [dict get $r name]'s gate"
        }
    }

    ${L}::add nwell [list [lindex $nw 0] 0 [lindex $nw 2] $H]

    # the lines to the top edge, AOP turned onto metal1 for the latch's source bus; mirrored for AON, OUTP
    set up {}
    set dy [${L}::cy $d1]
    lappend up {*}[${L}::via1 $xa $dy] {*}[${L}::via1 $xa [expr {$H - $sp1 / 2 - $h1}]]
    lappend up [list metal2 [list [expr {$xa - $h1}] [expr {$dy - $h1}] [expr {$xa + $h1}] [expr {$H - $sp1 / 2}]]]
    lappend up {*}[${L}::via1 $xo [${L}::cy $d4]]
    ${L}::adds $up
    ${L}::adds [${L}::mirror_shapes $up]
    set ta [list [expr {$xa - $h1}] [expr {$H - $sp1 / 2 - $vp1}] [expr {$xa + $h1}] $H]
    ${L}::leafport AOP top metal1 $ta
    ${L}::leafport AON top metal1 [${L}::mirror $ta]
    set to [list [expr {$xo - $h1}] [expr {[${L}::cy $d4] - $h1}] [expr {$xo + $h1}] $H]
    ${L}::leafport OUTN top metal2 $to
    ${L}::leafport OUTP top metal2 [${L}::mirror $to]

    # the CK line over to MSW's gates, CK's port on its via stack there
    set xk [${L}::cx [${L}::T $MSW g]]
    set yg [${L}::gate_y $MSW]
    set ys [lmap r $msw { ${L}::gate_y $r }]
    foreach y $ys { ${L}::adds [${L}::via1 $xk $y] }
    ${L}::adds [${L}::via2 $xk $yk]
    ${L}::adds [${L}::via2 $xk $yc]
    ${L}::add metal2 [list [expr {$xk - $h1}] [expr {[${L}::min $yc $yk {*}$ys] - $h2}] [expr {$xk + $h1}] [expr {[${L}::max $yc $yk {*}$ys] + $h2}]]
    set gl [${L}::cx [${L}::T $MR2 g]]
    ${L}::add metal3 [list [expr {$gl - $h3}] [expr {$yk - $h3}] [expr {$xk + $h3}] [expr {$yk + $h3}]]
    ${L}::leafport CK over metal3 [list [expr {$xk - $h3}] [expr {$yc - $h3}] [expr {$xk + $h3}] [expr {$yc + $h3}]]

    # AVDD: the tap strip on past the CK stacks and the AOP line, down under the CK line to the right edge
    set tm [${L}::T $tA m]
    set gx [${L}::max [${L}::cx [${L}::T $MR1 g]] [${L}::cx [${L}::T $MR4 g]]]
    set xp [${L}::max [expr {$gx + $h1 + $sp1 + $h1}] [expr {[lindex $bus1 2] + $sp1 + $h1}] [expr {$xa + $h1 + $sp2 + $h2}]]
    if {$xp + $h1 + $sp1 > $xk - $h1 && [lindex $tm 3] + $sp1 > $yg - $h1} { ${L}::fail "reset: AVDD's line past MR1 comes within met1.2 of MSW's gate contact" }
    ${L}::add metal1 [list [lindex $tm 0] [lindex $tm 1] [expr {$xp + $h1}] [lindex $tm 3]]
    ${L}::add metal1 [list [expr {$xp - $h1}] [expr {$yp - $h1}] [expr {$xp + $h1}] [lindex $tm 3]]
    ${L}::side_port AVDD right $xp $yp

    # VDDR: the source buses joined on metal2 at their right ends; VDDB from the tap strip's right end
    set s [${L}::T $MSW s]
    set su [${L}::T $top s]
    foreach y [list [${L}::cy $s] [${L}::cy $su]] { ${L}::adds [${L}::via1 $xr $y] }
    ${L}::add metal2 [list [expr {$xr - $h1}] [expr {[${L}::min [${L}::cy $s] [${L}::cy $su]] - $h1}] [expr {$xr + $h1}] [expr {[${L}::max [${L}::cy $s] [${L}::cy $su]] + $h1}]]
    ${L}::side_port VDDR right $xr [${L}::cy $s]
    ${L}::side_port VDDB right $xt [${L}::cy [${L}::T $tV m]]

    ${L}::finish [list [${L}::I 0.14] 0 [${L}::I 0.14] 0]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::reset [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save reset
    }
}
