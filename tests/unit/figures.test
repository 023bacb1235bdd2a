# Tests of the figures reader.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hodal sizes.tcl]
source [file join $root lib hodal figures.tcl]

set tmp [file join $root build tests unit-figures]
file mkdir $tmp
proc put {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return [list ok $msg]
}

# --- read_log ---
test figures-read-order {figures and repeated names are read in the order printed} {
    dict get [::hodal::figures::read_log [put ok.log "tpd_ps = 4.0e+02\ntpd_ps = 5.0e+02\n"]] tpd_ps
} {4.0e+02 5.0e+02}
test figures-skips-measure-lines {tabulated measure lines and other text are no figures} {
    dict keys [::hodal::figures::read_log [put meas.log "Circuit: * tpd\ntck                 =  3.0e-09\nvddb_edge_v = 9.7e-01\n"]]
} vddb_edge_v
test figures-missing-log {a missing log fails and names the path} {
    set r [err {::hodal::figures::read_log [file join $tmp none.log]}]
    list [lindex $r 0] [string match "*none.log: no such run log" [lindex $r 1]]
} {HODAL 1}
test figures-empty-file {an empty log fails} {
    lindex [err {::hodal::figures::read_log [put empty.log ""]}] 0
} HODAL
test figures-no-figure {a log with text and no figure fails} {
    lindex [err {::hodal::figures::read_log [put nofig.log "ngspice-45 done\nError: timestep too small\n"]}] 0
} HODAL
test figures-nan {a figure of nan fails, it is never a zero} {
    lindex [err {::hodal::figures::read_log [put nan.log "tpd_ps = nan\n"]}] 0
} HODAL
test figures-minus-nan {a figure of -nan fails} {
    lindex [err {::hodal::figures::read_log [put mnan.log "settle_mv = -nan\n"]}] 0
} HODAL
test figures-inf {a figure of inf fails} {
    lindex [err {::hodal::figures::read_log [put inf.log "vddb_peak_v = inf\n"]}] 0
} HODAL
test figures-text {a figure whose value is a word fails and is named} {
    set r [err {::hodal::figures::read_log [put text.log "tpd_ps = 4.0e+02\nmemory_mv = none\n"]}]
    list [lindex $r 0] [string match "*figure memory_mv has no finite value*" [lindex $r 1]]
} {HODAL 1}
test figures-truncated-number {a figure cut off in its exponent fails} {
    lindex [err {::hodal::figures::read_log [put trunc.log "tpd_ps = 4.0e+\n"]}] 0
} HODAL
test figures-text-after-value {a figure line with text after its value fails, it is not skipped} {
    lindex [err {::hodal::figures::read_log [put after.log "tpd_ps = 4.0e+02\ntpd_ps = 7.0e+02 ps\n"]}] 0
} HODAL
test figures-empty-value {a figure line with no value fails, it is not skipped} {
    lindex [err {::hodal::figures::read_log [put noval.log "tpd_ps = 4.0e+02\ntpd_ps = \n"]}] 0
} HODAL

# --- worst ---
test figures-not-printed {asking for a figure not printed fails and names it} {
    set figs [::hodal::figures::read_log [put one.log "tpd_ps = 4.0e+02\n"]]
    set r [err {::hodal::figures::worst $figs vddb_edge_v min}]
    list [lindex $r 0] [lindex $r 1]
} {HODAL {figure vddb_edge_v was not printed}}
test figures-unknown-order {an order other than max, min and absmax fails} {
    lindex [err {::hodal::figures::worst {a {1 2}} a mean}] 0
} HODAL
test figures-max-both-orders {max picks the greater of unequal values in either order} {
    list [::hodal::figures::worst {a {4.0e+02 1.0e+03}} a max] [::hodal::figures::worst {a {1.0e+03 4.0e+02}} a max]
} {1.0e+03 1.0e+03}
test figures-max-numeric {max compares numbers, not strings (9.5e+02 against 1.0e+03)} {
    list [::hodal::figures::worst {a {9.5e+02 1.0e+03}} a max] [::hodal::figures::worst {a {1.0e+03 9.5e+02}} a max]
} {1.0e+03 1.0e+03}
test figures-min-both-orders {min picks the lesser of unequal values in either order} {
    list [::hodal::figures::worst {a {9.0e-01 9.7e-01}} a min] [::hodal::figures::worst {a {9.7e-01 9.0e-01}} a min]
} {9.0e-01 9.0e-01}
test figures-min-negative {min picks the negative value in either order} {
    list [::hodal::figures::worst {a {-2.95e+00 1.95e+00}} a min] [::hodal::figures::worst {a {1.95e+00 -2.95e+00}} a min]
} {-2.95e+00 -2.95e+00}
test figures-absmax-both-orders {absmax picks the value of greater magnitude in either order, with its sign} {
    list [::hodal::figures::worst {a {-3.0e+00 2.0e+00}} a absmax] [::hodal::figures::worst {a {2.0e+00 -3.0e+00}} a absmax]
} {-3.0e+00 -3.0e+00}
test figures-absmax-positive {absmax picks a positive value of greater magnitude in either order} {
    list [::hodal::figures::worst {a {-1.0e+00 1.5e+00}} a absmax] [::hodal::figures::worst {a {1.5e+00 -1.0e+00}} a absmax]
} {1.5e+00 1.5e+00}
test figures-worst-of-log {the worst of both judged decisions read from a log} {
    set figs [::hodal::figures::read_log [put two.log "tpd_ps = 4.0e+02\ntpd_measured_ps = 4.0e+02\ntpd_ps = 1.0e+03\n"]]
    list [::hodal::figures::worst $figs tpd_ps max] [::hodal::figures::worst $figs tpd_ps min]
} {1.0e+03 4.0e+02}

cleanupTests
