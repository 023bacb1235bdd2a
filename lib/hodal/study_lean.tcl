# The lean-boost study: every sizing tried on the schematic at 21 corners, with its energy at tt.
#
#     tclsh lib/hodal/study_lean.tcl [--report-only] [--only NAME,...] [-j N] OUT.md
#     tclsh lib/hodal/study_lean.tcl --screen CORNER,... [--only NAME,...] [-j N]

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here netlist.tcl]
source [file join $here figures.tcl]
package require md5

namespace eval ::hodal::study {
    variable corners {
        tt tt_0v9_m40 tt_0v9_125 tt_1v1_m40 tt_1v1_125
        ss_0v9_m40 ss_0v9_125 ss_1v1_m40 ss_1v1_125
        ff_0v9_m40 ff_0v9_125 ff_1v1_m40 ff_1v1_125
        sf_0v9_m40 sf_0v9_125 sf_1v1_m40 sf_1v1_125
        fs_0v9_m40 fs_0v9_125 fs_1v1_m40 fs_1v1_125
    }
    # The corners that screen an attempt: the slowest decisions and the highest peaks of the earlier
    # rounds. An attempt marked full runs at all 21.
    variable screen {tt ss_0v9_125 ss_1v1_m40 sf_0v9_m40 fs_0v9_m40 fs_0v9_125}
    variable decks {tpd benches/tpd.sp boost benches/boost.sp energy lib/hodal/study/energy.sp}
    variable models benches/models.sp
    # The layout's wiring allowed on each net, in fF, added to the study's copies of the slice only.
    variable wiring {AOP 2 AON 2 OUTP 2 OUTN 2 VDDB 10 CK 10}
}

proc ::hodal::study::slurp {path} {
    if {![file readable $path]} { ::hodal::sizes::fail "$path: cannot read" }
    set f [open $path]; set t [read $f]; close $f
    return $t
}

# --- attempts ---

# The attempts: name -> dict about sizes models bench wiring full. `sizes` is the base sizes with the
# attempt's edits, `models` and `bench` are parameter edits of the bench models and of the decks.
proc ::hodal::study::attempts {path} {
    if {![file readable $path]} { ::hodal::sizes::fail "$path: cannot read" }
    if {[catch {source $path} list]} { ::hodal::sizes::fail "$path: [lindex [split $list \n] 0]" }
    set all [dict create]
    foreach a $list {
        if {[llength $a] != 2} { ::hodal::sizes::fail "$path: an attempt is a name and a dict: '[string range $a 0 40]'" }
        lassign $a name d
        if {[catch {dict size $d}]} { ::hodal::sizes::fail "$path: attempt $name: its dict is garbled" }
        if {[dict exists $all $name]} { ::hodal::sizes::fail "$path: attempt '$name' is named twice" }
        if {![regexp {^[a-z0-9]+(-[a-z0-9]+)*$} $name]} { ::hodal::sizes::fail "$path: attempt name '$name' is not lower-case words joined by dashes" }
        foreach key [dict keys $d] {
            if {$key ni {about sizes models bench wiring full}} { ::hodal::sizes::fail "$path: attempt $name: unknown key '$key'" }
        }
        foreach key {about sizes} {
            if {![dict exists $d $key]} { ::hodal::sizes::fail "$path: attempt $name: missing key '$key'" }
        }
        foreach key {models bench} {
            if {![dict exists $d $key]} { dict set d $key {} }
            if {[llength [dict get $d $key]] % 2} { ::hodal::sizes::fail "$path: attempt $name: $key is no list of names and values" }
            dict for {p v} [dict get $d $key] {
                if {![::hodal::sizes::isnum [string trimright $v pfnumk]]} { ::hodal::sizes::fail "$path: attempt $name: $key $p '$v' is no number" }
            }
        }
        if {![dict exists $d wiring]} { dict set d wiring 1 }
        if {[dict get $d wiring] ni {0 1}} { ::hodal::sizes::fail "$path: attempt $name: wiring is 0 or 1" }
        if {![dict exists $d full]} { dict set d full 0 }
        if {[dict get $d full] ni {0 1}} { ::hodal::sizes::fail "$path: attempt $name: full is 0 or 1" }
        dict set all $name $d
    }
    return $all
}

# The base sizes with edits {DEV KEY VALUE ...}; a device or key the base lacks is an error.
proc ::hodal::study::edit_sizes {base edits} {
    if {[llength $edits] % 3} { ::hodal::sizes::fail "sizes edits: not triples of device, key and value" }
    set devs [dict get $base devices]
    foreach {dev key val} $edits {
        if {![dict exists $devs $dev]} { ::hodal::sizes::fail "sizes edits: no device '$dev'" }
        if {![dict exists $devs $dev $key]} { ::hodal::sizes::fail "sizes edits: device $dev has no key '$key'" }
        dict set devs $dev $key $val
    }
    dict set base devices $devs
    return $base
}

proc ::hodal::study::sizes_text {sizes} {
    set text "# Written by lib/hodal/study_lean.tcl: the sizes of one attempt of the lean-boost study.\n"
    append text "cell [dict get $sizes cell]\ndevices \{\n"
    dict for {name d} [dict get $sizes devices] {
        append text "    $name \{$d\}\n"
    }
    append text "\}\n"
}

# The bench models with `.param NAME = VALUE` lines replaced; a name the file lacks is an error.
proc ::hodal::study::edit_models {text edits} {
    dict for {name value} $edits {
        if {![regexp {^[a-z][a-z0-9_]*$} $name]} { ::hodal::sizes::fail "models: no parameter '$name'" }
        set n [regsub -line "^(\\.param $name = )\\S+" $text "\\1$value" text]
        if {$n != 1} { ::hodal::sizes::fail "models: no parameter '$name'" }
    }
    set mark "* Written by lib/hodal/study_lean.tcl: the bench models with an attempt's parameters.\n"
    return "$mark$text"
}

# The wiring allowance: a capacitor from each net to AVSS inside the slice, marked as a study copy.
proc ::hodal::study::add_wiring {path} {
    variable wiring
    set t [slurp $path]
    set lines {}
    dict for {net ff} $wiring { lappend lines "CWIRE_$net $net AVSS ${ff}f" }
    if {![regsub -line {^(\.ends tbstal_slice)[ \t]*$} $t "[join $lines \n]\n\\1" t]} {
        ::hodal::sizes::fail "$path: no tbstal_slice for the wiring allowance"
    }
    ::hodal::sizes::write_atomic $path "* STUDY COPY with the layout's wiring allowance: not a signed-off netlist\n$t"
}

# Netlists and models of one attempt into DIR.
proc ::hodal::study::build {a dir} {
    variable models
    file mkdir $dir/cells
    ::hodal::sizes::write_atomic $dir/tbstal.sizes [sizes_text [dict get $a sizes]]
    ::hodal::netlist::write_tbstal $dir/tbstal.sizes $dir/cells
    if {[dict get $a wiring]} { add_wiring $dir/cells/tbstal_slice.spice }
    ::hodal::sizes::write_atomic $dir/models.sp [edit_models [slurp $models] [dict get $a models]]
}

# --- runs ---

proc ::hodal::study::run_key {dir bench corner at} {
    variable decks
    set text "$bench $corner $at\n"
    foreach f [lsort [glob -nocomplain $dir/cells/*.spice]] { append text [slurp $f] }
    append text [slurp $dir/models.sp] [slurp [dict get $decks $bench]] [slurp signoff/tbstal.toml]
    ::md5::md5 -hex $text
}

# The energy deck is the study's own, so its runs take a copy of the configuration that adds it.
proc ::hodal::study::energy_config {root} {
    variable decks
    set text "# Written by lib/hodal/study_lean.tcl: signoff/tbstal.toml with the study's energy deck.\n"
    append text [slurp signoff/tbstal.toml]
    append text "\n\[\[bench\]\]\nname = \"energy\"\ndeck = \"[dict get $decks energy]\"\ncell = \"tbstal_slice\"\n"
    ::hodal::sizes::write_atomic $root/energy.toml $text
}

proc ::hodal::study::bench_at {a bench} {
    set at [expr {$bench eq "tpd" ? "--at vcm=0.8" : ""}]
    dict for {p v} [dict get $a bench] { append at " --at $p=$v" }
    string trim $at
}

proc ::hodal::study::run_command {root dir bench corner at} {
    set config [expr {$bench eq "energy" ? "$root/energy.toml" : "signoff/tbstal.toml"}]
    return "signoff sim -j 1 $config $bench --corner $corner --schematic $at -D views=$dir/cells -D models=$dir/models.sp --out $dir/$bench-$corner > $dir/$bench-$corner.out 2>&1"
}

proc ::hodal::study::log_of {dir bench corner} {
    set logs [glob -nocomplain $dir/$bench-$corner/spec/$bench/*/run.log]
    if {[llength $logs] != 1} { ::hodal::sizes::fail "$dir/$bench-$corner: [llength $logs] run logs where one was expected (see $dir/$bench-$corner.out)" }
    lindex $logs 0
}

proc ::hodal::study::runs {{corners {}}} {
    if {![llength $corners]} { set corners $::hodal::study::corners }
    set runs {}
    foreach c $corners { lappend runs [list tpd $c] [list boost $c] }
    lappend runs {energy tt}
}

# An attempt's corners: all 21 for one marked full, else the screen.
proc ::hodal::study::corners_of {a} {
    expr {[dict get $a full] ? $::hodal::study::corners : $::hodal::study::screen}
}

# The figures of one run.
proc ::hodal::study::figures {dir bench corner} {
    set figs [::hodal::figures::read_log [log_of $dir $bench $corner]]
    set W ::hodal::figures::worst
    set row [dict create]
    switch -- $bench {
        tpd {
            dict set row tpd [$W $figs tpd_ps max]
            dict set row raw [$W $figs tpd_measured_ps max]
            dict set row edge [$W $figs vddb_edge_v min]
            dict set row settle [$W $figs settle_mv max]
            dict set row memory [$W $figs memory_mv absmax]
            dict set row ck_rise [$W $figs ck_rise_ps max]
            dict set row ck_fall [$W $figs ck_fall_ps max]
            dict set row vbl_min [$W $figs vbl_min_v min]
        }
        energy {
            foreach name {energy_fj energy_avdd_fj energy_rail_fj energy_drive_fj energy_ck_fj energy_vbl_fj energy_tap_fj ck_charge_fc} {
                dict set row $name [$W $figs $name max]
            }
        }
        boost {
            foreach name {vddb_peak_v peak_cmp_v peak_rst_v} { dict set row $name [$W $figs $name max] }
            foreach name {winner_end_v vddb_edge_v} { dict set row $name [$W $figs $name min] }
        }
        default { ::hodal::sizes::fail "figures: unknown bench '$bench'" }
    }
    return $row
}

proc ::hodal::study::main {argv} {
    set jobs 4
    set rerun 1
    set only {}
    set screen {}
    while {[string match -* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            --report-only { set rerun 0; set argv [lrange $argv 1 end] }
            --screen {
                set screen [split [lindex $argv 1] ,]
                set argv [lrange $argv 2 end]
                foreach c $screen {
                    if {$c ni $::hodal::study::corners} { ::hodal::sizes::fail "--screen: no corner '$c'" }
                }
                if {![llength $screen]} { ::hodal::sizes::fail "--screen takes a list of corners" }
            }
            --only { set only [split [lindex $argv 1] ,]; set argv [lrange $argv 2 end] }
            -j {
                set jobs [lindex $argv 1]
                set argv [lrange $argv 2 end]
                if {![string is integer -strict $jobs] || $jobs < 1} { ::hodal::sizes::fail "-j takes a whole number of jobs" }
            }
            default { ::hodal::sizes::fail "unknown option '[lindex $argv 0]'" }
        }
    }
    if {[llength $argv] != ([llength $screen] ? 0 : 1)} { ::hodal::sizes::fail "usage: tclsh lib/hodal/study_lean.tcl \[--report-only\] \[--only NAME,...\] \[-j N\] OUT.md, or --screen CORNER,... \[--only NAME,...\] \[-j N\]" }
    set out [lindex $argv 0]
    if {[auto_execok signoff] eq ""} { ::hodal::sizes::fail "signoff: no such command on the PATH" }
    set all [attempts lib/hodal/study/attempts.tcl]
    foreach name $only {
        if {![dict exists $all $name]} { ::hodal::sizes::fail "--only: no attempt '$name'" }
    }
    set root build/study/lean
    file mkdir $root
    energy_config $root
    if {$rerun} {
        set cmds {}
        set fresh 0
        dict for {name a} $all {
            if {[llength $only] && $name ni $only} continue
            set dir $root/$name
            build $a $dir
            foreach r [runs [expr {[llength $screen] ? $screen : [corners_of $a]}]] {
                lassign $r bench corner
                set at [bench_at $a $bench]
                set key [run_key $dir $bench $corner $at]
                set stamp $dir/$bench-$corner.key
                if {[file exists $stamp] && [string trim [slurp $stamp]] eq $key && ![catch {log_of $dir $bench $corner}]} { incr fresh; continue }
                file delete -force $dir/$bench-$corner $stamp
                lappend cmds "[run_command $root $dir $bench $corner $at]; echo $key > $stamp; echo done $name $bench $corner"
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
            if {![llength $screen]} { ::hodal::sizes::write_atomic $root/run.txt "[run_stamp]\n" }
        }
    }
    if {[llength $screen]} {
        screen_table $root $all $only $screen
        return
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

# attempt -> bench -> corner -> figures; a run that is missing or failed is an error.
proc ::hodal::study::collect {root all} {
    set res [dict create]
    dict for {name a} $all {
        foreach r [runs [corners_of $a]] {
            lassign $r bench corner
            dict set res $name $bench $corner [figures $root/$name $bench $corner]
        }
    }
    return $res
}

# A screening: the figures that matter most at a few corners, to the terminal, with no report.
proc ::hodal::study::screen_table {root all only corners} {
    dict for {name a} $all {
        if {[llength $only] && $name ni $only} continue
        set line [format "%-22s" $name]
        foreach c $corners {
            set p [figures $root/$name tpd $c]
            set b [figures $root/$name boost $c]
            append line [format " | %s %4.0f/%4.0f %.3f s%.1f" $c [dict get $p tpd] [dict get $p raw] [dict get $b vddb_peak_v] [dict get $p settle]]
        }
        set e [figures $root/$name energy tt]
        append line [format " | %.0f fJ (drv %.0f)" [dict get $e energy_fj] [dict get $e energy_drive_fj]]
        puts $line
    }
}

# --- report ---

# The worst figure over corners, with its corner; how is max or min.
proc ::hodal::study::worst_corner {bycorner bench name how} {
    if {$how ni {max min}} { ::hodal::sizes::fail "worst_corner: order '$how' is neither max nor min" }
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

# A SPICE number with its scale letter as a plain number; anything else fails.
proc ::hodal::study::number {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumk])?$} $text -> value suffix]} {
        ::hodal::sizes::fail "'$text' is no number"
    }
    if {$suffix eq ""} { return [expr {double($value)}] }
    expr {$value * [dict get $scale [string tolower $suffix]]}
}

# A corner's supply from its name: tt is 1.0 V, the others name 0v9 or 1v1.
proc ::hodal::study::corner_vdd {corner} {
    if {$corner eq "tt"} { return 1.0 }
    if {![regexp {_([01])v([0-9])_} $corner -> a b]} { ::hodal::sizes::fail "corner '$corner': no supply in its name" }
    return "$a.$b"
}

# The rail's level at a corner: the lower of AVDD less the dropout and the regulated level.
proc ::hodal::study::rail_level {level dropout corner} {
    set level [number $level]
    set v [expr {[corner_vdd $corner] - [number $dropout]}]
    expr {$level < $v ? $level : $v}
}

# An attempt's figures at the corners it ran against the rows: tpd 600 ps, the peak 1.5 V, VDDB within
# 10 mV of its rail at the edge, the winner within 10% of AVDD at tt.
proc ::hodal::study::summary {res name level dropout} {
    set corners [dict keys [dict get $res $name tpd]]
    if {"tt" ni $corners} { ::hodal::sizes::fail "summary: attempt $name has no run at tt" }
    set bc [dict create]
    foreach c $corners {
        dict set bc $c tpd [dict get $res $name tpd $c]
        dict set bc $c boost [dict get $res $name boost $c]
    }
    lassign [worst_corner $bc tpd tpd max] tw tc
    lassign [worst_corner $bc boost vddb_peak_v max] pw pc
    lassign [worst_corner $bc tpd ck_rise max] ew ec
    set ntpd 0
    set npk 0
    set nedge 0
    set short {}
    set shortat {}
    foreach c $corners {
        if {[dict get $bc $c tpd tpd] > 600} { incr ntpd }
        if {[dict get $bc $c boost vddb_peak_v] > 1.5} { incr npk }
        set s [expr {([rail_level $level $dropout $c] - [dict get $bc $c boost vddb_edge_v]) * 1e3}]
        if {$s > 10} { incr nedge }
        if {$short eq "" || $s > $short} { set short $s; set shortat $c }
    }
    set winner [dict get $bc tt boost winner_end_v]
    dict create tpd_worst $tw tpd_at $tc tpd_misses $ntpd peak_worst $pw peak_at $pc peak_misses $npk \
        edge_short $short edge_at $shortat edge_misses $nedge winner_tt $winner \
        winner_ok [expr {$winner <= 1.1}] ck_edge $ew ck_edge_at $ec \
        energy [dict get $res $name energy tt energy_fj] corners [llength $corners] \
        meets [expr {$ntpd == 0 && $npk == 0 && [llength $corners] == 21}]
}

proc ::hodal::study::fmt {v {f %.0f}} {
    if {$v eq ""} { return "-" }
    format $f $v
}

proc ::hodal::study::corner_table {res name} {
    set corners [dict keys [dict get $res $name tpd]]
    set t "| corner | tpd ps | tpd as measured ps | settle mV | VDDB at edge V | peak comparison V | peak reset V | winner end V | CK edge ps | least VBL V |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|\n"
    foreach c $corners {
        set p [dict get $res $name tpd $c]
        set b [dict get $res $name boost $c]
        append t [format "| %s | %.0f | %.0f | %.1f | %.3f | %.3f | %.3f | %.3f | %.0f | %.3f |\n" $c \
            [dict get $p tpd] [dict get $p raw] [dict get $p settle] [dict get $b vddb_edge_v] \
            [dict get $b peak_cmp_v] [dict get $b peak_rst_v] [dict get $b winner_end_v] \
            [expr {max([dict get $p ck_rise], [dict get $p ck_fall])}] [dict get $p vbl_min]]
    }
    return $t
}

# The value of a bench-model parameter, as the attempt sets it or as benches/models.sp has it.
proc ::hodal::study::model_param {a name} {
    variable models
    if {[dict exists $a models $name]} { return [dict get $a models $name] }
    if {![regexp -line "^\\.param $name = (\\S+)" [slurp $models] -> v]} { ::hodal::sizes::fail "$models: no parameter '$name'" }
    return $v
}

proc ::hodal::study::report {res all run} {
    set t "<!-- Generated by lib/hodal/study_lean.tcl (make study): do not edit; the prose is in the generator. -->\n"
    append t "# Lean-boost study\n\n"
    append t "Run: `tclsh lib/hodal/study_lean.tcl` (the runs of `make study`) at $run. Schematic netlists with the\n"
    append t "layout's wiring allowance (2 fF on each of AOP, AON, OUTP and OUTN, 10 fF on VDDB and on CK, to AVSS)\n"
    append t "added in the study's copies only, one ngspice thread a run. Every attempt runs the tpd and boost\n"
    append t "benches at six screening corners ([join $::hodal::study::screen {, }]), or at all 21 where it\n"
    append t "is marked full, and the study's energy deck at tt, each fed by the bench models of the\n"
    append t "bank's clock driver, latch body bias and regulator (benches/models.sp) with the parameters the\n"
    append t "attempt names. tpd is the worse of the two signs at VCM 0.8 V, as the bench prints it (1000 ps: no\n"
    append t "decision in the phase, or VDDB still moving by more than 5 mV from one edge to the next); \"as\n"
    append t "measured\" is the delay before that judgement. The CK edge is the 10 to 90% time over 0.8 at the\n"
    append t "slice's pin, the larger of rise and fall.\n\n"

    append t "## Front\n\n"
    append t "| attempt | corners | worst tpd ps | at | tpd misses | highest VDDB V | peak misses | VDDB short of its rail mV | winner end at tt V | CK edge ps | energy at tt fJ |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|\n"
    set sums [dict create]
    dict for {name a} $all {
        set s [summary $res $name [model_param $a rail_level] [model_param $a rail_dropout]]
        dict set sums $name $s
        append t [format "| %s | %d | %.0f | %s | %d | %.3f | %d | %.1f | %.3f | %.0f | %.0f |\n" $name \
            [dict get $s corners] [dict get $s tpd_worst] [dict get $s tpd_at] [dict get $s tpd_misses] [dict get $s peak_worst] \
            [dict get $s peak_misses] [dict get $s edge_short] [dict get $s winner_tt] [dict get $s ck_edge] [dict get $s energy]]
    }

    append t "\n## Energy at tt\n\n"
    append t "Per comparison. The driver's share is its supply's energy (both stages, every slice on its node)\n"
    append t "and the reference's gate charge, over the slices it serves; it includes the CK pin's charge, which\n"
    append t "is also given alone. The rail's and the body bias's shares are AVDD times the charge into the\n"
    append t "slice's VDDR and VBL pins.\n\n"
    append t "| attempt | energy fJ | AVDD pin fJ | rail fJ | clock driver fJ | of it the CK pin fJ | VBL fJ | tap fJ |\n|---|---|---|---|---|---|---|---|\n"
    dict for {name a} $all {
        set e [dict get $res $name energy tt]
        append t [format "| %s | %.0f | %.0f | %.1f | %.0f | %.0f | %.2f | %.2f |\n" $name [dict get $e energy_fj] \
            [dict get $e energy_avdd_fj] [dict get $e energy_rail_fj] [dict get $e energy_drive_fj] \
            [dict get $e energy_ck_fj] [dict get $e energy_vbl_fj] [dict get $e energy_tap_fj]]
    }

    append t "\n## Attempts\n"
    dict for {name a} $all {
        set s [dict get $sums $name]
        append t "\n### $name\n\n[dict get $a about]\n\n"
        set m [dict get $a models]
        set b [dict get $a bench]
        if {[dict size $m] || [dict size $b]} {
            append t "Bench parameters:[join [lmap {k v} [concat $m $b] {string cat " " $k " " $v}] ,].\n\n"
        }
        append t [format "Worst tpd %.0f ps at %s (%d of %d corners over 600 ps). Highest VDDB %.3f V at %s (%d of %d over 1.5 V). VDDB at a rising edge at most %.1f mV below its rail, at %s. Winner at tt %.3f V. Energy at tt %.0f fJ.\n\n" \
            [dict get $s tpd_worst] [dict get $s tpd_at] [dict get $s tpd_misses] [dict get $s corners] [dict get $s peak_worst] [dict get $s peak_at] \
            [dict get $s peak_misses] [dict get $s corners] [dict get $s edge_short] [dict get $s edge_at] [dict get $s winner_tt] [dict get $s energy]]
        append t [corner_table $res $name]
    }

    append t "\n## Verdict\n\n"
    set meet {}
    dict for {name s} $sums { if {[dict get $s meets]} { lappend meet $name } }
    if {[llength $meet]} {
        set best {}
        foreach name $meet {
            if {$best eq "" || [dict get $sums $name energy] < [dict get $sums $best energy]} { set best $name }
        }
        append t "[join $meet {, }] meet tpd and boost_peak at all 21 corners on the schematic with the wiring\n"
        append t [format "allowance. The one with the least energy at tt is %s, %.0f fJ.\n" $best [dict get $sums $best energy]]
    } else {
        set best {}
        set fewest {}
        dict for {name s} $sums {
            if {[dict get $s corners] != 21} continue
            set n [expr {[dict get $s tpd_misses] + [dict get $s peak_misses]}]
            if {$fewest eq "" || $n < $fewest || ($n == $fewest && [dict get $s tpd_worst] < [dict get $sums $best tpd_worst])} { set fewest $n; set best $name }
        }
        append t "No attempt meets tpd and boost_peak at all 21 corners on the schematic with the wiring allowance.\n"
        if {$best eq ""} {
            append t "No attempt ran at all 21 corners.\n"
        } else {
            append t [format "Of those run at all 21, the closest, with the fewest misses and then the least worst tpd, is %s (%d misses, worst %.0f ps).\n" $best $fewest [dict get $sums $best tpd_worst]]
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
