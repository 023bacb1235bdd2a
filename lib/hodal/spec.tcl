# Reader of the sizing tool's spec file, read as data and never sourced.

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
package require json

namespace eval ::hodal::spec {
    variable kits {sky130A}
    variable processes {tt ss ff sf fs}
    variable targets {tpd tpd_typical boost_peak energy noise cal_range cal_residual vstep kickback}
    variable roles {
        pair      nmos
        tail      nmos
        latch_n   nmos
        latch_p   pmos
        reset     pmos
        switch    pmos
        driver_n  nmos
        driver_p  pmos
        boost_cap mim
    }
    variable names {nmos "an nMOS" pmos "a pMOS" mim "a MIM capacitor"}
    variable zero_body {nfet_01v8_lvt pfet_01v8_lvt}
    variable most_points 100000

    # The file being read, its lines (comments blanked) and the brace depth at the start of each line.
    variable file {}
    variable lines {}
    variable depths {}
}

proc ::hodal::spec::fail_at {line msg} {
    variable file
    return -code error -errorcode HODAL "$file:$line: $msg"
}

proc ::hodal::spec::fail {keys msg {nth 1}} {
    fail_at [line_of $keys $nth] $msg
}

# Find a key's line inside its parent's block, as the first (or nth) line that starts with the key.
# A key written inline after its parent takes the parent's line, and a key found nowhere takes line 1.
proc ::hodal::spec::line_of {keys {nth 1}} {
    variable lines
    variable depths
    set first 0
    set last [expr {[llength $lines] - 1}]
    set depth 0
    set found 0
    foreach key $keys {
        set want [expr {$key eq [lindex $keys end] ? $nth : 1}]
        set hit -1
        for {set i $first} {$i <= $last} {incr i} {
            if {[lindex $depths $i] != $depth} continue
            if {![regexp {^\s*([^\s{}]+)} [lindex $lines $i] -> word] || $word ne $key} continue
            if {[incr want -1] == 0} { set hit $i; break }
        }
        if {$hit < 0} break
        set found [expr {$hit + 1}]
        set first [expr {$hit + 1}]
        set last $hit
        while {$last + 1 < [llength $lines] && [lindex $depths $last+1] > $depth} { incr last }
        incr depth
    }
    expr {$found ? $found : 1}
}

proc ::hodal::spec::index {text} {
    variable lines {}
    variable depths {}
    set depth 0
    foreach line [split $text \n] {
        if {[regexp {^\s*#} $line]} { set line {} }
        lappend lines $line
        lappend depths $depth
        set bare [regsub -all {\\.} $line {}]
        incr depth [expr {[regexp -all {\{} $bare] - [regexp -all {\}} $bare]}]
    }
}

# The line where the words of the file stop reading as a list.
proc ::hodal::spec::broken_line {} {
    variable lines
    set whole 0
    for {set i 1} {$i <= [llength $lines]} {incr i} {
        if {![catch {llength [join [lrange $lines 0 $i-1] \n]} msg]} {
            set whole $i
        } elseif {![string match "unmatched open*" $msg]} {
            return $i
        }
    }
    # An open brace or quote starts at the first word after the last whole prefix.
    return [next_word_line $whole]
}

# The line where the last word of an odd list starts.
proc ::hodal::spec::odd_line {count} {
    variable lines
    set before 0
    for {set i 1} {$i <= [llength $lines]} {incr i} {
        if {![catch {llength [join [lrange $lines 0 $i-1] \n]} n] && $n < $count} { set before $i }
    }
    return [next_word_line $before]
}

proc ::hodal::spec::next_word_line {after} {
    variable lines
    for {set i $after} {$i < [llength $lines]} {incr i} {
        if {[string trim [lindex $lines $i]] ne ""} { return [expr {$i + 1}] }
    }
    return [llength $lines]
}

# A dict with exactly the allowed keys, each once.
proc ::hodal::spec::fields {keys value allowed} {
    set where [expr {[llength $keys] ? "[join $keys]: " : ""}]
    dict_of $keys $value
    foreach key [dict keys $value] {
        if {$key ni $allowed} { fail [concat $keys [list $key]] "${where}unknown key '$key'" }
    }
    foreach key $allowed {
        if {![dict exists $value $key]} { fail $keys "${where}missing key '$key'" }
    }
    return $value
}

proc ::hodal::spec::dict_of {keys value} {
    if {[catch {dict size $value} n] || [llength $value] % 2} { fail $keys "[join $keys] is not a dict" }
    if {2 * $n != [llength $value]} {
        set seen {}
        foreach {key v} $value {
            if {$key in $seen} { fail [concat $keys [list $key]] "[join [concat $keys [list $key]]] appears twice" 2 }
            lappend seen $key
        }
    }
    return $value
}

# A plain decimal number without exponent. A leading zero is refused because Tcl reads 010 as octal 8.
proc ::hodal::spec::plain {v} {
    regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?$} $v
}

proc ::hodal::spec::number {keys v} {
    if {![plain $v]} { fail $keys "[join $keys] '$v' is not a number" }
    return $v
}

proc ::hodal::spec::integer {keys v} {
    if {![regexp {^(0|[1-9][0-9]*)$} $v]} { fail $keys "[join $keys] '$v' is not a non-negative integer" }
    return $v
}

# A number from lo to hi. With open set, lo itself is refused.
proc ::hodal::spec::within {keys v lo hi {open 0}} {
    number $keys $v
    if {$open && ($v <= $lo || $v > $hi)} { fail $keys "[join $keys] $v is not above $lo and at most $hi" }
    if {$v < $lo || $v > $hi} { fail $keys "[join $keys] $v is outside $lo to $hi" }
    return $v
}

# A grid {start stop step} inside lo..hi. With strict set, start must be below stop.
proc ::hodal::spec::grid_of {keys v lo hi strict} {
    if {[catch {llength $v} n] || $n != 3} { fail $keys "[join $keys] must be {start stop step}" }
    lassign $v start stop step
    foreach x $v { number $keys $x }
    foreach x [list $start $stop] {
        if {$x < $lo || $x > $hi} { fail $keys "[join $keys] $x is outside $lo to $hi" }
    }
    if {$step <= 0} { fail $keys "[join $keys] step $step is not above 0" }
    if {$strict && $start >= $stop} { fail $keys "[join $keys] start $start is not below stop $stop" }
    if {$start > $stop} { fail $keys "[join $keys] start $start is above stop $stop" }
    if {[catch {range $v} msg]} { fail $keys "[join $keys]: $msg" }
    return $v
}

# A list of numbers, each above the one before, inside lo..hi.
proc ::hodal::spec::ascending {keys v lo hi} {
    if {[catch {llength $v} n] || $n == 0} { fail $keys "[join $keys] must be a list of numbers" }
    set prev {}
    foreach x $v {
        number $keys $x
        if {$x < $lo || $x > $hi} { fail $keys "[join $keys] $x is outside $lo to $hi" }
        if {$prev ne "" && $x <= $prev} { fail $keys "[join $keys] $x follows $prev; the values must ascend" }
        set prev $x
    }
    return $v
}

# Read and check a spec file; return the dict.
proc ::hodal::spec::read {path} {
    variable file $path
    variable kits
    variable processes
    variable targets
    variable roles
    variable names
    variable zero_body
    if {[catch {open $path r} f]} { return -code error -errorcode HODAL "$path: cannot read the spec file" }
    if {[catch {::read $f} text]} {
        close $f
        return -code error -errorcode HODAL "$path: cannot read the spec file"
    }
    close $f

    # Drop comment lines, keep the numbering.
    index $text
    variable lines
    set body [join $lines \n]
    if {[catch {llength $body} count]} { fail_at [broken_line] "not a Tcl dict (a brace or quote is left open or is followed by text)" }
    if {$count % 2} { fail_at [odd_line $count] "not a Tcl dict (odd number of words; the last has no value)" }
    fields {} $body {kit cell conditions corners targets devices tables grid mismatch}

    # Kit
    set kit [dict get $body kit]
    if {$kit ni $kits} { fail kit "unknown kit '$kit'" }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail kit "PDK_ROOT is not set; it names the folder that holds the $kit kit" }
    if {![file isdirectory [file join $::env(PDK_ROOT) $kit]]} { fail kit "kit $kit is not installed under PDK_ROOT ($::env(PDK_ROOT))" }

    set cell [dict get $body cell]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} { fail cell "cell '$cell' is not a cell name" }

    # Conditions
    set conditions [fields conditions [dict get $body conditions] {vdd vcm clock_mhz edge_ps load_ff}]
    set vdd [within {conditions vdd} [dict get $conditions vdd] 0.5 1.8]
    within {conditions vcm} [dict get $conditions vcm] 0 $vdd
    within {conditions clock_mhz} [dict get $conditions clock_mhz] 0 2000 1
    within {conditions edge_ps} [dict get $conditions edge_ps] 0 1000 1
    within {conditions load_ff} [dict get $conditions load_ff] 0 1000

    # Corners
    set corners [dict_of corners [dict get $body corners]]
    if {[dict size $corners] == 0} { fail corners "corners names no corner" }
    dict for {name corner} $corners {
        set keys [list corners $name]
        if {![regexp {^[A-Za-z0-9_]+$} $name]} { fail $keys "corners '$name' is not a corner name" }
        fields $keys $corner {process vdd temp}
        set process [dict get $corner process]
        if {$process ni $processes} { fail $keys "corners $name process '$process' is not one of [join $processes {, }]" }
        within [concat $keys vdd] [dict get $corner vdd] 0.5 1.8
        within [concat $keys temp] [dict get $corner temp] -55 150
    }

    # Targets
    set goals [dict_of targets [dict get $body targets]]
    if {[dict size $goals] == 0} { fail targets "targets names no target" }
    dict for {name goal} $goals {
        set keys [list targets $name]
        if {$name ni $targets} { fail $keys "targets: unknown key '$name'" }
        if {[catch {llength $goal} n] || $n != 2 || [lindex $goal 0] ni {max min}} {
            fail $keys "targets $name must be {max X} or {min X}"
        }
        number [concat $keys [lindex $goal 0]] [lindex $goal 1]
    }

    # Devices
    set devices [fields devices [dict get $body devices] [dict keys $roles]]
    dict for {role device} $devices {
        set keys [list devices $role]
        if {![dict exists $::hodal::sizes::kinds $device]} { fail $keys "devices $role '$device' is no known device kind" }
        set need [dict get $roles $role]
        set kind [::hodal::sizes::kind $device]
        if {$kind ne $need} {
            fail $keys "devices $role is $device ([dict get $names $kind]); the role needs [dict get $names $need]"
        }
    }

    # Tables
    set tables [dict_of tables [dict get $body tables]]
    dict for {device table} $tables {
        set keys [list tables $device]
        if {![dict exists $::hodal::sizes::kinds $device]} { fail $keys "tables: unknown key '$device'" }
        if {[::hodal::sizes::kind $device] eq "mim"} { fail $keys "tables $device is no MOS kind; only MOS devices have tables" }
        fields $keys $table {l vbs}
        ascending [concat $keys l] [dict get $table l] [dict get $::hodal::sizes::kinds $device lmin] 10
        set vbs [grid_of [concat $keys vbs] [dict get $table vbs] -0.5 0.5 0]
        if {$device in $zero_body && ([lindex $vbs 0] != 0 || [lindex $vbs 1] != 0)} {
            fail [concat $keys vbs] "tables $device vbs must be {0 0 step}; the $device tables hold zero body bias only"
        }
    }
    dict for {role device} $devices {
        if {[::hodal::sizes::kind $device] ne "mim" && ![dict exists $tables $device]} {
            fail tables "tables: missing key '$device' (devices $role names it)"
        }
    }

    # Grid
    set grid [fields grid [dict get $body grid] {finger_w vgs vds noise_vgs noise_vds}]
    within {grid finger_w} [dict get $grid finger_w] 0.42 100
    foreach key {vgs vds noise_vgs noise_vds} {
        grid_of [list grid $key] [dict get $grid $key] 0 1.8 1
    }

    # Mismatch
    set mismatch [fields mismatch [dict get $body mismatch] {w samples seed vgs vds}]
    ascending {mismatch w} [dict get $mismatch w] 0.42 100
    set samples [integer {mismatch samples} [dict get $mismatch samples]]
    if {$samples < 2 || $samples > 1000} { fail {mismatch samples} "mismatch samples $samples is outside 2 to 1000" }
    integer {mismatch seed} [dict get $mismatch seed]
    within {mismatch vgs} [dict get $mismatch vgs] 0 1.8
    within {mismatch vds} [dict get $mismatch vds] 0 1.8
    return $body
}

# Grid values start + k * step up to stop, rounded to 1e-9 and formatted with %.6g.
proc ::hodal::spec::range {grid} {
    variable most_points
    if {[catch {llength $grid} n] || $n != 3} { return -code error -errorcode HODAL "range '$grid' is not {start stop step}" }
    lassign $grid start stop step
    foreach x $grid {
        if {![plain $x]} { return -code error -errorcode HODAL "range {$grid}: '$x' is not a number" }
    }
    if {$step <= 0} { return -code error -errorcode HODAL "range {$grid}: step $step is not above 0" }
    if {$start > $stop} { return -code error -errorcode HODAL "range {$grid}: start $start is above stop $stop" }
    set count [expr {entier(floor(($stop - $start + 1e-9) / $step)) + 1}]
    if {$count > $most_points} { return -code error -errorcode HODAL "range {$grid}: $count points, more than $most_points" }
    set values {}
    for {set k 0} {$k < $count} {incr k} {
        lappend values [format %.6g [expr {round(($start + $k * $step) * 1e9) / 1e9}]]
    }
    return $values
}

# The limits file as a dict, through Python's tomllib (Python 3.11 or later).
proc ::hodal::spec::limits {path} {
    set code {import json, sys, tomllib
with open(sys.argv[1], "rb") as f:
    print(json.dumps(tomllib.load(f)))}
    if {[catch {exec python3 -c $code $path} out opts]} {
        if {[lindex [dict get $opts -errorcode] 0] eq "POSIX"} {
            return -code error -errorcode HODAL "$path: cannot run python3 to read the limits ($out)"
        }
        set why [lindex [split [string trim $out] \n] end]
        return -code error -errorcode HODAL "$path: cannot read the limits ($why)"
    }
    if {[catch {::json::json2dict $out} limits]} {
        return -code error -errorcode HODAL "$path: the limits did not convert to a dict ($limits)"
    }

    # Reject a corner or row with a field missing or a bar that is no number.
    foreach {table need numbers} {corner {name process vdd temp} {vdd temp} spec {name} {max min}} {
        if {![dict exists $limits $table] || [llength [dict get $limits $table]] == 0} {
            return -code error -errorcode HODAL "$path: no \[\[$table\]\] entries"
        }
        foreach row [dict get $limits $table] {
            if {[catch {dict size $row}]} { return -code error -errorcode HODAL "$path: a \[\[$table\]\] entry is not a table" }
            foreach key $need {
                if {![dict exists $row $key]} { return -code error -errorcode HODAL "$path: a \[\[$table\]\] entry has no $key" }
            }
            foreach key $numbers {
                if {[dict exists $row $key] && ![json_number [dict get $row $key]]} {
                    return -code error -errorcode HODAL "$path: \[\[$table\]\] [dict get $row name] $key '[dict get $row $key]' is not a number"
                }
            }
        }
    }
    return $limits
}

proc ::hodal::spec::json_number {v} {
    regexp {^-?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][-+]?[0-9]+)?$} $v
}

# Problems of a spec against the locked limits, one line each.
proc ::hodal::spec::against_limits {spec path} {
    set limits [limits $path]
    set problems {}

    # Targets
    dict for {name goal} [dict get $spec targets] {
        lassign $goal sense value
        set rows {}
        foreach row [dict get $limits spec] {
            if {[dict get $row name] eq $name} { lappend rows $row }
        }
        if {[llength $rows] == 0} {
            lappend problems "target $name has no \[\[spec\]\] of that name in the limits"
            continue
        }
        foreach row $rows {
            if {![dict exists $row $sense]} {
                lappend problems "target $name $sense $value: the limit $name has no $sense bar"
                continue
            }
            set bar [dict get $row $sense]
            if {($sense eq "max" && $value > $bar) || ($sense eq "min" && $value < $bar)} {
                lappend problems "target $name $sense $value is looser than the limit's $sense $bar"
            }
        }
    }

    # Corners
    set known [dict create]
    foreach row [dict get $limits corner] { dict set known [dict get $row name] $row }
    dict for {name corner} [dict get $spec corners] {
        if {![dict exists $known $name]} {
            lappend problems "corner $name is not a \[\[corner\]\] of the limits"
            continue
        }
        set row [dict get $known $name]
        if {[dict get $corner process] ne [dict get $row process]} {
            lappend problems "corner $name process [dict get $corner process] differs from the limits' [dict get $row process]"
        }
        foreach key {vdd temp} {
            if {[dict get $corner $key] != [dict get $row $key]} {
                lappend problems "corner $name $key [dict get $corner $key] differs from the limits' [dict get $row $key]"
            }
        }
    }

    # Conditions
    set vdd [dict get $spec conditions vdd]
    if {![dict exists $known tt]} {
        lappend problems "conditions vdd $vdd: the limits have no corner named tt"
    } elseif {$vdd != [dict get $known tt vdd]} {
        lappend problems "conditions vdd $vdd differs from the limits' corner tt vdd [dict get $known tt vdd]"
    }
    return $problems
}
