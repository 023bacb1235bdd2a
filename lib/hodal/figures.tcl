# Figures a bench prints as `name = number` lines, read from its run's log.

namespace eval ::hodal::figures {}

# name -> list of values, in the order printed. A missing log, a log with no figure and a value that is
# no finite number are errors, never a pass or a zero.
proc ::hodal::figures::read_log {path} {
    if {![file readable $path]} { ::hodal::sizes::fail "$path: no such run log" }
    set f [open $path r]
    set text [read $f]
    close $f
    set figs [dict create]
    set n 0
    foreach line [split $text \n] {
        incr n
        # print writes 'name = 1.234e+02' with single spaces; measure lines are padded and are not figures
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*) = (.*)$} $line -> name value]} continue
        set value [string trim $value]
        if {[llength [split $value]] != 1} {
            ::hodal::sizes::fail "$path:$n: figure $name has no single value ('$value')"
        }
        if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            ::hodal::sizes::fail "$path:$n: figure $name has no finite value ('$value')"
        }
        dict lappend figs $name $value
    }
    if {[dict size $figs] == 0} { ::hodal::sizes::fail "$path: no figure printed" }
    return $figs
}

# The worst of the values printed under one name: max, min, or absmax (the value of greatest magnitude).
proc ::hodal::figures::worst {figs name how} {
    if {![dict exists $figs $name]} { ::hodal::sizes::fail "figure $name was not printed" }
    set vals [dict get $figs $name]
    set best [lindex $vals 0]
    foreach v [lrange $vals 1 end] {
        switch -- $how {
            max    { if {$v > $best} { set best $v } }
            min    { if {$v < $best} { set best $v } }
            absmax { if {abs($v) > abs($best)} { set best $v } }
            default { ::hodal::sizes::fail "worst: unknown order '$how'" }
        }
    }
    return $best
}
