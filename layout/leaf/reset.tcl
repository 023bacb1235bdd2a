# Leaf `reset`: the reset pMOS on AVDD beside the latch nMOS, in n-well bands that join the pair's
# ring: MR3 (OUTP) and MR1 (AOP) right of the axis, MR4 and MR2 their mirror images; MSW (drain VDDB at
# the bottom) and the SWG inverter's pMOS MSGP in the VDDB n-well beside M6, MSGN under MSGP
# (architecture, section 3.1); MSWN, when sized, under MSW and left of MSGN (its drain bus on MSW's,
# its source bus over MR1's), over one AVSS tap strip with MSGN. AVDD and CK cross the axis on metal3.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/reset.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# Draw the leaf from the floorplan P (computed from the sizes when not given).
proc ::hodal::layout::leaf::reset {sizes {P ""}} {
    if {$P eq ""} { set P [::hodal::layout::plan $sizes] }
    ::hodal::layout::plan_leaf $P reset
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::reset [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save reset
    }
}
