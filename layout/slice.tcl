# The slice `tbstal_slice`: its leaves stacked edge to edge, the shared nets on trunks at either side.
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
foreach leaf {inpair tail latch reset cb} {
    source [file join $here leaf $leaf.tcl]
}

namespace eval ::hodal::layout::slice {
    # reset lies between the pair and the latch, whose deep n-wells must stand a deep n-well spacing apart
    variable order {tail inpair reset latch cb}
    # trunk nets from the leaves outwards; VCALP and VDDB are innermost because cb brings them on metal4
    variable left {VCALP AVSS VBL}
    variable right {VDDB VDDR CK AVDD VCALN}
    variable probes {AOP AON VDDB}
}

proc ::hodal::layout::slice::draw {sizes} {
    variable order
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
        dict set placed $leaf [dict create dy $dy box [${L}::shift [dict get $d box] 0 $dy] ports [dict get $d ports]]
        set below [${L}::edge $d top]
        set y [expr {[lindex [dict get $d box] 3] + $dy}]
    }

    # no two leaf boxes overlap
    set boxes {}
    dict for {leaf p} $placed { dict set boxes $leaf [dict get $p box] }
    set clash [${L}::overlap_pair $boxes]
    if {[llength $clash]} { ${L}::fail "slice: the boxes of [join $clash { and }] overlap" }

    ${L}::newcell $top
    foreach leaf $order {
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
            foreach q [dict get $sides $net] {
                lassign $q leaf s layer r
                if {$s ne $side} { ${L}::fail "slice: $leaf brings $net to its $s side, but its trunk is at the $side" }
                lappend ys [${L}::cy $r]
                set far [expr {$side eq "left" ? $xc - $tw / 2 : $xc + $tw / 2}]
                set near [expr {$side eq "left" ? [lindex $r 0] : [lindex $r 2]}]
                set stub [list [${L}::min $far $near] [lindex $r 1] [${L}::max $far $near] [lindex $r 3]]
                ${L}::put [list [list $layer $stub]]
                if {$layer eq "metal3"} {
                    ${L}::put [${L}::via3 $xc [${L}::cy $r]]
                } elseif {$layer ne "metal4"} {
                    ${L}::fail "slice: $leaf brings $net on $layer, not metal3 or metal4"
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
