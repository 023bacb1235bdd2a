# Leaf `bstdrv`: the boost driver, two inverters on AVDD from CK to CKB and from CKB to the bottom
# plate BST (architecture, section 3.1): MB1N, MB2N on the AVSS substrate, MB1P, MB2P in an n-well
# on AVDD.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/bstdrv.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::bstdrv {sizes} {
    ::hodal::layout::stacked_leaf $sizes bstdrv {
        {well {} body AVSS rows {tap MB1N MB2N}}
        {well nwell body AVDD rows {MB1P MB2P tap}}
    }
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::bstdrv [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save bstdrv
    }
}
