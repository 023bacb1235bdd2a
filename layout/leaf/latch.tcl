# Leaf `latch`: the stacked latch (architecture, section 3.1): M3, M4 (nfet_01v8_lvt, body AVSS on
# the substrate) on the pair's drains, and M5, M6 (pfet_01v8_lvt) in one n-well on the boosted
# supply VDDB, which is also their body.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/latch.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::latch {sizes} {
    ::hodal::layout::stacked_leaf $sizes latch {
        {well {} body AVSS rows {tap M3 M4}}
        {well nwell body VDDB rows {M5 M6 tap}}
    }
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::latch [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save latch
    }
}
