# Leaf `tail`: the clocked tail MT (nfet_01v8_lvt) in the AVSS substrate, outside any deep n-well
# (architecture, section 6; review finding DR9), with its AVSS substrate tap. Its drain strips meet
# one drain bus, from which TAIL leaves on its spine.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/tail.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::tail {sizes} {
    ::hodal::layout::stacked_leaf $sizes tail {
        {well {} body AVSS rows {tap MT}}
    }
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::tail [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save tail
    }
}
