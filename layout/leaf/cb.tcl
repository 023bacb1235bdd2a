# Leaf `cb`: the boost capacitor CB (cap_mim_m3_1, top plate VDDB on the capm plate, bottom plate BST
# on metal3) over the boost driver's pMOS, and the decoupling capacitors CDN (top VCALN) right of the
# pair's ring and CDP (top VCALP) its mirror image, on AVSS bottom plates joined under the tail
# (architecture, section 6). The MIM layers are painted here from the sizes, w along x and l along y as
# Magic's extraction reads them; after drawing, each capm is measured in the layout, and a drawn side
# that differs from the sizes (a side off the drawing grid, or any other cause) stops the drawing with
# one line naming the device and both sizes (review finding DR8). Each top plate leaves on metal4,
# clear of its capm by capm.11, to a via stack on its net.
# Run on its own: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/leaf/cb.tcl
source [file join [file dirname [file normalize [info script]]] .. lib.tcl]

# Draw the leaf from the floorplan P (computed from the sizes when not given).
proc ::hodal::layout::leaf::cb {sizes {P ""}} {
    if {$P eq ""} { set P [::hodal::layout::plan $sizes] }
    ::hodal::layout::plan_leaf $P cb
    # the drawn capm of each device against its sizes (DR8)
    set L ::hodal::layout
    dict for {name c} [dict get $P cb caps] {
        ${L}::box_to [${L}::grow [dict get $c capm] [${L}::R m3.capm.enc]]
        select clear
        select area mimcap
        lassign [select bbox] x0 y0 x1 y1
        select clear
        set dw [${L}::um [expr {$x1 - $x0}]]
        set dl [${L}::um [expr {$y1 - $y0}]]
        set w [dict get $c dev w]
        set l [dict get $c dev l]
        if {abs($dw - $w) > 1e-9 || abs($dl - $l) > 1e-9} {
            ${L}::fail "cb: $name is drawn w $dw l $dl um but the sizes say w $w l $l um (DR8)"
        }
    }
}

if {[::hodal::layout::is_main [info script]]} {
    ::hodal::layout::main {
        ::hodal::layout::leaf::cb [::hodal::sizes::read [::hodal::layout::sizes_file]]
        save cb
    }
}
