# Leaf `cb`: the boost capacitor CB (cap_mim_m3_1, top plate VDDB on the capm plate, bottom plate BST
# on metal3) and the decoupling capacitors CDP (top VCALP) and CDN (top VCALN) on one AVSS bottom
# plate (architecture, section 6). The MIM layers are painted here from the sizes, w along x and l
# along y as Magic's extraction reads them; after drawing, each capm is measured in the layout, and
# a drawn side that differs from the sizes (a side off the drawing grid, or any other cause) stops
# the drawing with one line naming the device and both sizes (review finding DR8).
# Each plate reaches the leaf's upper edge on a metal4 stub, clear of the capm by capm.11.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/cb.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# A size in um on the drawing grid, as near as Magic can draw it (the check below judges it).
proc ::hodal::layout::leaf::cb_snap {um} {
    expr {round(double($um) / [dict get $::hodal::layout::rules grid])}
}

proc ::hodal::layout::leaf::cb {sizes} {
    set L ::hodal::layout
    set leaf cb
    set ports [dict get $::hodal::topo::tbstal::leaves $leaf ports]
    set caps {}
    foreach name {CB CDP CDN} {
        set dev [${L}::device $sizes $leaf $name]
        if {[::hodal::sizes::kind [dict get $dev model]] ne "mim"} { ${L}::fail "$leaf: $name is no MIM" }
        dict set caps $name $dev
        dict set caps $name W [cb_snap [dict get $dev w]]
        dict set caps $name L [cb_snap [dict get $dev l]]
        set inner [${L}::min [expr {[dict get $caps $name W] - 2 * [${L}::R capm.mimcc.enc]}] \
                             [expr {[dict get $caps $name L] - 2 * [${L}::R capm.mimcc.enc]}]]
        if {$inner < [${L}::R mimcc.w]} {
            ${L}::fail "$leaf: $name w [dict get $dev w] l [dict get $dev l] um leaves no room for its top-plate contact"
        }
    }
    ${L}::newcell $leaf
    set ce   [${L}::R m3.capm.enc]
    set v3   [${L}::R via3.w]
    set e3   [${L}::R m3.via3.enc1]
    set e4   [${L}::R m4.via3.enc]
    set inset [expr {[${L}::R capm.mimcc.enc] - [${L}::R m4.mimcc.enc]}]
    # a via3 beside a capm: clear of the capm (capm.5) and of the top plate's metal4 (met4.5b)
    set vgap [${L}::max [${L}::R capm.via3.sp] [expr {[${L}::R m4.wide.sp] + $e4 - $inset}]]
    set shapes {}
    set stubs {}
    # capm places: CB at the origin, CDP clear of CB's plate (capm.11), CDN capm.2a beside CDP
    set x 0
    foreach name {CB CDP CDN} {
        set W [dict get $caps $name W]
        set Lc [dict get $caps $name L]
        dict set caps $name capm [list $x 0 [expr {$x + $W}] $Lc]
        if {$name eq "CB"} {
            set x [expr {$x + $W + $ce + [${L}::R capm.m3.sp]}]
        } else {
            set x [expr {$x + $W + [${L}::R capm.sp]}]
        }
    }
    set ytop [expr {[${L}::max [dict get $caps CB L] [dict get $caps CDP L] [dict get $caps CDN L]] + [${L}::R capm.m3.sp]}]
    # top plates: capm, its contact, metal4 and a stub up to ytop
    set sw4 [expr {$v3 + 2 * $e4}]
    foreach name {CB CDP CDN} {
        set c [dict get $caps $name capm]
        lappend shapes [list mimcap $c]
        set cc [${L}::grow $c [expr {-[${L}::R capm.mimcc.enc]}]]
        lappend shapes [list mimcc $cc]
        set m4 [${L}::grow $cc [${L}::R m4.mimcc.enc]]
        lappend shapes [list metal4 $m4]
        set cx [expr {([lindex $m4 0] + [lindex $m4 2]) / 2}]
        set sx0 [expr {$cx - $sw4 / 2}]
        lappend shapes [list metal4 [list $sx0 [lindex $m4 1] [expr {$sx0 + $sw4}] $ytop]]
        lappend stubs [list [dict get $caps $name top] $sx0 [expr {$sx0 + $sw4}]]
    }
    # bottom plates: BST under CB with its via3 at the left; AVSS under CDP and CDN, via3 at the right
    set c [dict get $caps CB capm]
    set vx1 [expr {[lindex $c 0] - $vgap}]
    set vx0 [expr {$vx1 - $v3}]
    set via [list $vx0 [expr {[lindex $c 3] - $v3}] $vx1 [lindex $c 3]]
    set plate [${L}::union [${L}::grow $c $ce] [list [expr {$vx0 - $e3}] [lindex $via 1] [expr {$vx1 + $e3}] [lindex $via 3]]]
    lappend shapes [list metal3 $plate] [list via3 $via] [list metal4 [list [expr {$vx0 - $e4}] [expr {[lindex $via 1] - $e4}] [expr {$vx1 + $e4}] $ytop]]
    set stubs [linsert $stubs 1 [list [dict get $caps CB bottom] [expr {$vx0 - $e4}] [expr {$vx1 + $e4}]]]
    set bbox $plate
    if {[dict get $caps CDP bottom] ne [dict get $caps CDN bottom]} { ${L}::fail "$leaf: CDP and CDN have different bottom plates" }
    set cp [dict get $caps CDP capm]
    set cn [dict get $caps CDN capm]
    set vx0 [expr {[lindex $cn 2] + $vgap}]
    set vx1 [expr {$vx0 + $v3}]
    set via [list $vx0 [expr {[lindex $cn 3] - $v3}] $vx1 [lindex $cn 3]]
    set plate [${L}::union [${L}::grow [${L}::union $cp $cn] $ce] [list [expr {$vx0 - $e3}] [lindex $via 1] [expr {$vx1 + $e3}] [lindex $via 3]]]
    lappend shapes [list metal3 $plate] [list via3 $via] [list metal4 [list [expr {$vx0 - $e4}] [expr {[lindex $via 1] - $e4}] [expr {$vx1 + $e4}] $ytop]]
    lappend stubs [list [dict get $caps CDP bottom] [expr {$vx0 - $e4}] [expr {$vx1 + $e4}]]
    set bbox [${L}::union $bbox $plate [list [lindex $bbox 0] 0 [lindex $plate 2] $ytop]]
    ${L}::put $shapes
    # the drawn capm of each device against its sizes (DR8)
    foreach name {CB CDP CDN} {
        ${L}::box_to [${L}::grow [dict get $caps $name capm] $ce]
        select clear
        select area mimcap
        lassign [select bbox] x0 y0 x1 y1
        select clear
        set dw [${L}::um [expr {$x1 - $x0}]]
        set dl [${L}::um [expr {$y1 - $y0}]]
        set w [dict get $caps $name w]
        set l [dict get $caps $name l]
        if {abs($dw - $w) > 1e-9 || abs($dl - $l) > 1e-9} {
            ${L}::fail "$leaf: $name is drawn w $dw l $dl um but the sizes say w $w l $l um (DR8)"
        }
    }
    # ports on the metal4 stubs, in the topology's port order
    set lh [expr {$sw4}]
    foreach s $stubs {
        lassign $s net sx0 sx1
        ${L}::pin_label $net metal4 [list $sx0 [expr {$ytop - $lh}] $sx1 $ytop] [expr {[lsearch -exact $ports $net] + 1}]
    }
    ${L}::leaf_result $leaf $bbox $ytop $stubs metal4 {} {}
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::cb [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save cb
    }
}
