# Leaf `bstdrv`: the boost driver, two inverters on AVDD from CK to CKB and from CKB to the bottom
# plate BST (architecture, section 3.1), in a column right of the VDDB n-well with the gate contacts
# towards the SWG inverter: MB1N, MB1P (drains CKB facing each other), MB2P (sharing MB1P's AVDD
# source bus), MB2N (drain BST facing MB2P's); CK and CKB on metal2 lines at the column's left.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/bstdrv.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# Draw the leaf from the floorplan P (computed from the sizes when not given).
proc ::hodal::layout::leaf::bstdrv {sizes {P ""}} {
    if {$P eq ""} { set P [::hodal::layout::plan $sizes] }
    ::hodal::layout::plan_leaf $P bstdrv
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::bstdrv [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save bstdrv
    }
}
