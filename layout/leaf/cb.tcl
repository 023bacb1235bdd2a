# Leaf `cb`: CDP, CDL, CDN and XV in a row on one AVSS plate, CB on its CK plate beside them.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::cb {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin cb
    set ce  [${L}::R m3.capm.enc]
    set cce [${L}::R capm.mimcc.enc]
    set cm3 [${L}::R capm.m3.sp]
    set csp [${L}::R capm.sp]
    set m3a [${L}::area_side m3.area]
    set mb  [${L}::I 0.20]
    set sw4 [${L}::max [${L}::R m4.w] [expr {[${L}::R via3.w] + 2 * [${L}::R m4.via3.enc]}]]
    set hw4 [expr {$sw4 / 2}]
    set row {CDP CDL CDN XV}
    set caps {}
    foreach name [concat $row CB] {
        set dev [${L}::device $sizes cb $name]
        if {[::hodal::sizes::kind [dict get $dev model]] ne "mim"} { ${L}::fail "cb: $name is no MIM" }
        foreach k {w l} {
            if {[dict get $dev $k] < [${L}::um [${L}::R capm.w]]} {
                ${L}::fail "cb: $name $k [dict get $dev $k] um is below the MIM's least side of [${L}::um [${L}::R capm.w]] um (capm.1)"
            }
        }
        set Wc [expr {round(double([dict get $dev w]) / [dict get $::hodal::layout::rules grid])}]
        set Lc [expr {round(double([dict get $dev l]) / [dict get $::hodal::layout::rules grid])}]
        dict set caps $name [dict create dev $dev W $Wc L $Lc]
    }

    # the row over a metal3 stub row, bottoms level, a capm spacing apart, the row and CB centred on the axis
    set ys [expr {$mb + $m3a / 2}]
    set yc [expr {$mb + $m3a + $cm3}]
    set span [expr {([llength $row] - 1) * $csp + $ce + $cm3 + [dict get $caps CB W] + $ce}]
    foreach name $row { incr span [dict get $caps $name W] }
    set x [expr {-$span / 2 + $ce}]
    foreach name $row {
        dict set caps $name capm [list $x $yc [expr {$x + [dict get $caps $name W]}] [expr {$yc + [dict get $caps $name L]}]]
        set x [expr {$x + [dict get $caps $name W] + $csp}]
    }
    set plate {}
    foreach name $row { set plate [${L}::union $plate [${L}::grow [dict get $caps $name capm] $ce]] }
    ${L}::add metal3 $plate

    # CB right of the row, its CK plate a capm-to-metal3 spacing clear of the AVSS plate
    set xb [expr {[lindex $plate 2] + $cm3}]
    dict set caps CB capm [list $xb $yc [expr {$xb + [dict get $caps CB W]}] [expr {$yc + [dict get $caps CB L]}]]
    set ck [${L}::grow [dict get $caps CB capm] $ce]
    ${L}::add metal3 $ck

    # capm, contact and metal4 of each top plate
    dict for {name c} $caps {
        set r [dict get $c capm]
        ${L}::add mimcap $r
        set cc [${L}::grow $r [expr {-$cce}]]
        ${L}::add mimcc $cc
        ${L}::add metal4 [${L}::grow $cc [${L}::R m4.mimcc.enc]]
        dict set caps $name top [${L}::grow $cc [${L}::R m4.mimcc.enc]]
    }

    # VDDB: XV's and CB's top plates joined on metal4, out to the right
    set tx [dict get $caps XV top]
    set tb [dict get $caps CB top]
    set y [expr {([${L}::max [lindex $tx 1] [lindex $tb 1]] + [${L}::min [lindex $tx 3] [lindex $tb 3]]) / 2}]
    ${L}::add metal4 [list [lindex $tx 2] [expr {$y - $hw4}] [lindex $tb 0] [expr {$y + $hw4}]]
    ${L}::leafport VDDB right metal4 [list [expr {[lindex $tb 2] - $sw4}] [expr {$y - $hw4}] [lindex $tb 2] [expr {$y + $hw4}]]

    # CK: CB's plate itself, which the slice reaches from the tail and the reset
    ${L}::leafport CK over metal3 $ck

    # VCALP: CDP's top plate out to the left on metal4
    set tp [dict get $caps CDP top]
    set y [${L}::cy $tp]
    ${L}::leafport VCALP left metal4 [list [lindex $tp 0] [expr {$y - $hw4}] [expr {[lindex $tp 0] + $sw4}] [expr {$y + $hw4}]]

    # AVSS: the plate's lower left corner out to the left, under VCALP
    ${L}::leafport AVSS left metal3 [list [lindex $plate 0] [lindex $plate 1] [expr {[lindex $plate 0] + $m3a}] [expr {[lindex $plate 1] + $m3a}]]

    # VBL and VCALN: each top plate down on metal4 to the stub row, out on metal3 to its side
    foreach {name net side} {CDL VBL left CDN VCALN right} {
        set t [dict get $caps $name top]
        set xv [${L}::cx $t]
        ${L}::add metal4 [list [expr {$xv - $hw4}] [expr {$ys - $m3a / 2}] [expr {$xv + $hw4}] [lindex $t 3]]
        ${L}::adds [list [list via3 [${L}::pad $xv $ys [${L}::R via3.w]]] [list metal4 [${L}::pad $xv $ys $m3a]]]
        ${L}::leafport $net $side metal3 [${L}::pad $xv $ys $m3a]
    }

    set r [${L}::finish [list [${L}::I 0.30] $mb [${L}::I 0.30] [${L}::I 0.30]]]

    # the drawn capm of each device against its sizes: a side off the drawing grid, or any other cause,
    # would draw another capacitor than the netlist's
    dict for {name c} $caps {
        ${L}::box_to [${L}::grow [dict get $c capm] $ce]
        select clear
        select area mimcap
        lassign [select bbox] x0 y0 x1 y1
        select clear
        set dw [${L}::um [expr {$x1 - $x0}]]
        set dl [${L}::um [expr {$y1 - $y0}]]
        set w [dict get $c dev w]
        set l [dict get $c dev l]
        if {abs($dw - $w) > 1e-9 || abs($dl - $l) > 1e-9} {
            ${L}::fail "cb: $name is drawn w $dw l $dl um but the sizes say w $w l $l um"
        }
    }
    return $r
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::cb [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save cb
    }
}
