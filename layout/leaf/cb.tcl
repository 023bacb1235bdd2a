# Leaf `cb`: CDP and CDN on one AVSS plate, CB over them; the MIM layers painted here from the sizes.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::cb {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin cb
    set ce  [${L}::R m3.capm.enc]
    set cce [${L}::R capm.mimcc.enc]
    set cm3 [${L}::R capm.m3.sp]
    set m3a [${L}::area_side m3.area]
    set mb  [${L}::I 0.20]
    set caps {}
    foreach name {CB CDP CDN} {
        set dev [${L}::device $sizes cb $name]
        if {[::hodal::sizes::kind [dict get $dev model]] ne "mim"} { ${L}::fail "cb: $name is no MIM" }
        set Wc [expr {round(double([dict get $dev w]) / [dict get $::hodal::layout::rules grid])}]
        set Lc [expr {round(double([dict get $dev l]) / [dict get $::hodal::layout::rules grid])}]
        if {[${L}::min $Wc $Lc] - 2 * $cce < [${L}::R mimcc.w]} {
            ${L}::fail "cb: $name w [dict get $dev w] l [dict get $dev l] um leaves no room for its top-plate contact"
        }
        dict set caps $name [dict create dev $dev W $Wc L $Lc]
    }

    # CDP and CDN side by side on one AVSS plate, over the VCALP and VCALN stubs' row
    set half [expr {[${L}::R capm.sp] / 2}]
    set yd [expr {$mb + $m3a + [${L}::R m3.sp] + $ce}]
    set Ln [${L}::max [dict get $caps CDP L] [dict get $caps CDN L]]
    dict set caps CDN capm [list $half $yd [expr {$half + [dict get $caps CDN W]}] [expr {$yd + [dict get $caps CDN L]}]]
    dict set caps CDP capm [list [expr {-$half - [dict get $caps CDP W]}] $yd [expr {-$half}] [expr {$yd + [dict get $caps CDP L]}]]
    set plate [${L}::grow [${L}::union [dict get $caps CDP capm] [dict get $caps CDN capm]] $ce]
    ${L}::add metal3 $plate

    # CB centred over them, its BST plate clear of the AVSS plate
    set yc [expr {[lindex $plate 3] + $cm3}]
    set Wb [dict get $caps CB W]
    dict set caps CB capm [list [expr {-$Wb / 2}] $yc [expr {$Wb - $Wb / 2}] [expr {$yc + [dict get $caps CB L]}]]
    set bst [${L}::grow [dict get $caps CB capm] $ce]
    ${L}::add metal3 $bst

    # capm, contact and metal4 of each top plate
    set sw4 [${L}::max [${L}::R m4.w] [expr {[${L}::R via3.w] + 2 * [${L}::R m4.via3.enc]}]]
    set hw4 [expr {$sw4 / 2}]
    foreach name {CB CDP CDN} {
        set c [dict get $caps $name capm]
        ${L}::add mimcap $c
        set cc [${L}::grow $c [expr {-$cce}]]
        ${L}::add mimcc $cc
        ${L}::add metal4 [${L}::grow $cc [${L}::R m4.mimcc.enc]]
    }

    # VDDB: CB's top plate out to the left on metal4
    set c [dict get $caps CB capm]
    set y [${L}::cy $c]
    ${L}::leafport VDDB left metal4 [list [expr {[lindex $c 0] + $cce}] [expr {$y - $hw4}] [expr {[lindex $c 0] + $cce + $sw4}] [expr {$y + $hw4}]]

    # BST: CB's plate out to the right on metal3
    ${L}::leafport BST right metal3 [list [expr {[lindex $bst 2] - $m3a}] [expr {$y - $m3a / 2}] [lindex $bst 2] [expr {$y + $m3a / 2}]]

    # VCALP, VCALN: each top plate on metal4 clear of the capm, down to metal3, out to its side
    set ys [expr {$mb + $m3a / 2}]
    foreach {name net side sign} {CDP VCALP left -1 CDN VCALN right 1} {
        set c [dict get $caps $name capm]
        set edge [expr {$sign < 0 ? [lindex $c 0] : [lindex $c 2]}]
        set xv [expr {$edge + $sign * ($cm3 + $m3a / 2)}]
        set yc4 [${L}::cy $c]
        ${L}::add metal4 [list [${L}::min $xv [expr {$edge - $sign * $cce}]] [expr {$yc4 - $hw4}] [${L}::max $xv [expr {$edge - $sign * $cce}]] [expr {$yc4 + $hw4}]]
        ${L}::add metal4 [list [expr {$xv - $hw4}] [expr {$ys - $hw4}] [expr {$xv + $hw4}] [expr {$yc4 + $hw4}]]
        ${L}::adds [list [list via3 [${L}::pad $xv $ys [${L}::R via3.w]]] [list metal4 [${L}::pad $xv $ys $m3a]]]
        ${L}::leafport $net $side metal3 [${L}::pad $xv $ys $m3a]
    }

    # AVSS: the plate's lower left corner out to the left, under the VCALP stub's row
    set ya [expr {[lindex $plate 1] + $m3a / 2}]
    if {$ya - $m3a / 2 < $ys + $m3a / 2 + [${L}::R m3.sp]} { set ya [expr {$ys + $m3a + [${L}::R m3.sp]}] }
    ${L}::add metal3 [list [lindex $plate 0] [lindex $plate 1] [expr {[lindex $plate 0] + $m3a}] [expr {$ya + $m3a / 2}]]
    set xl [expr {[lindex [dict get $caps CDP capm] 0] - $cm3 - $m3a - [${L}::R m3.sp]}]
    ${L}::leafport AVSS left metal3 [list $xl [expr {$ya - $m3a / 2}] [expr {[lindex $plate 0] + $m3a}] [expr {$ya + $m3a / 2}]]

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
