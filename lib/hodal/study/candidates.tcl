# Limiter candidates for the VDDB ceiling (the second review, case 1), read after study_boost.tcl.

namespace eval ::hodal::study::candidates {
    # variant name, what it is, edits {DEVICE KEY VALUE ...} on top of design/tbstal.sizes.
    # The pseudo-device `study` adds top-level study models. `study reference V` feeds the clamp gate VRB
    # from a reference at V. `study rail V` moves MSW, MSWN and both driver inverters onto a regulated rail
    # VDDR = min(AVDD, V) with six more slices on it, and `study railbst V` moves only the BST inverter of
    # the two. `study rout R` changes the regulator's output impedance. A name ending in q has the review's
    # quick fix of the reset-phase peak (the first driver inverter four times wider), a stand-in for the
    # new reset driver.
    variable variants {
        {plain40   "plain boost, CB 4.0 um side"  {CB w 4.00 CB l 4.00}}
        {plain45   "plain boost, CB 4.5 um side"  {CB w 4.50 CB l 4.50}}
        {plain50   "plain boost, CB 5.0 um side"  {CB w 5.00 CB l 5.00}}
        {plain55   "plain boost, CB 5.5 um side"  {CB w 5.50 CB l 5.50}}
        {plain60   "plain boost, CB 6.0 um side"  {CB w 6.00 CB l 6.00}}
        {plain40q  "plain boost, CB 4.0 um side, quick fix"  {CB w 4.00 CB l 4.00 MB1P m 24 MB1N m 24}}
        {plain45q  "plain boost, CB 4.5 um side, quick fix"  {CB w 4.50 CB l 4.50 MB1P m 24 MB1N m 24}}
        {plain50q  "plain boost, CB 5.0 um side, quick fix"  {CB w 5.00 CB l 5.00 MB1P m 24 MB1N m 24}}
        {plain55q  "plain boost, CB 5.5 um side, quick fix"  {CB w 5.50 CB l 5.50 MB1P m 24 MB1N m 24}}
        {plain60q  "plain boost, CB 6.0 um side, quick fix"  {CB w 6.00 CB l 6.00 MB1P m 24 MB1N m 24}}
        {clr85m8q  "CB 5.5 um, clamp MCLR 8 x 1/0.35 with its gate on VRB 0.85 V, quick fix"  {CB w 5.50 CB l 5.50 MB1P m 24 MB1N m 24 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 8 study reference 0.85}}
        {clr90m8q  "CB 5.5 um, clamp MCLR 8 x 1/0.35 with its gate on VRB 0.90 V, quick fix"  {CB w 5.50 CB l 5.50 MB1P m 24 MB1N m 24 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 8 study reference 0.90}}
        {clr85m16q "CB 5.5 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.85 V, quick fix" {CB w 5.50 CB l 5.50 MB1P m 24 MB1N m 24 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 16 study reference 0.85}}
        {clr90c6q  "CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.90 V, quick fix" {CB w 6.00 CB l 6.00 MB1P m 24 MB1N m 24 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 16 study reference 0.90}}
        {rail90c50q "CB 5.0 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.90 V), quick fix" {CB w 5.00 CB l 5.00 MB1P m 24 MB1N m 24 study rail 0.90}}
        {rail90c55q "CB 5.5 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.90 V), quick fix" {CB w 5.50 CB l 5.50 MB1P m 24 MB1N m 24 study rail 0.90}}
        {rail90c60q "CB 6.0 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.90 V), quick fix" {CB w 6.00 CB l 6.00 MB1P m 24 MB1N m 24 study rail 0.90}}
        {rail95c55q "CB 5.5 um, MSW, MSWN and driver on VDDR = min(AVDD, 0.95 V), quick fix" {CB w 5.50 CB l 5.50 MB1P m 24 MB1N m 24 study rail 0.95}}
        {clr100c6q "CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 1.00 V, quick fix" {CB w 6.00 CB l 6.00 MB1P m 24 MB1N m 24 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 16 study reference 1.00}}
        {railb90c60q "CB 6.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix" {CB w 6.00 CB l 6.00 MB1P m 24 MB1N m 24 study railbst 0.90}}
        {railb90c60s12q "as railb90c60q, MSW 12 fingers" {CB w 6.00 CB l 6.00 MB1P m 24 MB1N m 24 MSW m 12 study railbst 0.90}}
        {railb90c65q "CB 6.5 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix" {CB w 6.50 CB l 6.50 MB1P m 24 MB1N m 24 study railbst 0.90}}
        {railb90c70q "CB 7.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V), quick fix" {CB w 7.00 CB l 7.00 MB1P m 24 MB1N m 24 study railbst 0.90}}
        {railb90c70r30q "as railb90c70q, regulator output impedance 30 Ohm" {CB w 7.00 CB l 7.00 MB1P m 24 MB1N m 24 study rout 30 study railbst 0.90}}
        {railb90c65r30q "as railb90c65q, regulator output impedance 30 Ohm" {CB w 6.50 CB l 6.50 MB1P m 24 MB1N m 24 study rout 30 study railbst 0.90}}
        {clr90c6   "CB 6.0 um, clamp MCLR 16 x 1/0.35 with its gate on VRB 0.90 V" {CB w 6.00 CB l 6.00 MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 16 study reference 0.90}}
        {railb90c70 "CB 7.0 um, MSW, MSWN and BST inverter on VDDR = min(AVDD, 0.90 V)" {CB w 7.00 CB l 7.00 study railbst 0.90}}
    }

    # Regulator of the rail (study model of a bank cell): a pass pMOS with an error amplifier. Its output
    # impedance at the clock rate is the pass device's 1/gm, where the loop has little gain left.
    variable rout 100
    variable cdec 2p
    variable others 6
}

# The sizes of one variant, without its study models.
proc ::hodal::study::candidates::sizes {base edits} {
    set plain {}
    foreach {dev key val} $edits {
        if {$dev ne "study"} { lappend plain $dev $key $val }
    }
    ::hodal::study::variant_sizes $base $plain
}

# Sizes, netlists and study models of one variant into DIR.
proc ::hodal::study::candidates::write {dir base edits} {
    file mkdir $dir/cells
    ::hodal::study::write_sizes [sizes $base $edits] $dir/tbstal.sizes
    ::hodal::netlist::write_tbstal $dir/tbstal.sizes $dir/cells
    # `study rout R` sets the regulator's output impedance for this variant alone.
    variable rout
    set impedance $rout
    foreach {dev key val} $edits {
        if {$dev eq "study" && $key eq "rout"} { set impedance $val }
    }
    foreach {dev key val} $edits {
        if {$dev ne "study"} continue
        switch -- $key {
            reference { reference $dir/cells $val }
            rail      { rail $dir/cells $val {MB1P MB2P} $impedance }
            railbst   { rail $dir/cells $val {MB2P} $impedance }
            rout      {}
            default   { ::hodal::sizes::fail "study: unknown model '$key'" }
        }
    }
}

proc ::hodal::study::candidates::slurp {path} {
    set f [open $path]
    set t [read $f]
    close $f
    return $t
}

# A pin added to a leaf and to the leaf's instance in the slice.
proc ::hodal::study::candidates::add_pin {cells leaf pin} {
    set path [file join $cells $leaf.spice]
    set t [slurp $path]
    if {![regsub -line "^(\\.subckt $leaf .*)\$" $t "\\1 $pin" t]} { ::hodal::sizes::fail "$path: no subckt $leaf" }
    ::hodal::sizes::write_atomic $path $t
    set path [file join $cells tbstal_slice.spice]
    set t [slurp $path]
    if {![regsub -line "^(x\\S+ .* $leaf)\$" $t "\\1" t]} { ::hodal::sizes::fail "$path: no instance of $leaf" }
    regsub -line "^(x\\S+ .*) ($leaf)\$" $t "\\1 $pin \\2" t
    ::hodal::sizes::write_atomic $path $t
}

# Devices moved from one net to another (drain, gate, source and body fields of each finger).
proc ::hodal::study::candidates::rewire {path devices from to} {
    set out {}
    foreach line [split [slurp $path] \n] {
        set name [lindex $line 0]
        regsub {_[0-9]+$} [string range $name 1 end] {} dev
        if {[string index $name 0] eq "X" && $dev in $devices} {
            set nets [lmap n [lrange $line 1 4] { expr {$n eq $from ? $to : $n} }]
            set line [join [concat [list $name] $nets [lrange $line 5 end]]]
        }
        lappend out $line
    }
    ::hodal::sizes::write_atomic $path [join $out \n]
}

# Lines put into the slice before its .ends, with the header that marks the netlist as a study variant.
proc ::hodal::study::candidates::models {cells lines} {
    set path [file join $cells tbstal_slice.spice]
    set t [slurp $path]
    set body [join $lines \n]
    regsub -line {^(\.ends tbstal_slice)$} $t "[string map {\\ \\\\ & \\&} $body]\n\\1" t
    ::hodal::sizes::write_atomic $path "* STUDY VARIANT (limiter candidates): not a signed-off netlist\n$t"
}

# `study reference V`: the clamp MCLR's gate VRB, fed as the bank would feed it from the channel's reference.
proc ::hodal::study::candidates::reference {cells v} {
    if {![string is double -strict $v]} { ::hodal::sizes::fail "study reference: '$v' is no voltage" }
    add_pin $cells reset VRB
    models $cells [list \
        "VRB VRB AVSS $v \$ study model: the channel's reference for the clamp gate, the same at every corner"]
}

# `study rail V`: MSW, MSWN and both driver inverters on VDDR, fed by a model of the bank's regulator.
# `study railbst V` leaves the first inverter on AVDD, so that CKB swings to AVDD and rises fast.
proc ::hodal::study::candidates::rail {cells v drivers rout} {
    variable cdec
    variable others
    if {![string is double -strict $v]} { ::hodal::sizes::fail "study rail: '$v' is no voltage" }
    add_pin $cells reset VDDR
    add_pin $cells bstdrv VDDR
    rewire [file join $cells reset.spice] {MSW MSWN} AVDD VDDR
    rewire [file join $cells bstdrv.spice] $drivers AVDD VDDR
    models $cells [list \
        "* study models: the bank's regulated rail, its decoupling and the six other slices on it" \
        "BREG AVDD VREG I = (min(V(AVDD,AVSS), $v) + V(AVSS) - V(VREG))/$rout \$ study model: regulator to min(AVDD, VRB) through its output impedance, drawn from AVDD" \
        "CDEC VREG AVSS $cdec \$ study model: the rail's decoupling capacitor" \
        "VSENSE VREG VDDR 0 \$ study model: sense of this slice's rail current" \
        "FOTHERS VREG AVDD VSENSE $others \$ study model: six more slices on the same edges, their charge returned to AVDD so that AVDD pays one slice's share"]
}
