# Leaf `tail`: the clocked tail MT (nfet_01v8_lvt) in the AVSS substrate right under the pair, outside
# the deep n-well (architecture, section 6; review finding DR9): its drain bus (TAIL) faces the pair's
# source bus, its AVSS tap shares the source bus.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/tail.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# Draw the leaf from the floorplan P (computed from the sizes when not given).
proc ::hodal::layout::leaf::tail {sizes {P ""}} {
    if {$P eq ""} { set P [::hodal::layout::plan $sizes] }
    ::hodal::layout::plan_leaf $P tail
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::tail [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save tail
    }
}
