# Leaf `latch`: the stacked latch (architecture, section 3.1) over the pair's drains: M3, M4
# (nfet_01v8_lvt, body AVSS) with their sources on AON, AOP right above the pair's drain buses, and
# M5, M6 (pfet_01v8_lvt) in one n-well on VDDB above them. Gate contacts face the axis: each side's
# gates meet on a metal1 gate line, each side's drains on a metal2 drain line, and two metal2
# crossings join each drain line to the other side's gate line.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/latch.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# Draw the leaf from the floorplan P (computed from the sizes when not given).
proc ::hodal::layout::leaf::latch {sizes {P ""}} {
    if {$P eq ""} { set P [::hodal::layout::plan $sizes] }
    ::hodal::layout::plan_leaf $P latch
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::latch [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save latch
    }
}
