# Leaf `tail`: MT in the AVSS substrate under the pair, its drain bus TAIL along the top edge.
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::tail {sizes {below {}}} {
    set L ::hodal::layout
    ${L}::begin tail
    set tapH [expr {[${L}::R licon.w] + 2 * [${L}::R tap.licon.enc]}]

    # MT centred on the axis, gate contact at the right
    set MT [${L}::row_at $sizes tail MT 0 0 0 0]
    lassign [${L}::D $MT] x0 - x1 -
    set MT [${L}::move $MT [expr {-($x0 + $x1) / 2}] 0]
    ${L}::addrow $MT
    lassign [${L}::D $MT] x0 - x1 -

    # AVSS tap under the source bus, on its outer edge
    set s [${L}::T $MT s]
    set tap [${L}::tap_at psd AVSS $x0 [expr {[lindex $s 1] - $tapH / 2}] [expr {$x1 - $x0}]]
    ${L}::adds [dict get $tap shapes]

    # ports: TAIL up, CK right, AVSS left
    # CK and AVSS leave on metal2, which may pass under the capacitors' plates laid over the leaf
    ${L}::leafport TAIL top metal1 [${L}::T $MT d]
    set g [${L}::T $MT g]
    ${L}::side_port CK right [${L}::cx $g] [${L}::gate_y $MT] metal2
    # AVSS leaves left of the tap, clear of the CK stack on a short row
    set m [${L}::T $tap m]
    set vp1 [expr {[${L}::R via1.w] + 2 * [${L}::max [${L}::R m1.via1.enc1] [${L}::R m2.via1.enc1]]}]
    set xs [expr {[lindex $m 0] - [${L}::I 0.60]}]
    ${L}::add metal1 [list [expr {$xs - $vp1 / 2}] [lindex $m 1] [lindex $m 2] [lindex $m 3]]
    ${L}::side_port AVSS left $xs [${L}::cy $m] metal2
    ${L}::finish [list 0 [${L}::R diff.sp] 0 0]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::tail [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save tail
    }
}
