# The slice `tbstal_slice`: its leaves stacked edge to edge, the shared nets on trunks at either side.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
foreach leaf {inpair tail latch reset cb} {
    source [file join $here leaf $leaf.tcl]
}

namespace eval ::hodal::layout::slice {
    # reset lies between the pair and the latch, whose deep n-wells must stand a deep n-well spacing apart
    variable order {tail inpair reset latch}
    # cb lies over tail and inpair, which keep their metal3 clear of its plates
    variable over {cb {tail inpair}}
    # trunk nets from the leaves outwards; VCALP and VDDB are innermost because cb brings them on metal4,
    # AVSS outermost because the tail's pad on it lies level with cb's stubs of other nets. CK has no
    # trunk: CB's plate joins the tail and the reset.
    variable left {VCALP VBL AVSS}
    variable right {VDDB VDDR AVDD VCALN}
    variable probes {AOP AON VDDB}
}

# A drawn leaf moved up by dy: its box, ports and metal3.
proc ::hodal::layout::slice::placement {d dy} {
    set L ::hodal::layout
    dict create dy $dy box [${L}::shift [dict get $d box] 0 $dy] ports [dict get $d ports] \
        metal3 [lmap r [dict get $d metal3] { ${L}::shift $r 0 $dy }]
}

# The port of NET on SIDE of a placed leaf, in the slice's coordinates: {layer rect}.
proc ::hodal::layout::slice::port_of {placed leaf net side} {
    foreach q [dict get $placed $leaf ports] {
        lassign $q n s layer r
        if {$n eq $net && $s eq $side} { return [list $layer [::hodal::layout::shift $r 0 [dict get $placed $leaf dy]]] }
    }
    ::hodal::layout::fail "slice: $leaf brings no $net $side"
}

# CK on CB's plate: the tail's metal2 gate line lands on a via2 just right of CB, and a metal4 jumper
# from the plate's top edge crosses the reset's AVDD line down onto the reset's CK stack. The plate is
# grown for both vias as a whole, since the kit allows no metal3 edge but the plate's own within
# capm.11 of the capacitor. Returns {shapes grown-plate {}}, or {{} {} why} where the sizes leave no
# room for it.
proc ::hodal::layout::slice::ck_plan {placed} {
    set L ::hodal::layout
    set m3a [${L}::area_side m3.area]
    set wide [${L}::R m3.wide.sp]
    lassign [port_of $placed cb CK over] - plate
    set capm [${L}::grow $plate [expr {-[${L}::R m3.capm.enc]}]]
    lassign $plate px0 py0 px1 py1
    set shapes {}

    # the tail: on along its row to a via2 a capm.8 spacing right of CB
    lassign [port_of $placed tail CK right] layer r
    if {$layer ne "metal2"} { ${L}::fail "slice: the tail brings CK on $layer, not metal2" }
    set xv [expr {[lindex $capm 2] + [${L}::R capm.via2.sp] + [${L}::R via2.w] / 2}]
    set yv [${L}::cy $r]
    if {$yv - $m3a / 2 < $py0 || $yv + $m3a / 2 > $py1} {
        return [list {} {} "the tail's CK at [${L}::um $yv] um is beside no part of CB's plate"]
    }
    set via2 [${L}::via2 $xv $yv]
    lappend shapes [list metal2 [list [lindex $r 0] [lindex $r 1] [expr {$xv + [${L}::R via2.w] / 2}] [lindex $r 3]]] {*}$via2
    set px1 [${L}::max $px1 [lindex [lindex $via2 end 1] 2]]

    # the reset: the plate's top a wide-metal spacing short of the lowest metal3 of another leaf over it
    lassign [port_of $placed reset CK over] - k
    set xj [${L}::cx $k]
    set yk [${L}::cy $k]
    if {$xj - $m3a / 2 < $px0 || $xj + $m3a / 2 > $px1} {
        return [list {} {} "the reset's CK at [${L}::um $xj] um lies beside CB's plate, not over it"]
    }
    # the other leaves' metal3, their side ports run on out to the trunks
    set far 1000000
    set others {}
    dict for {leaf p} $placed {
        if {$leaf eq "cb"} continue
        foreach q [dict get $p metal3] { lappend others [list $leaf $q] }
        foreach q [dict get $p ports] {
            lassign $q net side layer r
            if {$layer ne "metal3" || $side ni {left right}} continue
            set r [${L}::shift $r 0 [dict get $p dy]]
            if {$side eq "right"} { lset r 2 $far } else { lset r 0 -$far }
            lappend others [list $leaf $r]
        }
    }
    set top {}
    foreach o $others {
        lassign $o leaf q
        if {[lindex $q 3] > $py0 - $wide && [lindex $q 0] < $px1 + $wide && [lindex $q 2] > $px0 - $wide} {
            if {[lindex $q 1] < $py1 + $wide} {
                return [list {} {} "metal3 of $leaf at y [${L}::um [lindex $q 1]] to [${L}::um [lindex $q 3]] um lies within [${L}::um $wide] um of CB's plate"]
            }
            set top [expr {$top eq "" ? [lindex $q 1] : [${L}::min $top [lindex $q 1]]}]
        }
    }
    if {$top eq ""} { return [list {} {} "no metal3 of another leaf lies over CB's plate"] }
    set py1 [expr {$top - $wide}]
    set yt [expr {$py1 - $m3a / 2}]
    set below [expr {[lindex $capm 3] - [${L}::R capm.mimcc.enc] + [${L}::R m4.mimcc.enc]}]
    if {$yt - [${L}::R via3.w] / 2 < [lindex $capm 3] + [${L}::R capm.via3.sp] || $yt - $m3a / 2 - $below < [${L}::R m4.wide.sp]} {
        return [list {} {} "no room for a via3 between CB and the metal3 at [${L}::um $top] um"]
    }
    set grown [list $px0 $py0 $px1 $py1]
    set lower [${L}::via3 $xj $yt]
    set upper [${L}::via3 $xj $yk]
    lappend shapes [list metal3 $grown] {*}$lower {*}$upper [list metal4 [${L}::union [lindex $lower end 1] [lindex $upper end 1]]]
    list $shapes $grown {}
}

# Where CK cannot run on CB's plate: the side ports that take it to a trunk instead, CB's plate at its
# lower right corner and the reset's stack each out to its leaf's right edge.
proc ::hodal::layout::slice::ck_sides {placed} {
    set L ::hodal::layout
    set m3a [${L}::area_side m3.area]
    set out [list [concat tail right [port_of $placed tail CK right]]]
    lassign [port_of $placed cb CK over] - plate
    lappend out [list cb right metal3 [list [expr {[lindex $plate 2] - $m3a}] [lindex $plate 1] [lindex [dict get $placed cb box] 2] [expr {[lindex $plate 1] + $m3a}]]]
    lassign [port_of $placed reset CK over] - k
    lappend out [list reset right metal3 [list [lindex $k 0] [lindex $k 1] [lindex [dict get $placed reset box] 2] [lindex $k 3]]]
    return $out
}

proc ::hodal::layout::slice::draw {sizes} {
    variable order
    variable over
    variable left
    variable right
    variable probes
    set L ::hodal::layout
    set s $::hodal::topo::tbstal::slice
    set top [dict get $s name]
    set ports [dict get $s ports]
    set inst {}
    foreach i [dict get $s instances] {
        lassign $i iname cell nets
        set lports [dict get $::hodal::topo::tbstal::leaves $cell ports]
        if {$lports ne $nets} { ${L}::fail "topology: instance $iname of $cell joins $nets, not its ports $lports" }
        dict set inst $cell $iname
    }

    # leaves bottom to top, each drawn to meet the top edge of the one below
    set below {}
    set y 0
    set placed {}
    foreach leaf $order {
        if {![dict exists $inst $leaf]} { ${L}::fail "topology: no instance of leaf $leaf in $top" }
        set d [::hodal::layout::leaf::$leaf $sizes $below]
        save $leaf
        set dy [expr {$y - [lindex [dict get $d box] 1]}]
        dict set placed $leaf [placement $d $dy]
        set below [${L}::edge $d top]
        set y [expr {[lindex [dict get $d box] 3] + $dy}]
    }

    # no two leaf boxes of the stack overlap
    set boxes {}
    dict for {leaf p} $placed { dict set boxes $leaf [dict get $p box] }
    set clash [${L}::overlap_pair $boxes]
    if {[llength $clash]} { ${L}::fail "slice: the boxes of [join $clash { and }] overlap" }

    # the capacitors over the stack's foot, lowered where the metal3 of a leaf above comes near
    lassign $over oleaf under
    if {![dict exists $inst $oleaf]} { ${L}::fail "topology: no instance of leaf $oleaf in $top" }
    set d [::hodal::layout::leaf::$oleaf $sizes {}]
    save $oleaf
    set shapes {}
    foreach r [dict get $d mimcap] { lappend shapes [list [${L}::R capm.m3.sp] $r] }
    foreach r [dict get $d metal3] { lappend shapes [list [${L}::R m3.wide.sp] $r] }
    set others {}
    dict for {leaf p} $placed {
        foreach r [dict get $p metal3] { lappend others [list $leaf $r] }
    }
    set start [expr {[lindex [dict get $placed [lindex $under 0] box] 1] - [lindex [dict get $d box] 1]}]
    lassign [${L}::overlay_dy $oleaf $shapes $others $start] dy why
    if {$dy eq ""} { ${L}::fail "slice: over [join $under { and }], $why" }
    dict set placed $oleaf [placement $d $dy]

    ${L}::newcell $top
    foreach leaf [concat $order $oleaf] {
        set dy [dict get $placed $leaf dy]
        ${L}::box_to [list 0 $dy 0 $dy]
        getcell $leaf child 0 0 parent 0 [${L}::U $dy]
        identify [dict get $inst $leaf]
    }

    # side ports of the leaves, in the slice's coordinates
    set sides {}
    dict for {leaf p} $placed {
        foreach q [dict get $p ports] {
            lassign $q net side layer r
            if {$side ni {left right}} continue
            dict lappend sides $net [list $leaf $side $layer [${L}::shift $r 0 [dict get $p dy]]]
        }
    }
    set bb {}
    dict for {leaf p} $placed { set bb [${L}::union $bb [dict get $p box]] }
    lassign $bb sx0 sy0 sx1 sy1

    # CK on CB's plate, or on the outermost trunk at the right where the sizes leave no room for it
    lassign [ck_plan $placed] spine plate why
    if {$why ne ""} {
        puts "layout: CK on a trunk, as $why"
        dict set sides CK [ck_sides $placed]
        foreach q [dict get $sides CK] { ${L}::put [list [lrange $q 2 3]] }
        lappend right CK
    }

    # trunks on metal4 and the stubs that reach them
    # trunks a metal4 spacing apart, the first a wide-metal spacing out from the leaves, whose MIM
    # plates reach their edges
    set tw [${L}::I 0.50]
    set tp [expr {$tw + [${L}::R m4.sp]}]
    set clear [${L}::R m4.wide.sp]
    set m3a [${L}::area_side m3.area]
    set labels {}
    foreach {side nets} [list left $left right $right] {
        set i 0
        foreach net $nets {
            if {![dict exists $sides $net]} { ${L}::fail "slice: no leaf brings $net to a side" }
            set xc [expr {$side eq "left" ? $sx0 - $clear - $i * $tp - $tw / 2 : $sx1 + $clear + $i * $tp + $tw / 2}]
            incr i
            set ys {}
            set pads {}
            set vias {}
            foreach q [dict get $sides $net] {
                lassign $q leaf s layer r
                if {$s ne $side} { ${L}::fail "slice: $leaf brings $net to its $s side, but its trunk is at the $side" }
                lappend ys [${L}::cy $r]
                set far [expr {$side eq "left" ? $xc - $tw / 2 : $xc + $tw / 2}]
                set near [expr {$side eq "left" ? [lindex $r 0] : [lindex $r 2]}]
                set stub [list [${L}::min $far $near] [lindex $r 1] [${L}::max $far $near] [lindex $r 3]]
                ${L}::put [list [list $layer $stub]]
                set y [${L}::cy $r]
                set pad [list [expr {$y - $m3a / 2}] [expr {$y + $m3a / 2}]]
                # a via3 nearer than a cut pitch to another of the trunk is left out: their pads join
                set lone 1
                foreach v $vias { if {abs($v - $y) < [${L}::R via3.w] + [${L}::R via3.sp]} { set lone 0 } }
                if {$layer eq "metal2"} {
                    ${L}::put [${L}::via2 $xc $y]
                    lappend pads $pad
                } elseif {$layer eq "metal3"} {
                    lappend pads [list [${L}::min [lindex $pad 0] [lindex $r 1]] [${L}::max [lindex $pad 1] [lindex $r 3]]]
                }
                if {$layer in {metal2 metal3}} {
                    if {$lone} {
                        ${L}::put [${L}::via3 $xc $y]
                        lappend vias $y
                    } else {
                        ${L}::put [list [list metal3 [${L}::pad $xc $y $m3a]]]
                    }
                } elseif {$layer ne "metal4"} {
                    ${L}::fail "slice: $leaf brings $net on $layer, not metal2, metal3 or metal4"
                }
            }
            # pads of one trunk closer than the metal3 spacing are joined
            set pads [lsort -integer -index 0 $pads]
            foreach a [lrange $pads 0 end-1] b [lrange $pads 1 end] {
                if {[lindex $b 0] > [lindex $a 1] && [lindex $b 0] - [lindex $a 1] < [${L}::R m3.sp]} {
                    set h [expr {[${L}::max $m3a $tw] / 2}]
                    ${L}::put [list [list metal3 [list [expr {$xc - $h}] [lindex $a 1] [expr {$xc + $h}] [lindex $b 0]]]]
                }
            }
            set trunk [list [expr {$xc - $tw / 2}] [expr {[${L}::min {*}$ys] - $m3a / 2}] [expr {$xc + $tw / 2}] [expr {[${L}::max {*}$ys] + $m3a / 2}]]
            ${L}::put [list [list metal4 $trunk]]
            dict set labels $net [list metal4 $trunk]
            set bb [${L}::union $bb $trunk]
        }
    }

    if {$why eq ""} {
        ${L}::put $spine
        dict set labels CK [list metal3 $plate]
    }

    # labels on the leaves' own ports for the nets without a trunk
    foreach {net leaf side} {INP inpair left INN inpair right OUTP latch bottom OUTN latch bottom AOP latch bottom AON latch bottom} {
        foreach q [dict get $placed $leaf ports] {
            lassign $q n s layer r
            if {$n eq $net && $s eq $side} { dict set labels $net [list $layer [${L}::shift $r 0 [dict get $placed $leaf dy]]] }
        }
    }
    set i 0
    foreach net [concat $ports $probes] {
        incr i
        if {![dict exists $labels $net]} { ${L}::fail "$top: net $net has no label place" }
        lassign [dict get $labels $net] layer r
        ${L}::put [list [list $layer $r]]
        ${L}::pin_label $net $layer $r [expr {$net in $ports ? $i : 0}]
    }
    save $top

    # The footprint is read from this GDS, not from Magic's box, which leaves out the implants
    # Magic grows only on writing.
    gds write $top
    return $bb
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::slice::draw [::hodal::sizes::read [::hodal::layout::sizes_file]]
    }
}
