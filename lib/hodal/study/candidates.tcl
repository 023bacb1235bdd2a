# Limiter candidates for the VDDB ceiling (the second review, case 1), read after study_boost.tcl.

namespace eval ::hodal::study::candidates {
    # The pseudo-device `study` in a variant's edits: `study reference V` feeds the clamp gate VRB from a
    # reference at V; `study railbst V` runs the slice's own rail VDDR (MSW, MSWN and the BST inverter's
    # pMOS) from the benches' model of the bank's regulator at V; `study rout R` sets that model's output
    # impedance. A variant without `study railbst` models the plain boost, with VDDR tied to AVDD.
    variable bench_params {railbst vrail rout rreg}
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
    bench_at $edits
    file mkdir $dir/cells
    ::hodal::study::write_sizes [sizes $base $edits] $dir/tbstal.sizes
    ::hodal::netlist::write_tbstal $dir/tbstal.sizes $dir/cells
    foreach {dev key val} $edits {
        if {$dev eq "study" && $key eq "reference"} { reference $dir/cells $val }
    }
}

# The regulated level of a variant's rail, or {} for the plain boost.
proc ::hodal::study::candidates::rail {edits} {
    set level {}
    foreach {dev key val} $edits {
        if {$dev eq "study" && $key eq "railbst"} { set level $val }
    }
    return $level
}

# The bench parameters that a variant's study models set, as NAME=VALUE for `signoff sim --at`.
proc ::hodal::study::candidates::bench_at {edits} {
    variable bench_params
    set at {}
    set keys {}
    foreach {dev key val} $edits {
        if {$dev ne "study"} continue
        lappend keys $key
        switch -- $key {
            reference {}
            railbst - rout {
                if {![string is double -strict $val] || $val <= 0} { ::hodal::sizes::fail "study $key: '$val' is no positive number" }
                lappend at "[dict get $bench_params $key]=$val"
            }
            rail { ::hodal::sizes::fail "study rail: the slice's topology puts only MB2P of the driver on VDDR, so both inverters on the rail are no longer a variant (`study railbst` is the topology's rail)" }
            default { ::hodal::sizes::fail "study: unknown model '$key'" }
        }
    }
    if {"rout" in $keys && "railbst" ni $keys} {
        ::hodal::sizes::fail "study rout: a plain boost has no regulator to set (add `study railbst V`)"
    }
    return $at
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

# Lines put into the slice before its .ends, with the header that marks the netlist as a study variant.
proc ::hodal::study::candidates::models {cells lines} {
    set path [file join $cells tbstal_slice.spice]
    set t [::hodal::study::slurp $path]
    set body [join $lines \n]
    if {![regsub -line {^(\.ends tbstal_slice)\s*$} $t "[string map {\\ \\\\ & \\&} $body]\n\\1" t]} {
        ::hodal::sizes::fail "$path: no tbstal_slice for the study models"
    }
    set mark "* STUDY VARIANT (limiter candidates): not a signed-off netlist"
    if {![string match "$mark\n*" $t]} { set t "$mark\n$t" }
    ::hodal::sizes::write_atomic $path $t
}

# `study reference V`: the clamp MCLR's gate VRB, fed as the bank would feed it from the channel's reference.
proc ::hodal::study::candidates::reference {cells v} {
    if {![string is double -strict $v]} { ::hodal::sizes::fail "study reference: '$v' is no voltage" }
    add_pin $cells reset VRB
    models $cells [list \
        "VRB VRB AVSS $v \$ study model: the channel's reference for the clamp gate, the same at every corner"]
}

# The plain boost: VDDR tied to AVDD inside the slice, schematic or extracted. The benches' regulator on
# the pin then carries only a steady current from AVDD back to AVDD, which the supply does not see.
proc ::hodal::study::candidates::tie {cells} {
    set path [file join $cells tbstal_slice.spice]
    if {![regexp -line {^\.subckt tbstal_slice (.*)$} [::hodal::study::slurp $path] -> ports] || "VDDR" ni [split [string trim $ports]]} {
        ::hodal::sizes::fail "$path: the slice has no port VDDR to tie to AVDD"
    }
    models $cells [list "VTIE VDDR AVDD 0 \$ study model: VDDR tied to AVDD, the plain boost"]
}
