# The TB-STAL slice `tbstal_slice` (architecture, sections 3.1 and 6): computes one floorplan from the
# sizes file (layout/lib.tcl, `plan`), draws every leaf from it with its leaf script, places every leaf
# at the origin so that they interleave (the latch over the pair's drains, the reset pMOS beside the
# latch, the VDDB devices in one n-well, the boost driver and CB beside them), and adds the slice's
# short joints between the leaves. Ports are labelled in the order INP INN CK VCALP VCALN OUTP OUTN
# AVDD AVSS; AOP, AON, VDDB and BST are labelled too, for benches that probe them after extraction.
# AVSS is the only net that taps the substrate: the p-well islands of the pair sit in the deep n-well.
# Writes LEAF.mag and tbstal_slice.mag into the current folder (make layout: build/layout).
#     magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/slice.tcl
# The sizes file is $HODAL_SIZES, or design/tbstal.sizes.

set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]
foreach leaf {inpair tail latch reset bstdrv cb} {
    source [file join $here leaf $leaf.tcl]
}

namespace eval ::hodal::layout::slice {
    variable order {inpair tail latch reset bstdrv cb}
    variable probes {AOP AON VDDB BST}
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
    set P [${L}::plan $sizes]
    set bb {}
    foreach leaf $order {
        if {![dict exists $inst $leaf]} { ${L}::fail "topology: no instance of leaf $leaf in $top" }
        set bb [${L}::union $bb [::hodal::layout::leaf::$leaf $sizes $P]]
        save $leaf
    }
    ${L}::newcell $top
    foreach leaf $order {
        ${L}::box_to [list 0 0 0 0]
        getcell $leaf child 0 0 parent 0 0
        identify [dict get $inst $leaf]
    }
    ${L}::put [dict get $P joints]
    foreach j [dict get $P joints] { set bb [${L}::union $bb [lindex $j 1]] }
    # labels: the ports in their order, then the probed inner nets, each on a pad of its net
    set labels [dict get $P labels]
    set i 0
    foreach net [concat $ports $probes] {
        incr i
        if {![dict exists $labels $net]} { ${L}::fail "$top: net $net has no label place" }
        lassign [dict get $labels $net] layer r
        ${L}::put [list [list $layer $r]]
        ${L}::pin_label $net $layer $r [expr {$net in $ports ? $i : 0}]
    }
    save $top
    puts "layout: $top [${L}::um [${L}::width $bb]] x [${L}::um [${L}::height $bb]] um"
    return $bb
}

::hodal::layout::main {
    ::hodal::layout::slice::draw [::hodal::sizes::read [::hodal::layout::sizes_file]]
}
