# Leaf `reset`: the reset pMOS MR1..MR4 in an n-well on AVDD; MSW, the SWG inverter's pMOS MSGP and
# the clamp MCL (when the sizes file has it) in an n-well on VDDB; the inverter's nMOS MSGN on the
# AVSS substrate (architecture, section 3.1).
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/reset.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

proc ::hodal::layout::leaf::reset {sizes} {
    set vddb {MSW MSGP}
    if {[::hodal::layout::has $sizes MCL]} { lappend vddb MCL }
    lappend vddb tap
    ::hodal::layout::stacked_leaf $sizes reset [list \
        {well {} body AVSS rows {tap MSGN}} \
        [dict create well nwell body VDDB rows $vddb] \
        {well nwell body AVDD rows {MR1 MR2 MR3 MR4 tap}} \
    ]
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::reset [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save reset
    }
}
