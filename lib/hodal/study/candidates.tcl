# Limiter candidates for the VDDB ceiling (the second review, case 1), read after study_boost.tcl.

namespace eval ::hodal::study::candidates {
    # The pseudo-device `study` in a variant's edits adds top-level study models: `study reference V`
    # feeds the clamp gate VRB from a reference at V, `study rail V` moves MSW, MSWN and the driver onto
    # a regulated rail VDDR = min(AVDD, V) with six more slices on it (`study railbst V`: the first driver
    # inverter stays on AVDD), `study rout R` sets the regulator's output impedance.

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

# A pin added to a leaf and to the leaf's instance in the slice.
proc ::hodal::study::candidates::add_pin {cells leaf pin} {
    set path [file join $cells $leaf.spice]
    set t [::hodal::study::slurp $path]
    if {![regsub -line "^(\\.subckt $leaf .*)\$" $t "\\1 $pin" t]} { ::hodal::sizes::fail "$path: no subckt $leaf" }
    ::hodal::sizes::write_atomic $path $t
    set path [file join $cells tbstal_slice.spice]
    set t [::hodal::study::slurp $path]
    if {![regsub -line "^(x\\S+ .* $leaf)\$" $t "\\1" t]} { ::hodal::sizes::fail "$path: no instance of $leaf" }
    regsub -line "^(x\\S+ .*) ($leaf)\$" $t "\\1 $pin \\2" t
    ::hodal::sizes::write_atomic $path $t
}

# Devices moved from one net to another (drain, gate, source and body fields of each finger).
proc ::hodal::study::candidates::rewire {path devices from to} {
    set out {}
    foreach line [split [::hodal::study::slurp $path] \n] {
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
    set t [::hodal::study::slurp $path]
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
