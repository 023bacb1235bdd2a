# ngspice runner: one deck a folder, one thread a run.

namespace eval ::hodal::ngspice {
    variable program ngspice
    variable done_mark "hodal-done"
    # Lines of a run's output that mean the run went wrong, whatever ngspice's exit status.
    variable bad {
        {^\s*Error\M}
        {\mError:}
        {\mERROR\M}
        {[Ff]atal}
        {[Cc]ould not find}
        {[Uu]nknown (model|subckt|device)}
        {[Ss]ingular matrix}
        {[Tt]imestep too small}
        {simulation\(s\) aborted}
        {no such vector}
        {[Cc]an't find}
    }
}

proc ::hodal::ngspice::fail {msg} {
    return -code error -errorcode HODAL $msg
}

# The ngspice program, or an error naming it.
proc ::hodal::ngspice::program {} {
    variable program
    set path [auto_execok $program]
    if {$path eq ""} { fail "ngspice: '$program' is not on the PATH" }
    return [lindex $path 0]
}

# Write DECK into DIR/deck.sp; the deck's control block must end by echoing the done mark.
proc ::hodal::ngspice::write_deck {dir deck} {
    file mkdir $dir
    set dir [file normalize $dir]
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f $deck
    close $f
}

# The command line of a run in DIR, output into DIR/run.out.
proc ::hodal::ngspice::command {dir} {
    set out [file join [file normalize $dir] run.out]
    return [list env OMP_NUM_THREADS=1 [program] -b [file join [file normalize $dir] deck.sp] > $out 2>@1]
}

# Judge a finished run: its exit status, its output's error lines and the done mark.
proc ::hodal::ngspice::judge {dir status} {
    variable bad
    variable done_mark
    set out [file join $dir run.out]
    if {![file exists $out]} { fail "ngspice: $dir: no output" }
    set f [open $out r]
    set text [read $f]
    close $f
    if {[string trim $text] eq ""} { fail "ngspice: $dir: empty output" }
    set n 0
    foreach line [split $text \n] {
        incr n
        foreach re $bad {
            if {[regexp $re $line]} { fail "ngspice: $out:$n: [string trim $line]" }
        }
    }
    if {$status != 0} { fail "ngspice: $dir: exit status $status" }
    if {[string first $done_mark $text] < 0} { fail "ngspice: $dir: the run stopped before its end (no '$done_mark')" }
    return $text
}

# Run DECK in DIR and return its output.
proc ::hodal::ngspice::run {dir deck} {
    write_deck $dir $deck
    set status 0
    set here [pwd]
    cd $dir
    set rc [catch {exec {*}[command $dir]} msg opts]
    cd $here
    if {$rc} {
        set code [lindex [dict get $opts -errorcode] 0]
        if {$code eq "CHILDSTATUS"} {
            set status [lindex [dict get $opts -errorcode] 2]
        } else {
            fail "ngspice: $dir: $msg"
        }
    }
    return [judge $dir $status]
}

# Run the jobs {dir deck label} on JOBS processes at once; REPORT is called with a progress line after
# each. Every job runs to its end; then the first failure is raised.
proc ::hodal::ngspice::pool {jobs list report} {
    variable state
    if {![string is integer -strict $jobs] || $jobs < 1} { fail "ngspice: jobs '$jobs' is not a positive integer" }
    program
    set state(queue) $list
    set state(total) [llength $list]
    set state(done) 0
    set state(running) 0
    set state(errors) {}
    set state(report) $report
    while {[llength $state(queue)] > 0 || $state(running) > 0} {
        while {$state(running) < $jobs && [llength $state(queue)] > 0} {
            set state(queue) [lassign $state(queue) job]
            lassign $job dir deck label
            write_deck $dir $deck
            set dir [file normalize $dir]
            set cmd [list env OMP_NUM_THREADS=1 [program] -b [file join $dir deck.sp]]
            # decks name their files relative to their own folder
            set here [pwd]
            cd $dir
            set chan [open "|[join [lmap w $cmd {list $w}] { }] 2>@1" r]
            cd $here
            fconfigure $chan -blocking 0
            set state(out,$chan) ""
            fileevent $chan readable [list ::hodal::ngspice::finished $chan $dir $label]
            incr state(running)
        }
        vwait ::hodal::ngspice::state(running)
    }
    if {[llength $state(errors)] > 0} {
        fail [lindex $state(errors) 0]
    }
}

proc ::hodal::ngspice::finished {chan dir label} {
    variable state
    append state(out,$chan) [read $chan]
    if {![eof $chan]} return
    set f [open [file join $dir run.out] w]
    puts -nonewline $f $state(out,$chan)
    close $f
    unset state(out,$chan)
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { set status [lindex $ec 2] } else { set status 1 }
    }
    incr state(done)
    if {[catch {judge $dir $status} msg]} {
        lappend state(errors) $msg
        {*}$state(report) "$state(done) of $state(total) failed: $label"
    } else {
        {*}$state(report) "$state(done) of $state(total) $label"
    }
    incr state(running) -1
}

# The 'name = value' lines of a run's output as a dict; a value that is not a number is an error.
proc ::hodal::ngspice::values {text} {
    set d {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { fail "ngspice: '$name' has the value '$value', not a number" }
            dict set d $name $value
        }
    }
    return $d
}

# Named figures from a run's output: each must be there.
proc ::hodal::ngspice::figures {text names where} {
    set d [values $text]
    set out {}
    foreach n $names {
        if {![dict exists $d $n]} { fail "ngspice: $where: figure '$n' missing from the output" }
        dict set out $n [dict get $d $n]
    }
    return $out
}

# A wrdata file written with wr_singlescale and wr_vecnames: {names rows}. An empty file, a short or
# long row or a field that is not a number is an error.
proc ::hodal::ngspice::wrdata {path} {
    if {![file readable $path]} { fail "ngspice: $path: no wrdata file" }
    set f [open $path r]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    if {[llength $lines] < 2} { fail "ngspice: $path: no data rows" }
    set names [lindex $lines 0]
    set n [llength $names]
    set rows {}
    set i 1
    foreach line [lrange $lines 1 end] {
        incr i
        set row [regexp -all -inline {\S+} $line]
        if {[llength $row] != $n} { fail "ngspice: $path:$i: [llength $row] fields where the header names $n" }
        foreach v $row {
            if {![string is double -strict $v]} { fail "ngspice: $path:$i: '$v' is not a number" }
        }
        lappend rows $row
    }
    return [list $names $rows]
}
