# The boost-window study (architecture, section 3.1; DR3; the second review, case 1): can one boost
# circuit and CB give tpd <= 600 ps at ss_0v9_m40 with the low MIM model and a VDDB peak <= 1.5 V at
# ff_1v1_m40 and ff_1v1_125 with the high MIM model, and at ss_1v1_m40, where the slow devices meet the
# highest supply?  Each variant is design/tbstal.sizes with some sizes changed; its netlists are written
# into build/study/boost/VARIANT and simulated at schematic level by the sign-off command's `sim`.
#
#     tclsh lib/hodal/study_boost.tcl [-j N] OUT.md
#
# Writes OUT.md (through a temporary name) with the table and the run that made it.

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here netlist.tcl]
source [file join $here figures.tcl]

namespace eval ::hodal::study {
    # variant name, what it is, edits {DEVICE KEY VALUE ...} on top of design/tbstal.sizes
    # variant name, what it is, edits {DEVICE KEY VALUE ...} on top of design/tbstal.sizes; the edit
    # `probe hold V` replaces the boost by VDDB held at V by an ideal source (a probe of what the latch can
    # do with a given VDDB: it is never a signed-off block, and its peak columns show only the held value).
    variable variants {
        {cb3p0   "plain boost, CB 3.0 um side"            {CB w 3.00 CB l 3.00}}
        {cb3p5   "plain boost, CB 3.5 um side"            {CB w 3.50 CB l 3.50}}
        {cb4p0   "plain boost, CB 4.0 um side"            {CB w 4.00 CB l 4.00}}
        {cb5p0   "plain boost, CB 5.0 um side (the chosen sizes)" {CB w 5.00 CB l 5.00}}
        {cb6p0   "plain boost, CB 6.0 um side"            {CB w 6.00 CB l 6.00}}
        {cl6m8   "CB 6.0 um + clamp MCL 8 x 1/0.35 (gate on AVDD)"  {CB w 6.00 CB l 6.00 MCL model pfet_01v8_lvt MCL w 1.00 MCL l 0.35 MCL m 8}}
        {cl6m24  "CB 6.0 um + clamp MCL 24 x 1/0.35 (gate on AVDD)" {CB w 6.00 CB l 6.00 MCL model pfet_01v8_lvt MCL w 1.00 MCL l 0.35 MCL m 24}}
        {pairrvt "CB 5.0 um, pair of regular-Vt nfet_01v8 (the plan's device kind)" {CB w 5.00 CB l 5.00 M1 model nfet_01v8 M2 model nfet_01v8}}
        {pair8   "CB 5.0 um, pair and tail 8 fingers"     {CB w 5.00 CB l 5.00 M1 m 8 M2 m 8 MT m 8}}
        {latch4  "CB 5.0 um, latch M3..M6 4 fingers"      {CB w 5.00 CB l 5.00 M3 m 4 M4 m 4 M5 m 4 M6 m 4}}
        {mb1n2   "CB 5.0 um, first driver nMOS MB1N 2 fingers" {CB w 5.00 CB l 5.00 MB1N m 2}}
        {mr4     "CB 5.0 um, reset pMOS MR1..MR4 4 fingers" {CB w 5.00 CB l 5.00 MR1 m 4 MR2 m 4 MR3 m 4 MR4 m 4}}
        {mswn    "CB 5.0 um, MR 4 fingers, MSW 6 fingers and the nMOS MSWN 4 fingers" {CB w 5.00 CB l 5.00 MR1 m 4 MR2 m 4 MR3 m 4 MR4 m 4 MSW m 6 MSWN model nfet_01v8_lvt MSWN w 1.00 MSWN l 0.15 MSWN m 4}}
        {mswn45  "as mswn, CB 4.5 um side"                {CB w 4.50 CB l 4.50 MR1 m 4 MR2 m 4 MR3 m 4 MR4 m 4 MSW m 6 MSWN model nfet_01v8_lvt MSWN w 1.00 MSWN l 0.15 MSWN m 4}}
        {hold1p4 "probe: VDDB held at 1.4 V"              {CB w 5.00 CB l 5.00 probe hold 1.4}}
        {hold1p5 "probe: VDDB held at 1.5 V"              {CB w 5.00 CB l 5.00 probe hold 1.5}}
        {hold1p6 "probe: VDDB held at 1.6 V"              {CB w 5.00 CB l 5.00 probe hold 1.6}}
    }
    # bench, corner: the runs of each variant
    variable runs {
        {tpd   ss_0v9_m40}
        {tpd   fs_0v9_m40}
        {tpd   fs_0v9_125}
        {tpd   sf_0v9_m40}
        {tpd   tt}
        {boost ss_0v9_m40}
        {boost ff_1v1_m40}
        {boost ff_1v1_125}
        {boost ss_1v1_m40}
    }
    # MIM model of the kit: capacitance per area and the side growth, at the three capacitor corners
    # (parameters sw_cap_mim_ca and sw_cap_mim_dw of the kit's continuous models).
    variable mim {low {1.78e-15 0.055} nom {2.00e-15 0.150} high {2.23e-15 0.245}}
}

# The hand formula of a MIM's capacitance in fF: ca (w + dw) (l + dw).
proc ::hodal::study::mim_ff {w l corner} {
    variable mim
    lassign [dict get $mim $corner] ca dw
    expr {$ca * ($w + $dw) * ($l + $dw) * 1e15}
}

proc ::hodal::study::variant_sizes {base edits} {
    set devs [dict get $base devices]
    foreach {dev key val} $edits {
        if {$dev eq "probe"} continue
        dict set devs $dev $key $val
    }
    dict set base devices $devs
    return $base
}

proc ::hodal::study::write_sizes {sizes path} {
    set text "# Written by lib/hodal/study_boost.tcl: a variant of design/tbstal.sizes for the boost-window study.\n"
    append text "cell [dict get $sizes cell]\ndevices \{\n"
    dict for {name d} [dict get $sizes devices] {
        append text "    $name \{$d\}\n"
    }
    append text "\}\n"
    ::hodal::sizes::write_atomic $path $text
}

proc ::hodal::study::main {argv} {
    variable variants
    variable runs
    set jobs 4
    set rerun 1
    if {[lindex $argv 0] eq "--report-only"} {
        # rewrite the report from the runs already in build/study/boost, without simulating again
        set rerun 0
        set argv [lrange $argv 1 end]
    }
    if {[lindex $argv 0] eq "-j"} {
        set jobs [lindex $argv 1]
        set argv [lrange $argv 2 end]
        if {![string is integer -strict $jobs] || $jobs < 1} { ::hodal::sizes::fail "-j takes a whole number of jobs" }
    }
    if {[llength $argv] != 1} { ::hodal::sizes::fail "usage: tclsh lib/hodal/study_boost.tcl \[--report-only\] \[-j N\] OUT.md" }
    set out [lindex $argv 0]
    if {[auto_execok signoff] eq ""} { ::hodal::sizes::fail "signoff: no such command on the PATH" }
    set base [::hodal::sizes::read design/tbstal.sizes]
    set root build/study/boost
    file mkdir $root
    if {!$rerun} {
        set stamp $root/run.txt
        if {![file readable $stamp]} { ::hodal::sizes::fail "$stamp: no earlier run to report on" }
        set f [open $stamp]; set run [string trim [read $f]]; close $f
        ::hodal::sizes::write_atomic $out [report [collect $root] $run]
        puts "study: wrote $out from the runs of $run"
        return
    }
    set cmds {}
    foreach v $variants {
        lassign $v name about edits
        set dir $root/$name
        file mkdir $dir/cells
        write_sizes [variant_sizes $base $edits] $dir/tbstal.sizes
        ::hodal::netlist::write_tbstal $dir/tbstal.sizes $dir/cells
        foreach {dev key val} $edits {
            if {$dev eq "probe" && $key eq "hold"} { probe_hold $dir/cells/tbstal_slice.spice $val }
        }
        foreach r $runs {
            lassign $r bench corner
            file delete -force $dir/$bench-$corner
            lappend cmds "signoff sim -j 1 signoff/tbstal.toml $bench --corner $corner --schematic -D views=$dir/cells --out $dir/$bench-$corner > $dir/$bench-$corner.out 2>&1; echo done $name $bench $corner"
        }
    }
    puts "study: [llength $cmds] runs of [llength $variants] variants on $jobs cores"
    set list [file join $root jobs.txt]
    set f [open $list w]
    puts $f [join $cmds \n]
    close $f
    # One shell a run, N at a time; each run is one ngspice thread.
    set pipe [open "| xargs -P $jobs -I CMD sh -c CMD < $list 2>@1" r]
    set n 0
    while {[gets $pipe line] >= 0} {
        incr n
        puts "study: $n/[llength $cmds] $line"
    }
    close $pipe
    set run [run_stamp]
    ::hodal::sizes::write_atomic $root/run.txt $run\n
    ::hodal::sizes::write_atomic $out [report [collect $root] $run]
    puts "study: wrote $out"
}

# The commit, its state and the date of this run.
proc ::hodal::study::run_stamp {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain -- design lib benches signoff cells]] eq "" ? "" : " (with uncommitted changes to the sources)"}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return "commit $commit$dirty, $date"
}

# The table's rows, from each variant's run logs.
proc ::hodal::study::collect {root} {
    variable variants
    variable runs
    set rows {}
    foreach v $variants {
        lassign $v name about edits
        set dir $root/$name
        set sizes [::hodal::sizes::read $dir/tbstal.sizes]
        set cb [dict get $sizes devices CB]
        set row [dict create name $name about $about probe [expr {"probe" in $edits}] \
            cb_low [mim_ff [dict get $cb w] [dict get $cb l] low] \
            cb_high [mim_ff [dict get $cb w] [dict get $cb l] high]]
        foreach r $runs {
            lassign $r bench corner
            set log $dir/$bench-$corner/spec/$bench/$corner/run.log
            set figs [::hodal::figures::read_log $log]
            if {$bench eq "tpd"} {
                dict set row tpd_$corner [::hodal::figures::worst $figs tpd_ps max]
                dict set row mem_$corner [::hodal::figures::worst $figs memory_mv absmax]
            } else {
                dict set row peak_$corner [::hodal::figures::worst $figs vddb_peak_v max]
                dict set row win_$corner [::hodal::figures::worst $figs winner_end_v min]
                dict set row rst_$corner [::hodal::figures::worst $figs vddb_reset_v min]
            }
        }
        lappend rows $row
    }
    return $rows
}

# The probe `hold V`: CB's top plate is moved off VDDB and an ideal source holds VDDB at V.
proc ::hodal::study::probe_hold {path v} {
    if {![string is double -strict $v]} { ::hodal::sizes::fail "probe hold: '$v' is no voltage" }
    set f [open $path]; set t [read $f]; close $f
    if {![regsub -line {^(xcb )VDDB } $t {\1VDDB_OPEN } t]} { ::hodal::sizes::fail "$path: no CB instance to move for the probe" }
    regsub -line {^(\.ends tbstal_slice)$} $t "* probe of the boost-window study: VDDB held by an ideal source\nVHOLD VDDB 0 $v\n\\1" t
    set t "* PROBE (boost-window study): not a signed-off netlist\n$t"
    ::hodal::sizes::write_atomic $path $t
}

# Whether a variant meets both sides of the window.
proc ::hodal::study::meets {row} {
    if {[dict exists $row probe] && [dict get $row probe]} { return 0 }
    set ok [expr {[dict get $row tpd_ss_0v9_m40] <= 600}]
    foreach c {ff_1v1_m40 ff_1v1_125 ss_1v1_m40 ss_0v9_m40} {
        if {[dict get $row peak_$c] > 1.5} { set ok 0 }
    }
    return $ok
}

proc ::hodal::study::report {rows run} {
    set t "<!-- Generated by lib/hodal/study_boost.tcl (make study): do not edit; the prose is in the generator. -->\n"
    append t "# Boost-window study\n\n"
    append t "Run: `make study` at $run, schematic netlists, one ngspice thread a run.\n\n"
    append t "The question of the architecture, section 3.1 (DR3), widened by the second review (case 1): one boost\n"
    append t "circuit and CB must give tpd at most 600 ps at ss_0v9_m40 with the low MIM model and a VDDB peak at most\n"
    append t "1.5 V at ff_1v1_m40 and ff_1v1_125 with the high MIM model and at ss_1v1_m40 (nominal MIM), where the\n"
    append t "slow devices meet the highest supply. Each variant is the slice of design/tbstal.sizes with the sizes\n"
    append t "named in its row changed. tpd is the tpd bench's worse sign (1000 ps: no decision of the right sign\n"
    append t "inside the comparison phase); peaks are the boost bench's highest VDDB over 8 cycles at 1, 20 and\n"
    append t "200 mV; winner is the least winner level at the end of a comparison phase at 1 mV; reset is the least\n"
    append t "VDDB at a clock edge (how completely MSW restored it). CB in fF is the hand formula of the kit's MIM\n"
    append t "model, ca (w + dw)(l + dw), at the low and high capacitor corners.\n\n"
    append t "| variant | what | CB low/high fF | tpd ss_0v9_m40 ps | memory ss_0v9_m40 mV | tpd fs_0v9_m40 ps | tpd fs_0v9_125 ps | tpd sf_0v9_m40 ps | tpd tt ps | winner ss_0v9_m40 V | reset ss_0v9_m40 V | peak ss_0v9_m40 V | peak ff_1v1_m40 V | peak ff_1v1_125 V | peak ss_1v1_m40 V | window |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set any 0
    foreach r $rows {
        set ok [meets $r]
        if {$ok} { set any 1 }
        append t [format "| %s | %s | %.1f / %.1f | %.0f | %.2f | %.0f | %.0f | %.0f | %.0f | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f | %s |\n" \
            [dict get $r name] [dict get $r about] [dict get $r cb_low] [dict get $r cb_high] \
            [dict get $r tpd_ss_0v9_m40] [dict get $r mem_ss_0v9_m40] [dict get $r tpd_fs_0v9_m40] [dict get $r tpd_fs_0v9_125] \
            [dict get $r tpd_sf_0v9_m40] [dict get $r tpd_tt] [dict get $r win_ss_0v9_m40] [dict get $r rst_ss_0v9_m40] \
            [dict get $r peak_ss_0v9_m40] [dict get $r peak_ff_1v1_m40] [dict get $r peak_ff_1v1_125] [dict get $r peak_ss_1v1_m40] \
            [expr {[dict get $r probe] ? "probe" : ($ok ? "yes" : "no")}]]
    }
    append t "\n"
    if {$any} {
        append t "Verdict of this run: at least one variant meets both sides of the window (window = yes).\n"
    } else {
        append t "Verdict of this run: no variant meets both sides of the window.\n"
    }
    set probes {}
    foreach r $rows {
        if {[dict get $r probe]} { lappend probes [format "%s: %.0f ps at ss_0v9_m40, %.0f and %.0f ps at fs_0v9_m40 and fs_0v9_125" [dict get $r about] [dict get $r tpd_ss_0v9_m40] [dict get $r tpd_fs_0v9_m40] [dict get $r tpd_fs_0v9_125]] }
    }
    if {[llength $probes]} {
        append t "\nWhat the latch can do with VDDB held (the probes): [join $probes {; }]. The boost_peak row holds\n"
        append t "VDDB at most 1.5 V at every corner, ss_0v9_m40 included, so a held 1.5 V is the most any boost may give there.\n"
    }
    append t "\nRead with the table: a plain ratio boost raises the peak with AVDD, so the CB that keeps ss_1v1_m40 at\n"
    append t "1.5 V leaves too little boost at 0.9 V; the clamp with its gate on AVDD sets a fixed step above AVDD\n"
    append t "(the slow pMOS threshold at -40 C), which does not separate ss_1v1_m40 from ss_0v9_m40 (the second\n"
    append t "review, case 1). The corners with slow nMOS are the slowest: ss, and fs, which in the kit's model\n"
    append t "sections has slow nMOS and fast pMOS (the corner-sense test reads one device of each at 0.9 V). There\n"
    append t "the pair, the tail and the latch nMOS weaken together.\n"
    foreach r $rows {
        if {[dict get $r name] eq "hold1p5" && [dict get $r tpd_fs_0v9_m40] > 600} {
            append t [format "Even VDDB held at 1.5 V (the limit) leaves fs_0v9_m40 at %.0f ps in this latch: the tpd row needs\n" [dict get $r tpd_fs_0v9_m40]]
            append t "more than a boost circuit there.\n"
        }
    }
    return $t
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::hodal::study::main $argv} msg]} {
        puts stderr "study: $msg"
        exit 1
    }
}
