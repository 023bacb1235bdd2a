# The steady-state boost study: need map, extraction ratio, latch levers, reset order, limiters.
#
#     tclsh lib/hodal/study_boost.tcl [--report-only] [--only SECTION] [-j N] OUT.md

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here netlist.tcl]
source [file join $here figures.tcl]
source [file join $here study candidates.tcl]
package require md5

namespace eval ::hodal::study {
    variable libdir [file join $here study]
    variable corners {
        tt tt_0v9_m40 tt_0v9_125 tt_1v1_m40 tt_1v1_125
        ss_0v9_m40 ss_0v9_125 ss_1v1_m40 ss_1v1_125
        ff_0v9_m40 ff_0v9_125 ff_1v1_m40 ff_1v1_125
        sf_0v9_m40 sf_0v9_125 sf_1v1_m40 sf_1v1_125
        fs_0v9_m40 fs_0v9_125 fs_1v1_m40 fs_1v1_125
    }
    variable ratio_corners {tt ss_0v9_m40 fs_0v9_125}
    variable lever_corners {ss_0v9_m40 fs_0v9_125}
    variable levels {1.20 1.25 1.30 1.35 1.40 1.45 1.50}
    variable lever_hold 1.40
    variable decks {tpd benches/tpd.sp boost benches/boost.sp energy lib/hodal/study/energy.sp}

    # Latch levers: name, what, sizes edits, probes
    variable levers {
        {base     "today's latch"                               {} {}}
        {m34x1    "latch nMOS M3, M4 1 finger (ratio 1:2 to M5, M6)" {M3 m 1 M4 m 1} {}}
        {m34x4    "latch nMOS M3, M4 4 fingers (ratio 2:1)"     {M3 m 4 M4 m 4} {}}
        {m56x4    "latch pMOS M5, M6 4 fingers (ratio 1:2)"     {M5 m 4 M6 m 4} {}}
        {fbb200   "latch nMOS body held 0.2 V above AVSS"       {} {{body 0.2}}}
        {fbb300   "latch nMOS body held 0.3 V above AVSS"       {} {{body 0.3}}}
        {l34p18   "latch nMOS L 0.18 um"                        {M3 l 0.18 M4 l 0.18} {}}
        {l56p50   "latch pMOS L 0.50 um"                        {M5 l 0.50 M6 l 0.50} {}}
    }
}

proc ::hodal::study::variant_sizes {base edits} {
    set devs [dict get $base devices]
    foreach {dev key val} $edits {
        dict set devs $dev $key $val
    }
    dict set base devices $devs
    return $base
}

proc ::hodal::study::write_sizes {sizes path} {
    set text "# Written by lib/hodal/study_boost.tcl: a variant of design/tbstal.sizes for the steady-state study.\n"
    append text "cell [dict get $sizes cell]\ndevices \{\n"
    dict for {name d} [dict get $sizes devices] {
        append text "    $name \{$d\}\n"
    }
    append text "\}\n"
    ::hodal::sizes::write_atomic $path $text
}

proc ::hodal::study::slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# Probe `hold V`: an ideal source holds VDDB at V inside the slice (a study probe, never a signed-off
# netlist). CB stays on VDDB, so the schematic and the extracted slice are held alike.
proc ::hodal::study::probe_hold {path v} {
    if {![string is double -strict $v]} { ::hodal::sizes::fail "probe hold: '$v' is no voltage" }
    set t [slurp $path]
    if {![regsub -line {^(\.ends tbstal_slice)\s*$} $t "* study probe: VDDB held by an ideal source\nVHOLD VDDB 0 $v\n\\1" t]} {
        ::hodal::sizes::fail "$path: no tbstal_slice to hold VDDB in"
    }
    ::hodal::sizes::write_atomic $path "* PROBE of the steady-state study: not a signed-off netlist\n$t"
}

# Probe `body V`: the latch nMOS bodies on a node held V above AVSS, as in a well of their own.
proc ::hodal::study::probe_body {path v} {
    if {![string is double -strict $v]} { ::hodal::sizes::fail "probe body: '$v' is no voltage" }
    set t [slurp $path]
    set n 0
    set out {}
    foreach line [split $t \n] {
        if {[regexp {^(XM[34](?:_\d+)? \S+ \S+ \S+ )AVSS( .*)$} $line -> a b]} {
            set line "${a}VBLN$b"
            incr n
        }
        if {[regexp {^\.ends latch} $line]} {
            lappend out "* study probe: latch nMOS bodies held above AVSS" "VBLN VBLN AVSS $v"
        }
        lappend out $line
    }
    if {$n == 0} { ::hodal::sizes::fail "$path: no latch nMOS M3 or M4 on AVSS" }
    ::hodal::sizes::write_atomic $path "* PROBE of the steady-state study: not a signed-off netlist\n[join $out \n]"
}

# --- variants and their runs ---

# name -> dict: section about edits probes view runs
proc ::hodal::study::variants {} {
    variable corners
    variable ratio_corners
    variable lever_corners
    variable levels
    variable levers
    variable lever_hold
    set all [dict create]
    set both {}
    foreach c $corners { lappend both [list tpd $c] [list boost $c] }
    set tpds {}
    foreach c $corners { lappend tpds [list tpd $c] }

    dict set all today [dict create section reset about "today's sizes as in design/tbstal.sizes, with VDDR tied to AVDD (the plain boost)" \
        edits {} probes {} view schematic runs [concat $both {{energy tt}}]]
    foreach kind {lvt rvt} {
        set edits [expr {$kind eq "rvt" ? {M1 model nfet_01v8 M2 model nfet_01v8} : {}}]
        foreach v $levels {
            dict set all hold_${kind}_$v [dict create section needmap about "VDDB held at $v V, $kind pair" \
                edits $edits probes [list [list hold $v]] view schematic runs $tpds kind $kind level $v]
        }
    }
    set rc {}
    foreach c $ratio_corners { lappend rc [list tpd $c] }
    dict set all ratio_held_ext [dict create section ratio about "extracted slice, VDDB held at $lever_hold V" \
        edits {} probes [list [list hold $lever_hold]] view extracted runs $rc]
    dict set all ratio_today_ext [dict create section ratio about "extracted slice as drawn" \
        edits {} probes {} view extracted runs $rc]
    set lc {}
    foreach c $lever_corners { lappend lc [list tpd $c] }
    foreach l $levers {
        lassign $l name about edits probes
        dict set all lever_${name}_held [dict create section levers about "$about, VDDB held at $lever_hold V" \
            edits $edits probes [concat $probes [list [list hold $lever_hold]]] view schematic runs $lc lever $name hold 1]
        dict set all lever_${name}_boost [dict create section levers about "$about, today's boost" \
            edits $edits probes $probes view schematic runs $lc lever $name hold 0]
    }
    variable libdir
    foreach {file section} {reset.tcl reset limiters.tcl limiter} {
        set path [file join $libdir $file]
        if {![file exists $path]} continue
        foreach v [source $path] {
            lassign $v name about edits probes
            set rail [::hodal::study::candidates::rail $edits]
            dict set all $name [dict create section $section about $about edits $edits probes $probes view schematic runs [concat $both {{energy tt}}] rail $rail]
        }
    }
    return $all
}

# Netlists of one variant into DIR/cells.
proc ::hodal::study::build_variant {base name v dir} {
    file mkdir $dir/cells
    ::hodal::study::candidates::write $dir $base [dict get $v edits]
    if {[dict get $v view] eq "extracted"} {
        set ext build/extracted/tbstal_slice.spice
        if {![file readable $ext]} { ::hodal::sizes::fail "$ext: no extracted slice (run `make layout` and `signoff extract signoff/tbstal.toml tbstal_slice`)" }
        file copy -force $ext $dir/cells/tbstal_slice.spice
    }
    if {[::hodal::study::candidates::rail [dict get $v edits]] eq ""} { ::hodal::study::candidates::tie $dir/cells }
    foreach p [dict get $v probes] {
        lassign $p kind val
        switch -- $kind {
            hold { probe_hold $dir/cells/tbstal_slice.spice $val }
            body { probe_body $dir/cells/latch.spice $val }
            default {
                if {[info procs ::hodal::study::probe_$kind] eq ""} { ::hodal::sizes::fail "variant $name: unknown probe '$kind'" }
                probe_$kind $dir/cells $val
            }
        }
    }
}

# A run's key: the netlists, the deck, the configuration, the corner and the bench parameters.
proc ::hodal::study::run_key {dir bench corner {at {}}} {
    variable decks
    set text "$bench $corner $at\n"
    foreach f [lsort [glob -nocomplain $dir/cells/*.spice]] { append text [slurp $f] }
    append text [slurp [dict get $decks $bench]] [slurp signoff/tbstal.toml]
    ::md5::md5 -hex $text
}

# The energy deck is the study's own, so its runs take a copy of the configuration that adds it.
proc ::hodal::study::energy_config {root} {
    variable decks
    set text "# Written by lib/hodal/study_boost.tcl: signoff/tbstal.toml with the study's energy deck.\n"
    append text [slurp signoff/tbstal.toml]
    append text "\n\[\[bench\]\]\nname = \"energy\"\ndeck = \"[dict get $decks energy]\"\ncell = \"tbstal_slice\"\n"
    ::hodal::sizes::write_atomic $root/energy.toml $text
}

proc ::hodal::study::run_command {root dir bench corner {params {}}} {
    set at [expr {$bench eq "tpd" ? "--at vcm=0.8" : ""}]
    foreach p $params { append at " --at $p" }
    set config [expr {$bench eq "energy" ? "$root/energy.toml" : "signoff/tbstal.toml"}]
    return "signoff sim -j 1 $config $bench --corner $corner --schematic $at -D views=$dir/cells --out $dir/$bench-$corner > $dir/$bench-$corner.out 2>&1"
}

proc ::hodal::study::log_of {dir bench corner} {
    set logs [glob -nocomplain $dir/$bench-$corner/spec/$bench/*/run.log]
    if {[llength $logs] != 1} { ::hodal::sizes::fail "$dir/$bench-$corner: [llength $logs] run logs where one was expected (see $dir/$bench-$corner.out)" }
    lindex $logs 0
}

# The figures of one run.
proc ::hodal::study::figures {dir bench corner} {
    set figs [::hodal::figures::read_log [log_of $dir $bench $corner]]
    set row [dict create]
    if {$bench eq "tpd"} {
        dict set row tpd [::hodal::figures::worst $figs tpd_ps max]
        dict set row raw [::hodal::figures::worst $figs tpd_measured_ps max]
        dict set row edge [::hodal::figures::worst $figs vddb_edge_v min]
        dict set row settle [::hodal::figures::worst $figs settle_mv max]
        dict set row memory [::hodal::figures::worst $figs memory_mv absmax]
    } elseif {$bench eq "energy"} {
        foreach name {energy_fj energy_avdd_fj energy_ck_fj ck_charge_fc} { dict set row $name [::hodal::figures::worst $figs $name max] }
    } else {
        foreach name {vddb_peak_v peak_cmp_v peak_rst_v} { dict set row $name [::hodal::figures::worst $figs $name max] }
        foreach name {winner_end_v vddb_edge_v} { dict set row $name [::hodal::figures::worst $figs $name min] }
    }
    return $row
}

# --- running ---

proc ::hodal::study::main {argv} {
    set jobs 4
    set rerun 1
    set only {}
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            --report-only { set rerun 0; set argv [lrange $argv 1 end] }
            --only { set only [lindex $argv 1]; set argv [lrange $argv 2 end] }
            -j {
                set jobs [lindex $argv 1]
                set argv [lrange $argv 2 end]
                if {![string is integer -strict $jobs] || $jobs < 1} { ::hodal::sizes::fail "-j takes a whole number of jobs" }
            }
            default { ::hodal::sizes::fail "unknown option '[lindex $argv 0]'" }
        }
    }
    if {[llength $argv] != 1} { ::hodal::sizes::fail "usage: tclsh lib/hodal/study_boost.tcl \[--report-only\] \[--only SECTION\] \[-j N\] OUT.md" }
    set out [lindex $argv 0]
    if {[auto_execok signoff] eq ""} { ::hodal::sizes::fail "signoff: no such command on the PATH" }
    set base [::hodal::sizes::read design/tbstal.sizes]
    set root build/study/steady
    file mkdir $root
    set all [variants]
    energy_config $root
    if {$only ne "" && $only ni {needmap ratio levers reset limiter}} { ::hodal::sizes::fail "--only: no section '$only'" }
    if {$rerun} {
        set cmds {}
        set fresh 0
        dict for {name v} $all {
            if {$only ne "" && [dict get $v section] ne $only} continue
            set dir $root/$name
            build_variant $base $name $v $dir
            set params [::hodal::study::candidates::bench_at [dict get $v edits]]
            foreach r [dict get $v runs] {
                lassign $r bench corner
                set key [run_key $dir $bench $corner $params]
                set stamp $dir/$bench-$corner.key
                if {[file exists $stamp] && [string trim [slurp $stamp]] eq $key && ![catch {log_of $dir $bench $corner}]} { incr fresh; continue }
                file delete -force $dir/$bench-$corner $stamp
                lappend cmds "[run_command $root $dir $bench $corner $params]; echo $key > $stamp; echo done $name $bench $corner"
            }
        }
        puts "study: [llength $cmds] runs on $jobs cores ($fresh up to date)"
        if {[llength $cmds]} {
            set list $root/jobs.txt
            ::hodal::sizes::write_atomic $list [join $cmds \n]\n
            # One shell a run, N at a time; each run is one ngspice thread.
            set pipe [open "| xargs -P $jobs -I CMD sh -c CMD < $list 2>@1" r]
            set n 0
            while {[gets $pipe line] >= 0} {
                incr n
                puts "study: $n/[llength $cmds] $line"
            }
            close $pipe
        }
        # the stamp names the commit of the last runs made, not of a pass that found all up to date
        if {[llength $cmds] || ![file exists $root/run.txt]} { ::hodal::sizes::write_atomic $root/run.txt "[run_stamp]\n" }
    }
    if {![file readable $root/run.txt]} { ::hodal::sizes::fail "$root/run.txt: no earlier run to report on" }
    ::hodal::sizes::write_atomic $out [report [collect $root $all] $all [string trim [slurp $root/run.txt]]]
    puts "study: wrote $out"
}

# The commit, its state and the date of this run.
proc ::hodal::study::run_stamp {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain -- design lib benches signoff cells]] eq "" ? "" : " (with uncommitted changes to the sources)"}]
    set date [clock format [clock seconds] -format %Y-%m-%d -gmt 1]
    return "commit $commit$dirty, $date"
}

# variant -> bench -> corner -> figures; a run that is missing or failed is an error.
proc ::hodal::study::collect {root all} {
    set res [dict create]
    dict for {name v} $all {
        foreach r [dict get $v runs] {
            lassign $r bench corner
            dict set res $name $bench $corner [figures $root/$name $bench $corner]
        }
    }
    return $res
}

# --- report ---

# Whether a variant meets both binding rows at every corner: corner -> {tpd {..} boost {..}}.
proc ::hodal::study::meets {bycorner} {
    if {[dict size $bycorner] == 0} { return 0 }
    dict for {c r} $bycorner {
        if {![dict exists $r tpd tpd] || ![dict exists $r boost vddb_peak_v]} { return 0 }
        if {[dict get $r tpd tpd] > 600 || [dict get $r boost vddb_peak_v] > 1.5} { return 0 }
    }
    return 1
}

# The worst figure over corners, with the corner: how is max or min.
proc ::hodal::study::worst_corner {bycorner bench name how} {
    set best {}
    set at {}
    dict for {c r} $bycorner {
        set v [dict get $r $bench $name]
        if {$best eq "" || ($how eq "max" && $v > $best) || ($how eq "min" && $v < $best)} {
            set best $v
            set at $c
        }
    }
    list $best $at
}

# Extracted over schematic tpd at one corner.
proc ::hodal::study::ratio {sch ext} {
    if {$sch <= 0 || $sch >= 1000 || $ext >= 1000} { return {} }
    expr {double($ext) / $sch}
}

# The least held VDDB whose tpd meets the target, or {} if none of the levels does.
proc ::hodal::study::least_level {tpds levels target} {
    foreach v $levels tpd $tpds {
        if {$tpd <= $target} { return $v }
    }
    return {}
}

proc ::hodal::study::fmt {v {f %.0f}} {
    if {$v eq ""} { return "-" }
    format $f $v
}

proc ::hodal::study::corner_table {res name} {
    variable corners
    set t "| corner | tpd ps | tpd as measured ps | VDDB at edge V | settle mV | peak comparison V | peak reset V | winner end V | least VDDB at edge V |\n"
    append t "|---|---|---|---|---|---|---|---|---|\n"
    foreach c $corners {
        set p [dict get $res $name tpd $c]
        set b [dict get $res $name boost $c]
        append t [format "| %s | %.0f | %.0f | %.3f | %.1f | %.3f | %.3f | %.3f | %.3f |\n" $c \
            [dict get $p tpd] [dict get $p raw] [dict get $p edge] [dict get $p settle] \
            [dict get $b peak_cmp_v] [dict get $b peak_rst_v] [dict get $b winner_end_v] [dict get $b vddb_edge_v]]
    }
    return $t
}

# A corner's supply from its name: tt is 1.0 V, the others name 0v9 or 1v1.
proc ::hodal::study::corner_vdd {corner} {
    if {$corner eq "tt"} { return 1.0 }
    if {![regexp {_([01])v([0-9])_} $corner -> a b]} { ::hodal::sizes::fail "corner '$corner': no supply in its name" }
    return "$a.$b"
}

# A variant's rail at one corner: AVDD, or min(AVDD, VRB) for a regulated rail.
proc ::hodal::study::rail_level {rail corner} {
    set vdd [corner_vdd $corner]
    expr {$rail ne "" && $rail < $vdd ? $rail : $vdd}
}

proc ::hodal::study::summary {res name {rail {}}} {
    variable corners
    set bc [dict create]
    foreach c $corners {
        dict set bc $c tpd [dict get $res $name tpd $c]
        dict set bc $c boost [dict get $res $name boost $c]
    }
    lassign [worst_corner $bc tpd tpd max] tw tc
    lassign [worst_corner $bc boost vddb_peak_v max] pw pc
    set ntpd 0
    set npk 0
    set nedge 0
    set lag 0
    set lagat {}
    foreach c $corners {
        if {[dict get $bc $c tpd tpd] > 600} { incr ntpd }
        if {[dict get $bc $c boost vddb_peak_v] > 1.5} { incr npk }
        set short [expr {([rail_level $rail $c] - [dict get $bc $c boost vddb_edge_v]) * 1e3}]
        if {$short > 10} { incr nedge }
        if {$lagat eq "" || $short > $lag} { set lag $short; set lagat $c }
    }
    set energy [expr {[dict exists $res $name energy tt] ? [dict get $res $name energy tt energy_fj] : ""}]
    dict create meets [meets $bc] tpd_worst $tw tpd_at $tc peak_worst $pw peak_at $pc tpd_misses $ntpd \
        peak_misses $npk edge_misses $nedge edge_short $lag edge_at $lagat energy $energy
}

proc ::hodal::study::report {res all run} {
    variable corners
    variable ratio_corners
    variable lever_corners
    variable levels
    variable levers
    variable lever_hold
    set t "<!-- Generated by lib/hodal/study_boost.tcl (make study): do not edit; the prose is in the generator. -->\n"
    append t "# Steady-state boost study\n\n"
    append t "Run: `tclsh lib/hodal/study_boost.tcl` (the runs of `make study`) at $run. Schematic netlists unless a table says extracted, one ngspice thread a run.\n"
    append t "Every figure is read at the steady state of the boost: the tpd bench is one 500 MS/s transient that\n"
    append t "bisects the threshold from its own decisions and judges the last of 48 cycles, and the boost bench\n"
    append t "finds the threshold in the same way and then runs 8 cycles each at 1, 20 and 200 mV about it. tpd is\n"
    append t "the worse of the two signs at VCM 0.8 V, as the bench prints it (1000 ps: no decision in the phase,\n"
    append t "or VDDB still moving by more than 5 mV from one edge to the next); \"as measured\" is the delay before\n"
    append t "that judgement.\n\n"

    # need map
    append t "## Need map\n\n"
    append t "tpd in ps with VDDB held by an ideal source at each level (a probe, never a signed-off block), for\n"
    append t "the lvt input pair of today's slice and for the nfet_01v8 pair that the device stack names, at the\n"
    append t "same sizes.\n\n"
    set hdr "| corner |"
    set sep "|---|"
    foreach kind {lvt rvt} {
        foreach v $levels { append hdr " $kind $v |"; append sep "---|" }
    }
    append t "$hdr\n$sep\n"
    foreach c $corners {
        set line "| $c |"
        foreach kind {lvt rvt} {
            foreach v $levels { append line " [fmt [dict get $res hold_${kind}_$v tpd $c tpd]] |" }
        }
        append t "$line\n"
    }

    # extraction ratio
    set ratios [dict create]
    append t "\n## Extraction ratio\n\n"
    append t "Extracted over schematic tpd of today's slice (R and C, the layout of design/tbstal.sizes), with VDDB\n"
    append t "held at $lever_hold V so that the ratio is the layout's cost to the latch at a given VDDB, and as drawn\n"
    append t "with its own boost (as measured, before the steady-state judgement).\n\n"
    append t "| corner | held, schematic ps | held, extracted ps | ratio | as drawn, schematic ps | as drawn, extracted ps | ratio |\n|---|---|---|---|---|---|---|\n"
    foreach c $ratio_corners {
        set hs [dict get $res hold_lvt_$lever_hold tpd $c raw]
        set he [dict get $res ratio_held_ext tpd $c raw]
        set ts [dict get $res today tpd $c raw]
        set te [dict get $res ratio_today_ext tpd $c raw]
        set r [ratio $hs $he]
        if {$r ne ""} { dict set ratios $c $r }
        append t [format "| %s | %.0f | %.0f | %s | %.0f | %.0f | %s |\n" $c $hs $he [fmt $r %.2f] $ts $te [fmt [ratio $ts $te] %.2f]]
    }
    set rmax 0
    dict for {c r} $ratios { if {$r > $rmax} { set rmax $r } }
    append t "\nThe need below divides 600 ps by the held ratio of its corner where it was measured, and by the\n"
    append t [format "largest measured ratio, %.2f, at every other corner.\n\n" $rmax]
    append t "| corner | ratio used | schematic target ps | least VDDB, lvt pair V | least VDDB, nfet_01v8 pair V |\n|---|---|---|---|---|\n"
    set need [dict create]
    foreach c $corners {
        set r [expr {[dict exists $ratios $c] ? [dict get $ratios $c] : $rmax}]
        set target [expr {$r > 0 ? 600.0 / $r : 600.0}]
        set line [format "| %s | %.2f | %.0f |" $c $r $target]
        foreach kind {lvt rvt} {
            set tpds {}
            foreach v $levels { lappend tpds [dict get $res hold_${kind}_$v tpd $c tpd] }
            set l [least_level $tpds $levels $target]
            dict set need $kind $c $l
            append line [expr {$l eq "" ? " above [lindex $levels end] |" : " $l |"}]
        }
        append t "$line\n"
    }
    foreach kind {lvt rvt} {
        set worst 0
        set miss {}
        dict for {c l} [dict get $need $kind] {
            if {$l eq ""} { lappend miss $c } elseif {$l > $worst} { set worst $l }
        }
        set what [expr {$kind eq "lvt" ? "lvt pair" : "nfet_01v8 pair"}]
        if {[llength $miss]} {
            append t "\nWith the $what, no held level up to [lindex $levels end] V meets the target at [join $miss {, }].\n"
        } else {
            append t "\nWith the $what, every corner meets its target with VDDB held at $worst V or less.\n"
        }
    }

    # latch levers
    append t "\n## Latch levers\n\n"
    append t "tpd in ps at the two slowest corners, with VDDB held at $lever_hold V and with today's boost. A body\n"
    append t "bias is a held source on the latch nMOS bodies, as in a well of their own (a probe).\n\n"
    append t "| lever | what |"
    foreach c $lever_corners { append t " held $c |" }
    foreach c $lever_corners { append t " boost $c |" }
    append t "\n|---|---|[string repeat ---| [expr {2 * [llength $lever_corners]}]]\n"
    foreach l $levers {
        lassign $l name about
        set line "| $name | $about |"
        foreach h {held boost} {
            foreach c $lever_corners { append line " [fmt [dict get $res lever_${name}_$h tpd $c tpd]] |" }
        }
        append t "$line\n"
    }

    # reset order and limiters
    set chosen {}
    set summaries [dict create]
    foreach {section title} {reset "Reset order and driver" limiter "Limiter candidates"} {
        set names {}
        dict for {name v} $all { if {[dict get $v section] eq $section} { lappend names $name } }
        if {![llength $names]} continue
        append t "\n## $title\n"
        if {$section eq "reset"} {
            append t "\nIn the reset-order variants a small inverter from CK (MBFP, MBFN) drives only the BST pull-down MBD,\n"
            append t "and another (MSFP, MSFN) only the pull-down MSGD of MSW's gate, so BST falls and MSW turns on from CK\n"
            append t "itself as the reset pMOS turn on. MSGU lifts MSW's gate from AVDD as CK rises.\n"
        } else {
            append t "\nEach candidate runs on the reset order rsto8. The clamp's reference VRB is a study model in the\n"
            append t "variant's netlist, an ideal source. The regulated rail VDDR is the slice's own pin, fed by the benches'\n"
            append t "model of the bank's regulator: a current source from AVDD holding min(AVDD, VRB) through 100 Ohm (the\n"
            append t "pass device's 1/gm, where the loop has no gain left at the clock rate) with 2 pF of decoupling and six\n"
            append t "more slices' rail current mirrored onto it. A variant without the rail ties VDDR to AVDD. The\n"
            append t "sizes come from a screening on the schematic, 2026-12-23, of 27 sizings with the first driver\n"
            append t "inverter four times wider in place of the reset order (CB 4.0 to 7.0 um, VRB 0.85 to 1.00 V, MCLR 8\n"
            append t "or 16 fingers; the limiter branch, commits ac915ca to abbc537), and of the rail's CB at 7.0, 7.5 and\n"
            append t "8.0 um with rsto8 at six corners. A rail's VDDB is judged against the rail, not AVDD.\n"
        }
        foreach name $names {
            set s [summary $res $name [expr {[dict exists $all $name rail] ? [dict get $all $name rail] : {}}]]
            append t "\n### $name: [dict get $all $name about]\n\n"
            append t [format "Worst tpd %.0f ps at %s (%d of 21 corners over 600 ps); highest VDDB %.3f V at %s (%d of 21 over 1.5 V); VDDB at a rising edge at most %.1f mV below its rail, at %s (%d of 21 corners more than 10 mV below); energy at tt %s fJ.\n\n" \
                [dict get $s tpd_worst] [dict get $s tpd_at] [dict get $s tpd_misses] [dict get $s peak_worst] [dict get $s peak_at] [dict get $s peak_misses] \
                [dict get $s edge_short] [dict get $s edge_at] [dict get $s edge_misses] [fmt [dict get $s energy] %.0f]]
            dict set summaries $name $s
            append t [corner_table $res $name]
            if {[dict get $s meets]} { lappend chosen $name }
        }
    }
    append t "\n## Verdict\n\n"
    set held {}
    dict for {name sm} $summaries {
        if {[dict get $all $name section] eq "reset" && [dict get $sm edge_misses] == 0} { lappend held $name }
    }
    if {[llength $held]} {
        append t "Reset order: VDDB ends within 10 mV of AVDD at every rising edge at all 21 corners with [join $held {, }].\n"
        foreach name [concat today $held] {
            set e [dict get $res $name energy tt]
            append t [format "%s draws %.0f fJ a comparison at tt, %.0f fJ from AVDD and %.0f fJ on CK.\n" \
                $name [dict get $e energy_fj] [dict get $e energy_avdd_fj] [dict get $e energy_ck_fj]]
        }
    } else {
        append t "Reset order: no reset variant holds VDDB within 10 mV of AVDD at every rising edge at all 21 corners.\n"
    }
    set best {}
    foreach name $chosen {
        set e [dict get $summaries $name energy]
        if {$best eq "" || ($e ne "" && $e < [dict get $summaries $best energy])} { set best $name }
    }
    if {$best ne ""} {
        append t "Limiter: [join $chosen {, }] meet tpd and boost_peak at all 21 corners on the schematic; the chosen\n"
        append t "circuit is $best, with the least energy at tt: [dict get $all $best about].\n"
        append t "Its sizes are design/tbstal.sizes with these edits: `[join [dict get $all $best edits]]`.\n"
    } else {
        append t "Limiter: no variant meets both tpd and boost_peak at all 21 corners on the schematic.\n"
        set closest {}
        set fewest {}
        dict for {name sm} $summaries {
            if {[dict get $all $name section] ne "limiter"} continue
            set n [expr {[dict get $sm tpd_misses] + [dict get $sm peak_misses]}]
            if {$fewest eq "" || $n < $fewest} { set fewest $n; set closest $name }
        }
        dict for {name sm} $summaries {
            if {[dict get $all $name section] ne "limiter"} continue
            append t [format "%s misses tpd at %d and boost_peak at %d corners (worst %.0f ps at %s, %.3f V at %s).\n" $name \
                [dict get $sm tpd_misses] [dict get $sm peak_misses] [dict get $sm tpd_worst] [dict get $sm tpd_at] [dict get $sm peak_worst] [dict get $sm peak_at]]
        }
        if {$closest ne ""} {
            append t "The closest, with the fewest misses, is $closest: [dict get $all $closest about]. Its sizes are\n"
            append t "design/tbstal.sizes with these edits: `[join [dict get $all $closest edits]]`.\n"
        }
    }
    set slow {}
    dict for {c l} [dict get $need lvt] { if {$l eq ""} { lappend slow $c } }
    if {[llength $slow]} {
        append t "\nAfter extraction the layout costs the latch as much as the ratios above: with the lvt pair, even VDDB\n"
        append t "held at [lindex $levels end] V misses its target at [join $slow {, }]. So no boost circuit within the\n"
        append t "1.5 V row meets tpd there with today's layout; the second cut must lower the extraction ratio first.\n"
    }
    return $t
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::hodal::study::main $argv} msg]} {
        puts stderr "study: $msg"
        exit 1
    }
}
