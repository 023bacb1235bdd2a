# Device look-ups from the tables.

package require math::interpolate
package require math::calculus

set here [file dirname [file normalize [info script]]]
source [file join $here lut.tcl]

namespace eval ::hodal::device {
    variable spec {}
    variable out {}
    variable jobs 1
    variable report {}
    variable tables
    variable count 0
    variable dc {id gm gds gmb cgg cgd cdd vth}
    # Quantities interpolated as logarithms: they span decades across the VGS grid.
    variable logs {id gm gds sid}
}

proc ::hodal::device::fail {msg} {
    return -code error -errorcode HODAL $msg
}

# Where the tables are and how to build the missing ones.
proc ::hodal::device::init {spec_dict out_dir {jobs_n 1} {report_cmd {}}} {
    variable spec $spec_dict
    variable out $out_dir
    variable jobs $jobs_n
    variable report $report_cmd
    variable tables
    array unset tables
}

proc ::hodal::device::quiet {line} {}

# The manifest of a device's table at a corner, built first if it is missing or stale.
proc ::hodal::device::manifest {device corner} {
    variable spec
    variable out
    variable jobs
    variable report
    variable tables
    if {$spec eq ""} { fail "device: no spec given (::hodal::device::init)" }
    if {![info exists tables(manifest,$corner,$device)]} {
        set r [expr {$report eq "" ? "::hodal::device::quiet" : $report}]
        ::hodal::lut::build $spec $out [list $corner] [list $device] $jobs $r
        set dir [::hodal::lut::table_dir $out $corner $device]
        set tables(manifest,$corner,$device) [::hodal::lut::read_data [file join $dir table]]
    }
    return $tables(manifest,$corner,$device)
}

# VALUE within the sorted GRID, or an error naming what and where.
proc ::hodal::device::inside {what value grid where} {
    if {![string is double -strict $value]} { fail "device: $where: $what '$value' is not a number" }
    set lo [lindex $grid 0]
    set hi [lindex $grid end]
    if {$value < $lo - 1e-9 || $value > $hi + 1e-9} {
        fail "device: $where: $what $value outside the table's $lo to $hi"
    }
}

# The two grid points enclosing VALUE (the same twice on a grid point).
proc ::hodal::device::enclosing {grid value} {
    set n [llength $grid]
    for {set k 0} {$k < $n} {incr k} {
        set g [lindex $grid $k]
        if {abs($value - $g) <= 1e-9} { return [list $g $g] }
        if {$g > $value} { return [list [lindex $grid [expr {$k - 1}]] $g] }
    }
    return [list [lindex $grid end] [lindex $grid end]]
}

# One slice's interpolation tables, defined on first use.
proc ::hodal::device::slice {device corner l vbs} {
    variable out
    variable tables
    variable count
    variable dc
    variable logs
    if {[info exists tables(slice,$corner,$device,$l,$vbs)]} { return $tables(slice,$corner,$device,$l,$vbs) }
    set path [file join [::hodal::lut::table_dir $out $corner $device] [::hodal::lut::slice_name $l $vbs]]
    set d [::hodal::lut::read_data $path]
    set result {}
    foreach {q xs ys} [concat {*}[lmap q $dc {list $q vgs vds}] {sid noise_vgs noise_vds}] {
        foreach key [list $q $xs $ys] {
            if {![dict exists $d $key]} { fail "device: $path: no '$key'" }
        }
        set x [dict get $d $xs]
        set y [dict get $d $ys]
        set rows [dict get $d $q]
        if {[llength $rows] != [llength $x]} { fail "device: $path: $q has [llength $rows] rows for [llength $x] values of $xs" }
        set values [list . {*}$y]
        foreach xv $x row $rows {
            if {[llength $row] != [llength $y]} { fail "device: $path: a row of $q has [llength $row] values for [llength $y] of $ys" }
            if {$q in $logs} {
                set row [lmap v $row {
                    if {![string is double -strict $v] || $v <= 0} { fail "device: $path: $q $v at $xs $xv is not a positive number" }
                    expr {log($v)}
                }]
            }
            lappend values $xv {*}$row
        }
        set name "hodal[incr count]"
        ::math::interpolate::defineTable $name [lrepeat [expr {[llength $y] + 1}] c] $values
        dict set result $q [list $name $x $y]
    }
    set tables(slice,$corner,$device,$l,$vbs) $result
    return $result
}

# A quantity at a bias in one slice.
proc ::hodal::device::in_slice {device corner l vbs q vgs vds where} {
    variable logs
    lassign [dict get [slice $device $corner $l $vbs] $q] name x y
    inside vgs $vgs $x $where
    inside vds $vds $y $where
    return [::math::interpolate::interp-table ::math::interpolate::__$name $vgs $vds]
}

# A quantity at one of the table's lengths and any vbs inside the grid: bilinear in VGS and VDS within
# each slice, then linear along vbs between the enclosing slices. Logarithmic quantities stay
# logarithms until the end. L is not interpolated, as the kit's models are binned in L.
proc ::hodal::device::quantity {device corner q l vgs vds vbs} {
    variable logs
    set where "$device at $corner"
    set m [manifest $device $corner]
    set lg [length $l [dict get $m l] $where]
    inside vbs $vbs [dict get $m vbs] $where
    set along_vbs {}
    foreach bg [lsort -unique -real [enclosing [dict get $m vbs] $vbs]] {
        lappend along_vbs $bg [in_slice $device $corner $lg $bg $q $vgs $vds $where]
    }
    set v [line $along_vbs $vbs]
    if {$q in $logs} { set v [expr {exp($v)}] }
    return $v
}

# The table's length equal to L, or an error listing the allowed ones.
proc ::hodal::device::length {l lengths where} {
    if {![string is double -strict $l]} { fail "device: $where: L '$l' is not a number" }
    foreach g $lengths {
        if {abs($l - $g) <= 1e-9} { return $g }
    }
    fail "device: $where: L $l is not one of the table's lengths ($lengths)"
}

# Linear between the points of XY (one point: its value).
proc ::hodal::device::line {xy x} {
    if {[llength $xy] == 2} { return [lindex $xy 1] }
    return [::math::interpolate::interp-linear $xy $x]
}

# Every DC quantity per um of width at a bias, and gm/ID.
proc ::hodal::device::at {device corner l vgs vds {vbs 0}} {
    variable dc
    set d {}
    foreach q $dc { dict set d $q [quantity $device $corner $q $l $vgs $vds $vbs] }
    dict set d gmid [expr {[dict get $d gm] / [dict get $d id]}]
    return $d
}

# The drain current's thermal-noise density (A^2/Hz) per um of width at a bias.
proc ::hodal::device::sid {device corner l vgs vds {vbs 0}} {
    quantity $device $corner sid $l $vgs $vds $vbs
}

# The index K where VALUES (gm/ID along rising VGS) crosses TARGET on the strong-inversion side:
# VALUES(K) >= TARGET > VALUES(K+1), searched from the high end. -1 if none.
proc ::hodal::device::crossing {values target} {
    for {set k [expr {[llength $values] - 2}]} {$k >= 0} {incr k -1} {
        if {[lindex $values $k] >= $target && [lindex $values [expr {$k + 1}]] < $target} { return $k }
    }
    return -1
}

proc ::hodal::device::gmid {device corner l vgs vds vbs} {
    expr {[quantity $device $corner gm $l $vgs $vds $vbs] / [quantity $device $corner id $l $vgs $vds $vbs]}
}

proc ::hodal::device::gmid_error {vgs} {
    variable goal
    lassign $goal device corner l vds vbs target
    expr {[gmid $device $corner $l $vgs $vds $vbs] - $target}
}

# The VGS at which the device has gm/ID TARGET (1/V).
proc ::hodal::device::vgs_for_gmid {device corner l target vds {vbs 0}} {
    variable goal
    set where "$device at $corner"
    if {![string is double -strict $target] || $target <= 0} { fail "device: $where: gm/ID '$target' is not a positive number" }
    set m [manifest $device $corner]
    set vgs_grid [lindex [dict get [slice $device $corner [lindex [dict get $m l] 0] [lindex [dict get $m vbs] 0]] id] 1]
    set values [lmap v $vgs_grid { gmid $device $corner $l $v $vds $vbs }]
    set k [crossing $values $target]
    if {$k < 0} {
        set hi [::tcl::mathfunc::max {*}$values]
        set lo [lindex $values end]
        if {$target > $hi} { fail "device: $where: gm/ID $target /V is above the table's highest, [format %.3g $hi] /V, at L $l, vds $vds" }
        fail "device: $where: gm/ID $target /V is below the table's lowest, [format %.3g $lo] /V, at L $l, vds $vds"
    }
    set a [lindex $vgs_grid $k]
    set b [lindex $vgs_grid [expr {$k + 1}]]
    if {[lindex $values $k] == $target} { return $a }
    set goal [list $device $corner $l $vds $vbs $target]
    return [::math::calculus::regula_falsi ::hodal::device::gmid_error $a $b 1e-6]
}

# Size a device for gm/ID TARGET and drain current ID (A) at L: the VGS, the width (um), whole fingers
# of the table's finger width, and the quantities of the whole width.
proc ::hodal::device::size {device corner l target id vds {vbs 0}} {
    if {![string is double -strict $id] || $id <= 0} { fail "device: $device at $corner: current '$id' is not a positive number" }
    set vgs [vgs_for_gmid $device $corner $l $target $vds $vbs]
    set p [at $device $corner $l $vgs $vds $vbs]
    set w [expr {$id / [dict get $p id]}]
    set fw [dict get [manifest $device $corner] finger_w]
    set d [dict create vgs $vgs w $w fingers [expr {max(1, int(ceil($w / $fw - 1e-9)))}]]
    foreach q {id gm gds gmb cgg cgd cdd} { dict set d $q [expr {[dict get $p $q] * $w}] }
    dict set d vth [dict get $p vth]
    dict set d gmid [dict get $p gmid]
    dict set d sid [expr {[sid $device $corner $l $vgs $vds $vbs] * $w}]
    return $d
}

# Mismatch of one device of W and one of the table's lengths: sigma of vth (mV) and of ID (% of ID).
# The table's sigma times sqrt(W L) is interpolated along W, as it changes little, then divided by
# sqrt(W L).
proc ::hodal::device::mismatch {device corner w l} {
    variable out
    variable tables
    variable count
    set where "$device at $corner"
    manifest $device $corner
    if {![info exists tables(mismatch,$corner,$device)]} {
        set path [file join [::hodal::lut::table_dir $out $corner $device] mismatch.tab]
        set d [::hodal::lut::read_data $path]
        set r {}
        foreach q {sigma_vth_mv sigma_id_pct} {
            set values [list . {*}[dict get $d l]]
            foreach wv [dict get $d w] row [dict get $d $q] {
                if {[llength $row] != [llength [dict get $d l]]} { fail "device: $path: a row of $q has [llength $row] values" }
                lappend values $wv {*}[lmap lv [dict get $d l] s $row { expr {$s * sqrt($wv * $lv)} }]
            }
            set name "hodal[incr count]"
            ::math::interpolate::defineTable $name [lrepeat [expr {[llength [dict get $d l]] + 1}] c] $values
            dict set r $q $name
        }
        dict set r w [dict get $d w]
        dict set r l [dict get $d l]
        set tables(mismatch,$corner,$device) $r
    }
    set r $tables(mismatch,$corner,$device)
    inside W $w [dict get $r w] $where
    set l [length $l [dict get $r l] $where]
    set area [expr {sqrt($w * $l)}]
    set d {}
    foreach q {sigma_vth_mv sigma_id_pct} {
        dict set d $q [expr {[::math::interpolate::interp-table ::math::interpolate::__[dict get $r $q] $w $l] / $area}]
    }
    return $d
}
