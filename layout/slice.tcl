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
    # AVSS and CK outermost because the tail's pads on them lie level with cb's stubs of other nets
    variable left {VCALP VBL AVSS}
    variable right {VDDB VDDR AVDD VCALN CK}
    variable probes {AOP AON VDDB}
}

# A drawn leaf moved up by dy: its box, ports and metal3.
proc ::hodal::layout::slice::placement {d dy} {
    set L ::hodal::layout
    dict create dy $dy box [${L}::shift [dict get $d box] 0 $dy] ports [dict get $d ports] \
        metal3 [lmap r [dict get $d metal3] { ${L}::shift $r 0 $dy }]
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
    puts "layout: $top [${L}::um [${L}::width $bb]] x [${L}::um [${L}::height $bb]] um, [format %.1f [expr {[${L}::um [${L}::width $bb]] * [${L}::um [${L}::height $bb]]}]] um2"
    return $bb
}

::hodal::layout::main {
    ::hodal::layout::slice::draw [::hodal::sizes::read [::hodal::layout::sizes_file]]
}
