# Attempts of the lean-boost study: each a name and a dict of about, sizes, models, bench.
set ::hodal::study::base [::hodal::sizes::read [file join [file dirname [info script]] lean.sizes]]
proc ::hodal::study::lean {edits} { edit_sizes $::hodal::study::base $edits }
namespace eval ::hodal::study {
    list \
        [list probe [dict create about "the review's lean probe: pair and tail 24, CB and XV 4.0 um, MSW 6, VBL 0.40 V" \
            sizes [lean {}]]] \
        [list drive-half [dict create about "the probe with the clock driver halved" \
            sizes [lean {}] models {drive_wp 30 drive_wn 15}]] \
        [list drive-double [dict create about "the probe with the clock driver doubled" \
            sizes [lean {}] models {drive_wp 120 drive_wn 60}]]
}
