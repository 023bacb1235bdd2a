# The TB-STAL slice `tbstal_slice` (architecture, sections 3.1 and 6): draws every leaf from the sizes
# file with its leaf script, places the leaves left to right by the bounding boxes they return, and
# joins their ports in a channel above them: one metal3 track a net (nets whose spans do not meet
# share a track), met by each leaf port's stub (metal2 through via2, or metal4 through via3).
# Ports are labelled on their tracks in the order INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS; AOP,
# AON, VDDB and BST are labelled too, for benches that probe them after extraction. AVSS is the only
# net that taps the substrate: the p-well islands of the pair sit in the deep n-well.
# Writes LEAF.mag and tbstal_slice.mag into the current folder (make layout: build/layout).
#     magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/slice.tcl
# The sizes file is $HODAL_SIZES, or design/tbstal.sizes.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
foreach leaf {inpair tail latch reset bstdrv cb} {
    source [file join $here leaf $leaf.tcl]
}

namespace eval ::hodal::layout::slice {
    # left to right: the pair's deep n-well sits between the tail and the capacitors, away from the
    # n-wells of the latch, reset and driver leaves (nwell.7)
    variable order {cb bstdrv reset latch tail inpair}
    variable probes {AOP AON VDDB BST}
}

# The x offset that puts a leaf right of the placed ones: a well space (nwell.2a) from the last box,
# and the deep n-well rules (nwell.7, dnwell.3) against every placed well.
proc ::hodal::layout::slice::offset {leaf placed} {
    set L ::hodal::layout
    set b [dict get $leaf bbox]
    if {$placed eq ""} { return [expr {-[lindex $b 0]}] }
    set right [lindex [dict get [lindex $placed end] abox] 2]
    set dx [expr {$right + [${L}::R nwell.sp] - [lindex $b 0]}]
    foreach p $placed {
        foreach dn [dict get $leaf dnwells] {
            foreach nw [dict get $p anwells] {
                set dx [${L}::max $dx [expr {[lindex $nw 2] + [${L}::R dnwell.nwell.sp] - [lindex $dn 0]}]]
            }
            foreach d2 [dict get $p adnwells] {
                set dx [${L}::max $dx [expr {[lindex $d2 2] + [${L}::R dnwell.sp] - [lindex $dn 0]}]]
            }
        }
        foreach nw [dict get $leaf nwells] {
            foreach dn [dict get $p adnwells] {
                set dx [${L}::max $dx [expr {[lindex $dn 2] + [${L}::R dnwell.nwell.sp] - [lindex $nw 0]}]]
            }
        }
    }
    return $dx
}

proc ::hodal::layout::slice::draw {sizes} {
    variable order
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
    # the leaves
    set leaves {}
    foreach leaf $order {
        if {![dict exists $inst $leaf]} { ${L}::fail "topology: no instance of leaf $leaf in $top" }
        dict set leaves $leaf [::hodal::layout::leaf::$leaf $sizes]
        save $leaf
    }
    # place them, bottoms at y = 0
    ${L}::newcell $top
    set placed {}
    set stubs {}
    set ymax 0
    foreach leaf $order {
        set r [dict get $leaves $leaf]
        set dx [offset $r $placed]
        set dy [expr {-[lindex [dict get $r bbox] 1]}]
        ${L}::box_to [list 0 0 0 0]
        getcell $leaf child 0 0 parent [${L}::U $dx] [${L}::U $dy]
        identify [dict get $inst $leaf]
        dict set r abox [${L}::shift [dict get $r bbox] $dx $dy]
        dict set r anwells [lmap w [dict get $r nwells] {${L}::shift $w $dx $dy}]
        dict set r adnwells [lmap w [dict get $r dnwells] {${L}::shift $w $dx $dy}]
        lappend placed $r
        set ytop [expr {[dict get $r ytop] + $dy}]
        foreach st [dict get $r stubs] {
            lassign $st net x0 x1 layer
            lappend stubs [list $net [expr {$x0 + $dx}] [expr {$x1 + $dx}] $ytop $layer]
        }
        set ymax [${L}::max $ymax [lindex [dict get $r abox] 3]]
    }
    # tracks: one a net, left-edge order; nets whose spans do not meet share a track
    set th   [${L}::max [expr {[${L}::R via2.w] + 2 * [${L}::R m3.via2.enc]}] [${L}::R via3.w] [${L}::R m3.w]]
    set enc  [${L}::max [${L}::R m3.via2.enc] [${L}::R m3.via3.enc1]]
    set minl [expr {int(ceil([dict get $::hodal::layout::rules m3.area] / [dict get $::hodal::layout::rules grid] / [dict get $::hodal::layout::rules grid] / $th))}]
    set spans {}
    foreach st $stubs {
        lassign $st net x0 x1
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] a b
            dict set spans $net [list [${L}::min $a $x0] [${L}::max $b $x1]]
        } else {
            dict set spans $net [list $x0 $x1]
        }
    }
    foreach p $ports {
        if {![dict exists $spans $p]} { ${L}::fail "$top: port $p reaches no leaf" }
    }
    set nets [lsort -command [list apply {{sp a b} {
        expr {[lindex [dict get $sp $a] 0] - [lindex [dict get $sp $b] 0]}
    }} $spans] [dict keys $spans]]
    set ends {}
    set track {}
    set extent {}
    foreach net $nets {
        lassign [dict get $spans $net] a b
        set x0 [expr {$a - $enc}]
        set x1 [${L}::max [expr {$b + $enc}] [expr {$x0 + $minl}]]
        set t 0
        while {$t < [llength $ends] && [lindex $ends $t] + [${L}::R m3.sp] > $x0} { incr t }
        if {$t == [llength $ends]} { lappend ends $x1 } else { lset ends $t $x1 }
        dict set track $net $t
        dict set extent $net [list $x0 $x1]
    }
    set cy0 [expr {$ymax + [${L}::R m3.sp]}]
    set pitch [expr {$th + [${L}::R m3.sp]}]
    set shapes {}
    set trect {}
    foreach net $nets {
        set ty0 [expr {$cy0 + [dict get $track $net] * $pitch}]
        lassign [dict get $extent $net] x0 x1
        set r [list $x0 $ty0 $x1 [expr {$ty0 + $th}]]
        dict set trect $net $r
        lappend shapes [list metal3 $r]
    }
    # stubs up to their tracks
    foreach st $stubs {
        lassign $st net x0 x1 ytop layer
        set ty0 [lindex [dict get $trect $net] 1]
        switch -- $layer {
            metal2 {
                set v [${L}::R via2.w]
                set vy0 [expr {$ty0 + ($th - $v) / 2}]
                set vx0 [expr {($x0 + $x1 - $v) / 2}]
                lappend shapes [list metal2 [list $x0 $ytop $x1 [expr {$vy0 + $v + [${L}::R m2.via2.enc1]}]]]
                lappend shapes [list via2 [list $vx0 $vy0 [expr {$vx0 + $v}] [expr {$vy0 + $v}]]]
            }
            metal4 {
                set v [${L}::R via3.w]
                set vy0 [expr {$ty0 + ($th - $v) / 2}]
                set vx0 [expr {($x0 + $x1 - $v) / 2}]
                lappend shapes [list metal4 [list $x0 $ytop $x1 [expr {$vy0 + $v + [${L}::R m4.via3.enc]}]]]
                lappend shapes [list via3 [list $vx0 $vy0 [expr {$vx0 + $v}] [expr {$vy0 + $v}]]]
            }
            default { ${L}::fail "$top: no stub layer $layer" }
        }
    }
    ${L}::put $shapes
    # labels: the ports in their order, then the probed inner nets
    set i 0
    foreach net [concat $ports $probes] {
        incr i
        if {![dict exists $trect $net]} { ${L}::fail "$top: net $net has no track" }
        lassign [dict get $trect $net] x0 y0 x1 y1
        ${L}::pin_label $net metal3 [list $x0 $y0 [expr {$x0 + $th}] $y1] [expr {$net in $ports ? $i : 0}]
    }
    save $top
    set bb [${L}::union {*}[lmap p $placed {dict get $p abox}] {*}[dict values $trect]]
    puts "layout: $top [${L}::um [${L}::width $bb]] x [${L}::um [${L}::height $bb]] um"
    return $bb
}

::hodal::layout::main {
    ::hodal::layout::slice::draw [::hodal::sizes::read [::hodal::layout::sizes_file]]
}
