# Leaf `inpair`: the input pair M1, M2 (nfet_01v8) in one deep n-well, each device on its own p-well
# island (architecture, section 6): M1's island tapped to VCALP at its outer end, M2's to VCALN, the
# islands split by an n-well strip that joins the n-well ring on AVDD over the deep n-well's edge
# (nwell.5a), tapped to AVDD in the ring's sides. M1 is M2's mirror image about the slice's axis; both
# source buses face the tail below and form one TAIL bus, both drain buses face the latch above.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/inpair.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# Draw the leaf from the floorplan P (computed from the sizes when not given).
proc ::hodal::layout::leaf::inpair {sizes {P ""}} {
    if {$P eq ""} { set P [::hodal::layout::plan $sizes] }
    ::hodal::layout::plan_leaf $P inpair
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::inpair [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save inpair
    }
}
