# Reader of a sizes file, a Tcl dict read as data and never sourced.
source [file join [file dirname [file normalize [info script]]] topo tbstal.tcl]

namespace eval ::hodal::sizes {
    # the layout's drawing grid in um: a size off it would be drawn as another device than the netlist's
    variable grid 0.005
    variable kinds {
        nfet_01v8     {lmin 0.15 wmin 0.42 kind nmos}
        nfet_01v8_lvt {lmin 0.15 wmin 0.42 kind nmos}
        pfet_01v8_lvt {lmin 0.35 wmin 0.42 kind pmos}
        cap_mim_m3_1  {lmin 1.00 wmin 1.00 kind mim}
    }
}

# Every error is one line naming the file and the key, with the errorcode HODAL.
proc ::hodal::sizes::fail {msg} {
    return -code error -errorcode HODAL $msg
}

proc ::hodal::sizes::isnum {v} {
    expr {[string is double -strict $v] && $v eq [string trim $v] && ![string match -nocase *n* $v]}
}

# Read and check a sizes file; return the dict.
proc ::hodal::sizes::read {path} {
    variable kinds
    variable grid
    if {![file readable $path]} { fail "$path: cannot read the sizes file" }
    set f [open $path r]
    set text [::read $f]
    close $f
    # Drop comment lines, keep the rest as one dict.
    set body {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} { fail "$path: not a Tcl dict" }
    twice $path "" $body key
    foreach key [dict keys $body] {
        if {$key ni {cell devices}} { fail "$path: unknown key '$key'" }
    }
    foreach key {cell devices} {
        if {![dict exists $body $key]} { fail "$path: missing key '$key'" }
    }
    set devs [dict get $body devices]
    if {[catch {dict size $devs}]} { fail "$path: devices: not a dict" }
    twice $path "devices: " $devs device
    dict for {name d} $devs {
        if {[catch {dict size $d}]} { fail "$path: devices $name: not a dict" }
        twice $path "devices $name: " $d key
        if {![dict exists $d model]} { fail "$path: devices $name: missing key 'model'" }
        set model [dict get $d model]
        if {![dict exists $kinds $model]} { fail "$path: devices $name: unknown model '$model'" }
        set k [dict get $kinds $model]
        set need [expr {[dict get $k kind] eq "mim" ? {model w l} : {model w l m}}]
        foreach key [dict keys $d] {
            if {$key ni $need} { fail "$path: devices $name: unknown key '$key'" }
        }
        foreach key $need {
            if {![dict exists $d $key]} { fail "$path: devices $name: missing key '$key'" }
        }
        foreach key {w l} {
            set v [dict get $d $key]
            if {![isnum $v]} { fail "$path: devices $name: $key '$v' is not a number" }
            if {![on_grid $v]} { fail "$path: devices $name: $key $v um is off the $grid um drawing grid" }
        }
        # A planted-fault copy draws a MIM below its DRC minimum, so the reader allows sides down to
        # 0.1 um and leaves the rest to DRC.
        set lmin [expr {[dict get $k kind] eq "mim" ? 0.1 : [dict get $k lmin]}]
        set wmin [expr {[dict get $k kind] eq "mim" ? 0.1 : [dict get $k wmin]}]
        if {[dict get $d l] < $lmin} { fail "$path: devices $name: l [dict get $d l] below $lmin um for $model" }
        if {[dict get $d w] < $wmin} { fail "$path: devices $name: w [dict get $d w] below $wmin um for $model" }
        if {[dict get $d l] > 100 || [dict get $d w] > 100} { fail "$path: devices $name: size above 100 um" }
        if {[dict exists $d m]} {
            set m [dict get $d m]
            if {![string is integer -strict $m] || $m < 1 || $m > 64} { fail "$path: devices $name: m '$m' is not an integer from 1 to 64" }
        }
    }
    set cell [dict get $body cell]
    set want [dict get $::hodal::topo::tbstal::slice name]
    if {$cell ne $want} { fail "$path: cell '$cell' is not the topology's cell '$want'" }
    return $body
}

# A dict keeps the last of two equal keys without a word, so a name given twice is refused.
proc ::hodal::sizes::twice {path where list what} {
    set seen {}
    foreach {k -} $list {
        if {[dict exists $seen $k]} { fail "$path: ${where}$what '$k' is given twice" }
        dict set seen $k 1
    }
}

proc ::hodal::sizes::on_grid {v} {
    variable grid
    set n [expr {double($v) / $grid}]
    expr {abs($n - round($n)) < 1e-6}
}

# The kind (nmos, pmos, mim) of a model.
proc ::hodal::sizes::kind {model} {
    variable kinds
    dict get $kinds $model kind
}

# Write text to path through a temporary name in the same folder, so nothing is left half-written.
proc ::hodal::sizes::write_atomic {path text} {
    set tmp "$path.tmp[pid]"
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}
