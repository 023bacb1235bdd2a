# The slice's parasitics: net capacitances of the schematic and the extracted slice, and the tpd ratio.
#
#     tclsh lib/hodal/parasitics.tcl [-j N] [--cells DIR] [--extracted FILE] OUT.md

set here [file dirname [file normalize [info script]]]
source [file join $here sizes.tcl]
source [file join $here figures.tcl]
source [file join $here ngspice.tcl]

namespace eval ::hodal::parasitics {
    variable leaves {inpair tail latch reset cb}
    variable slice tbstal_slice

    # Nets: name, the schematic cell that holds it, the names it may carry in the extracted slice.
    # A net of a leaf is flattened by Magic under its instance's name.
    variable nets {
        {AOP  tbstal_slice {AOP}}
        {AON  tbstal_slice {AON}}
        {OUTP tbstal_slice {OUTP}}
        {OUTN tbstal_slice {OUTN}}
        {VDDB tbstal_slice {VDDB}}
        {CK   tbstal_slice {CK}}
        {VBL  tbstal_slice {VBL}}
        {TAIL tbstal_slice {TAIL}}
    }

    # Reset operating point of the capacitance runs: each port's source; OUTP and OUTN stay open. VDDR
    # and VBL are the bench models' regulated rail and latch body bias.
    variable levels {AVDD 1.0 AVSS 0 CK 0 INP 0.8 INN 0.8 VCALP 0.185 VCALN 0.185 VDDR 0.85 VBL 0.40}
    variable open_ports {OUTP OUTN}
    # A probed port keeps its level through this resistance, which adds to the real part of the
    # admittance only.
    variable hold_ohms 1e9
    variable frequency 1e7
    variable flatness 0.01
    variable agreement 0.20

    # Targets of the compact layout: the wiring each net may add (fF, the lean-boost study's allowance),
    # and extracted over schematic tpd at the held corner with VDDB held at the schematic's boost peak.
    variable wiring_allowed {AOP 2 AON 2 OUTP 2 OUTN 2 VDDB 10 CK 10}
    variable held_corner tt
    variable held_bound 1.2
    # the specification's area row and the sign-off report that measures the drawing
    variable limits signoff/tbstal.limits.toml
    variable report build/signoff/tbstal/report.json
    variable layouts build/layout

    variable corners {tt ss_0v9_m40 fs_0v9_125}
    variable bounds {tt 1.25 ss_0v9_m40 1.57 fs_0v9_125 1.35}
    # The tpd bench prints the phase length for a decision it does not judge.
    variable phase_ps 1000
}

proc ::hodal::parasitics::fail {msg} {
    return -code error -errorcode HODAL $msg
}

proc ::hodal::parasitics::slurp {path} {
    if {![file readable $path]} { fail "$path: no such file" }
    set f [open $path r]
    set t [read $f]
    close $f
    return $t
}

# --- netlists ---

# SPICE lines with their continuations joined: {number line} pairs.
proc ::hodal::parasitics::logical_lines {text} {
    set out {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[string match +* $line] && [llength $out] > 0} {
            lset out end 1 "[lindex $out end 1] [string range $line 1 end]"
            continue
        }
        lappend out [list $n $line]
    }
    return $out
}

# A capacitor's value in farads: a number with an optional SPICE scale and an optional F.
proc ::hodal::parasitics::farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?f?$} $text -> number scale]} {
        fail "'$text' is no capacitance"
    }
    set v [expr {double($number)}]
    if {$scale ne ""} { set v [expr {$v * [dict get $scales [string tolower $scale]]}] }
    if {$v < 0} { fail "'$text' is a negative capacitance" }
    return $v
}

# The net a node of an extracted netlist belongs to: NET and NET__piece are NET, in lower case.
proc ::hodal::parasitics::net_of {node} {
    string tolower [regsub {__.*$} $node {}]
}

# The ports of CELL in a netlist file.
proc ::hodal::parasitics::ports {path cell} {
    foreach pair [logical_lines [slurp $path]] {
        set words [regexp -all -inline {\S+} [lindex $pair 1]]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            return [lmap w [lrange $words 2 end] { if {[string match *=* $w]} break; set w }]
        }
    }
    fail "$path: no subcircuit $cell"
}

# An extracted slice: dict with ports, nodes (node -> 1) and caps (net -> farads). A capacitor between
# two pieces of one net adds nothing to it and is left out.
proc ::hodal::parasitics::read_extracted {path cell} {
    set inside 0
    set seen 0
    set nodes [dict create]
    set caps [dict create]
    set pairs [dict create]
    set ports {}
    foreach pair [logical_lines [slurp $path]] {
        lassign $pair n line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string match {\**} [lindex $words 0]]} continue
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            set inside 1
            set ports [lrange $words 2 end]
            foreach p $ports { dict set nodes $p 1 }
            continue
        }
        if {!$inside} continue
        if {$head eq ".ends"} { set inside 2; break }
        switch -- [string index $head 0] {
            c {
                if {[llength $words] < 4} { fail "$path:$n: a capacitor line without a value" }
                if {[catch {farads [lindex $words 3]} v]} { fail "$path:$n: $v" }
                lassign [lrange $words 1 2] a b
                dict set nodes $a 1
                dict set nodes $b 1
                incr seen
                set na [net_of $a]
                set nb [net_of $b]
                if {$na eq $nb} continue
                foreach net [list $na $nb] other [list $nb $na] {
                    dict set caps $net [expr {([dict exists $caps $net] ? [dict get $caps $net] : 0) + $v}]
                    dict set pairs $net $other [expr {([dict exists $pairs $net $other] ? [dict get $pairs $net $other] : 0) + $v}]
                }
            }
            r {
                if {[llength $words] < 4} { fail "$path:$n: a resistor line without a value" }
                foreach node [lrange $words 1 2] { dict set nodes $node 1 }
            }
            m { foreach node [lrange $words 1 4] { dict set nodes $node 1 } }
            d { foreach node [lrange $words 1 2] { dict set nodes $node 1 } }
            x {
                # the last word before the parameters is the model or cell
                set conn {}
                foreach w [lrange $words 1 end] { if {[string match *=* $w]} break; lappend conn $w }
                foreach node [lrange $conn 0 end-1] { dict set nodes $node 1 }
            }
            . { }
            default { fail "$path:$n: an element the reader does not know ('[lindex $words 0]')" }
        }
    }
    if {$inside == 0} { fail "$path: no subcircuit $cell" }
    if {$inside == 1} { fail "$path: subcircuit $cell has no .ends" }
    if {$seen == 0} { fail "$path: no capacitor in $cell (not an RC extraction)" }
    dict create ports $ports nodes $nodes caps $caps pairs $pairs
}

# The nets a net's extracted capacitors reach most, largest first: up to N {net farads} pairs.
proc ::hodal::parasitics::neighbours {ext net n} {
    set net [string tolower $net]
    if {![dict exists $ext pairs $net]} { return {} }
    set list {}
    dict for {other v} [dict get $ext pairs $net] { lappend list [list $other $v] }
    lrange [lsort -real -decreasing -index 1 [lsort -index 0 $list]] 0 [expr {$n - 1}]
}

# The extracted slice must have the schematic's ports, in any order and case.
proc ::hodal::parasitics::same_ports {schematic extracted path} {
    if {[lsort [string toupper $schematic]] ne [lsort [string toupper $extracted]]} {
        fail "$path: ports [join $extracted] differ from the schematic's [join $schematic] (extract the layout of these netlists)"
    }
}

# The node that stands for a net in an extracted slice: the one of its names, else its first piece.
proc ::hodal::parasitics::find_node {ext net names} {
    set nodes [dict keys [dict get $ext nodes]]
    set named {}
    set pieces {}
    foreach name $names {
        set key [string tolower $name]
        foreach node $nodes {
            if {[string tolower $node] eq $key} { lappend named $node }
            if {[string match -nocase "${name}__*" $node]} { lappend pieces $node }
        }
    }
    if {[llength $named] > 1} { fail "net $net: more than one node in the extracted slice ([join $named {, }])" }
    if {[llength $named] == 1} { return [lindex $named 0] }
    if {[llength $pieces]} { return [lindex [lsort $pieces] 0] }
    fail "net $net: not in the extracted slice (looked for [join $names {, }])"
}

# The summed wiring capacitance of a net in farads.
proc ::hodal::parasitics::wiring {ext node} {
    set net [net_of $node]
    if {![dict exists $ext caps $net]} { fail "net $net: no capacitor on it in the extracted slice" }
    dict get $ext caps $net
}

# A copy of an extracted slice with each net's pieces joined into one node (its wiring resistors
# shorted), with or without its capacitors.
proc ::hodal::parasitics::join_pieces {from to caps} {
    set out [list "* Written by lib/hodal/parasitics.tcl: the extracted slice with each net one node[expr {$caps ? {} : {, without its capacitors}}]."]
    foreach pair [logical_lines [slurp $from]] {
        lassign $pair n line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {![llength $words] || [string match {\**} $head]} { lappend out $line; continue }
        switch -glob -- $head {
            .subckt {
                set line [join [concat [lrange $words 0 1] [lmap w [lrange $words 2 end] { net_of $w }]]]
            }
            .* { }
            r* - c* {
                set a [net_of [lindex $words 1]]
                set b [net_of [lindex $words 2]]
                if {$a eq $b || ([string match c* $head] && !$caps)} continue
                set line [join [concat [lindex $words 0] $a $b [lrange $words 3 end]]]
            }
            m* { set line [join [concat [lindex $words 0] [lmap w [lrange $words 1 4] { net_of $w }] [lrange $words 5 end]]] }
            d* { set line [join [concat [lindex $words 0] [lmap w [lrange $words 1 2] { net_of $w }] [lrange $words 3 end]]] }
            x* {
                set conn {}
                foreach w [lrange $words 1 end] { if {[string match *=* $w]} break; lappend conn $w }
                set nodes [lmap w [lrange $conn 0 end-1] { net_of $w }]
                set line [join [concat [lindex $words 0] $nodes [lrange $words [llength $conn] end]]]
            }
            default { fail "$from:$n: an element the reader does not know ('[lindex $words 0]')" }
        }
        lappend out $line
    }
    ::hodal::sizes::write_atomic $to "[join $out \n]\n"
}

# A 1 A AC source into NODE, inside CELL of the netlist file.
proc ::hodal::parasitics::insert_probe {path cell node} {
    set t [slurp $path]
    if {![regsub -nocase -line "^(\\.ends\\s+$cell)\\s*$" $t "IPROBE 0 $node DC 0 AC 1\n\\1" t]} {
        fail "$path: no subcircuit $cell to drive $node in"
    }
    ::hodal::sizes::write_atomic $path $t
}

# The instance of CELL in the schematic slice.
proc ::hodal::parasitics::instance_of {path cell} {
    foreach pair [logical_lines [slurp $path]] {
        set words [regexp -all -inline {\S+} [lindex $pair 1]]
        if {[string match -nocase x* [lindex $words 0]] && [string equal -nocase [lindex $words end] $cell]} {
            return [lindex $words 0]
        }
    }
    fail "$path: no instance of $cell"
}

# --- capacitance runs ---

proc ::hodal::parasitics::kit_lib {} {
    if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set: it names the folder that holds the sky130A process kit" }
    set lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $lib]} { fail "$lib: no such model library" }
    return $lib
}

# The deck of one capacitance run: the slice at its reset point, 1 A AC into the probed node.
proc ::hodal::parasitics::ac_deck {files ports probe title} {
    variable levels
    variable open_ports
    variable frequency
    variable hold_ohms
    set t "* parasitics: $title\n.lib \"[kit_lib]\" tt\n.temp 27\n.options num_threads=1\n"
    foreach f $files { append t ".include $f\n" }
    foreach p $ports {
        set key [string toupper $p]
        if {$key in $open_ports} continue
        if {![dict exists $levels $key]} { fail "port $p of the slice has no level in the capacitance runs" }
        if {[string equal -nocase $p $probe]} {
            append t "V$key ${p}_level 0 [dict get $levels $key]\nR$key $p ${p}_level $hold_ohms\n"
        } else {
            append t "V$key $p 0 [dict get $levels $key]\n"
        }
    }
    append t "xdut [join $ports] tbstal_slice\n"
    append t ".control\nop\nac dec 1 [expr {$frequency / 10}] $frequency\n"
    append t "let cnet = imag(1/v($probe))/(2*pi*real(frequency))\n"
    append t "let c_low_ff = cnet\[0\]*1e15\nlet c_ff = cnet\[1\]*1e15\nprint c_ff c_low_ff\n"
    append t "echo $::hodal::ngspice::done_mark\nquit\n.endc\n.end\n"
    return $t
}

# The node a run probes: a port at the top level, an inner net under xdut.
proc ::hodal::parasitics::probe_path {ports path} {
    if {[string first . $path] < 0 && [string toupper $path] in [string toupper $ports]} { return $path }
    return xdut.$path
}

# The capacitance of one run from its output, in fF; a net that is no plain capacitance fails.
proc ::hodal::parasitics::capacitance {text where} {
    variable flatness
    variable frequency
    set d [::hodal::ngspice::figures $text {c_ff c_low_ff} $where]
    set c [dict get $d c_ff]
    set low [dict get $d c_low_ff]
    if {$c <= 0 || $low <= 0} { fail "$where: no capacitance at the net (Im Y/w = $c fF)" }
    if {abs($c / $low - 1) > $flatness} {
        fail [format "%s: %.3g fF at %g Hz against %.3g fF at %g Hz: the net is no plain capacitance there" $where $c $frequency $low [expr {$frequency / 10}]]
    }
    return $c
}

# One capacitance run in DIR, whose netlists are FILES: its deck and its job.
proc ::hodal::parasitics::ac_job {dir files ports probe label} {
    ::hodal::sizes::write_atomic [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    ::hodal::ngspice::write_deck $dir [ac_deck $files $ports [string tolower $probe] $label]
    dict create kind ac dir $dir label $label \
        command "cd [file normalize $dir] && OMP_NUM_THREADS=1 [::hodal::ngspice::program] -b deck.sp > run.out 2>&1"
}

# The runs of one net in three views: folders, decks, and what to read.
proc ::hodal::parasitics::ac_jobs {root cells extracted ext} {
    variable leaves
    variable slice
    variable nets
    set files [lmap c [concat $leaves $slice] { set c $c.spice }]
    set ports [ports [file join $cells $slice.spice] $slice]
    set jobs {}
    foreach entry $nets {
        lassign $entry net cell names
        foreach view {schematic extracted devices} {
            set dir [file join $root ac $view-$net]
            file delete -force $dir
            file mkdir $dir
            foreach c $leaves { file copy [file join $cells $c.spice] $dir }
            switch -- $view {
                schematic { file copy [file join $cells $slice.spice] $dir }
                extracted { join_pieces $extracted [file join $dir $slice.spice] 1 }
                devices   { join_pieces $extracted [file join $dir $slice.spice] 0 }
            }
            if {$view eq "schematic"} {
                insert_probe [file join $dir $cell.spice] $cell $net
                set path [expr {$cell eq $slice ? $net : "[instance_of [file join $cells $slice.spice] $cell].$net"}]
            } else {
                set node [net_of [find_node $ext $net $names]]
                insert_probe [file join $dir $slice.spice] $slice $node
                set path $node
            }
            set viewports [expr {$view eq "schematic" ? $ports : [lmap p [dict get $ext ports] { net_of $p }]}]
            set job [ac_job $dir $files $viewports [probe_path $viewports $path] "capacitance $net $view"]
            lappend jobs [dict merge $job [dict create net $net view $view]]
        }
    }
    return $jobs
}

# --- tpd runs ---

proc ::hodal::parasitics::tpd_jobs {root cells extracted} {
    variable leaves
    variable slice
    variable corners
    set jobs {}
    foreach view {schematic extracted} {
        set dir [file join $root tpd $view]
        file delete -force $dir
        file mkdir [file join $dir cells]
        foreach c [concat $leaves $slice] { file copy [file join $cells $c.spice] [file join $dir cells] }
        if {$view eq "extracted"} { file copy -force $extracted [file join $dir cells $slice.spice] }
        foreach c $corners {
            set out [file join $dir tpd-$c]
            lappend jobs [dict create kind tpd view $view corner $c dir $out label "tpd $view $c" \
                command "signoff sim -j 1 signoff/tbstal.toml tpd --corner $c --schematic --at vcm=0.8 -D views=$dir/cells --out $out > $out.out 2>&1"]
        }
    }
    return $jobs
}

# A copy of a slice netlist with NET held at LEVEL volts from a source inside the slice. In an extracted
# slice every piece of the net is joined into the held node, its wiring resistors and its capacitors
# between its own pieces left out.
proc ::hodal::parasitics::hold_net {from to cell net level} {
    if {![::hodal::sizes::isnum $level]} { fail "hold: '$level' is no level" }
    set key [string tolower $net]
    set out [list "* Written by lib/hodal/parasitics.tcl: $cell with $net held at $level V."]
    set inside 0
    set found 0
    foreach pair [logical_lines [slurp $from]] {
        lassign $pair n line
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {![llength $words] || [string match {\**} $head]} { lappend out $line; continue }
        if {$head eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} {
            if {$key in [lmap w [lrange $words 2 end] { net_of $w }]} { fail "$from: $net is a port of $cell, not a net inside it" }
            set inside 1
            lappend out $line
            continue
        }
        if {$inside && $head eq ".ends"} {
            if {!$found} { fail "$from: no node of $net in $cell" }
            lappend out "VHOLD_$key $key 0 DC $level" $line
            set inside 0
            continue
        }
        if {!$inside || [string match .* $head]} { lappend out $line; continue }
        set last [expr {[string match {[rcdv]} [string index $head 0]] ? 2 : [string match m* $head] ? 4 : -1}]
        if {[string match x* $head]} {
            set conn {}
            foreach w [lrange $words 1 end] { if {[string match *=* $w]} break; lappend conn $w }
            set last [expr {[llength $conn] - 1}]
        }
        if {$last < 0} { fail "$from:$n: an element the reader does not know ('[lindex $words 0]')" }
        for {set i 1} {$i <= $last} {incr i} {
            if {[net_of [lindex $words $i]] eq $key} {
                lset words $i $key
                set found 1
            }
        }
        if {[string match {[rc]} [string index $head 0]] && [lindex $words 1] eq $key && [lindex $words 2] eq $key} continue
        lappend out [join $words]
    }
    if {$inside} { fail "$from: subcircuit $cell has no .ends" }
    ::hodal::sizes::write_atomic $to "[join $out \n]\n"
}

# The run that sets the held level: the boost bench on the schematic at the held corner.
proc ::hodal::parasitics::boost_job {root cells} {
    variable leaves
    variable slice
    variable held_corner
    set dir [file join $root boost]
    file delete -force $dir
    file mkdir [file join $dir cells]
    foreach c [concat $leaves $slice] { file copy [file join $cells $c.spice] [file join $dir cells] }
    set out [file join $dir boost-$held_corner]
    dict create kind boost dir $out label "boost schematic $held_corner" \
        command "signoff sim -j 1 signoff/tbstal.toml boost --corner $held_corner --schematic --at vcm=0.8 -D views=$dir/cells --out $out > $out.out 2>&1"
}

# The tpd runs with VDDB held, on the schematic and on the extracted slice.
proc ::hodal::parasitics::held_jobs {root cells extracted level} {
    variable leaves
    variable slice
    variable held_corner
    set jobs {}
    foreach view {schematic extracted} {
        set dir [file join $root held $view]
        file delete -force $dir
        file mkdir [file join $dir cells]
        foreach c $leaves { file copy [file join $cells $c.spice] [file join $dir cells] }
        set from [expr {$view eq "extracted" ? $extracted : [file join $cells $slice.spice]}]
        hold_net $from [file join $dir cells $slice.spice] $slice VDDB $level
        set out [file join $dir tpd-$held_corner]
        lappend jobs [dict create kind tpd view held-$view corner $held_corner level $level dir $out label "tpd $view $held_corner, VDDB held" \
            command "signoff sim -j 1 signoff/tbstal.toml tpd --corner $held_corner --schematic --at vcm=0.8 -D views=$dir/cells --out $out > $out.out 2>&1"]
    }
    return $jobs
}

# The area row's bound in the specification's limits.
proc ::hodal::parasitics::area_bound {path} {
    set t [slurp $path]
    if {![regexp {\[\[spec\]\]\s*\nname = "area"\s*\nfigure = "tbstal_slice\.area_um2"\s*\nmax = ([0-9.]+)\s*\n} $t -> bound]} {
        fail "$path: no area row of tbstal_slice with a max"
    }
    return $bound
}

# The slice's area from the sign-off report, which must have measured the drawing in LAYOUTS.
proc ::hodal::parasitics::area_figure {report layouts} {
    if {![file readable $report]} { fail "$report: no sign-off report (run `signoff run signoff/tbstal.toml --only drc`)" }
    set t [slurp $report]
    if {![regexp {"tbstal_slice\.area_um2": ([^,\s]+)[,\s]} $t -> area] || ![string is double -strict $area] || $area <= 0} {
        fail "$report: no area of tbstal_slice"
    }
    set mags [glob -nocomplain -directory $layouts *.mag]
    if {![llength $mags]} { fail "$layouts: no drawn cell (run `make layout`)" }
    foreach mag $mags {
        set name [file join [file tail $layouts] [file tail $mag]]
        set pattern "\"\[^\"\]*[string map {. \\.} $name]\": \"(\[0-9a-f\]{64})\""
        if {![regexp $pattern $t -> hash]} {
            fail "$report: the sign-off run did not read $mag (run `signoff run signoff/tbstal.toml --only drc`)"
        }
        if {[lindex [exec sha256sum $mag] 0] ne $hash} {
            fail "$report: the sign-off run measured another drawing than $mag (run `signoff run signoff/tbstal.toml --only drc`)"
        }
    }
    return $area
}

# The one run log of a bench's run.
proc ::hodal::parasitics::tpd_log {dir {bench tpd}} {
    set logs [glob -nocomplain [file join $dir spec $bench * run.log]]
    if {[llength $logs] != 1} { fail "$dir: [llength $logs] run logs where one was expected (see $dir.out)" }
    lindex $logs 0
}

# The held level: the highest VDDB of the boost run.
proc ::hodal::parasitics::held_level {dir} {
    set v [::hodal::figures::worst [::hodal::figures::read_log [tpd_log $dir boost]] vddb_peak_v max]
    if {$v <= 0} { fail "$dir: VDDB peaks at $v V, no level to hold" }
    return $v
}

# tpd_ps and tpd_measured_ps of a run: the worse of the two signs of each.
proc ::hodal::parasitics::tpd_figures {dir} {
    set figs [::hodal::figures::read_log [tpd_log $dir]]
    dict create tpd [::hodal::figures::worst $figs tpd_ps max] measured [::hodal::figures::worst $figs tpd_measured_ps max]
}

# Extracted over schematic tpd against a bound: {ratio verdict}, the verdict within, over or a reason.
proc ::hodal::parasitics::judge_ratio {sch ext bound} {
    variable phase_ps
    foreach v [list $sch $ext $bound] {
        if {![::hodal::sizes::isnum $v]} { fail "ratio: '$v' is no number" }
    }
    if {$sch <= 0} { fail "ratio: schematic tpd $sch ps is no delay" }
    if {$sch >= $phase_ps} { return [list {} "not judged: no judged decision on the schematic"] }
    if {$ext >= $phase_ps} { return [list {} "over: no judged decision extracted"] }
    set r [expr {double($ext) / $sch}]
    list $r [expr {$r <= $bound ? "within" : "over"}]
}

# --- running ---

# Run the jobs, N at once, a progress line each; every job runs to its end.
proc ::hodal::parasitics::pool {jobs n} {
    variable pool
    set pool(queue) $jobs
    set pool(total) [llength $jobs]
    set pool(done) 0
    set pool(running) 0
    set pool(status) [dict create]
    while {[llength $pool(queue)] || $pool(running)} {
        while {$pool(running) < $n && [llength $pool(queue)]} {
            set pool(queue) [lassign $pool(queue) job]
            set chan [open [list | sh -c [dict get $job command] 2>@1] r]
            fconfigure $chan -blocking 0
            fileevent $chan readable [list ::hodal::parasitics::ended $chan $job [clock seconds]]
            incr pool(running)
        }
        vwait ::hodal::parasitics::pool(running)
    }
    return $pool(status)
}

proc ::hodal::parasitics::ended {chan job start} {
    variable pool
    read $chan
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} msg opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr pool(done)
    dict set pool(status) [dict get $job dir] $status
    if {[catch {result $job $status} r]} {
        set how "failed: $r"
    } elseif {[dict get $job kind] eq "ac"} {
        set how [format "%.2f fF" $r]
    } elseif {[dict get $job kind] eq "boost"} {
        set how [format "VDDB peaks at %.3f V" $r]
    } else {
        set how [format "tpd %.0f ps, as measured %.0f ps" [dict get $r tpd] [dict get $r measured]]
    }
    puts "parasitics: $pool(done)/$pool(total) [dict get $job label]: $how ([expr {[clock seconds] - $start}] s)"
    flush stdout
    incr pool(running) -1
}

# The figure of a finished run: a capacitance in fF, or the tpd figures. signoff sim exits with 1 when
# a row is missed, so a tpd run is judged by its output and log, not by that.
proc ::hodal::parasitics::result {job status} {
    set dir [dict get $job dir]
    if {[dict get $job kind] eq "ac"} {
        return [capacitance [::hodal::ngspice::judge $dir $status] "[dict get $job label] ($dir)"]
    }
    if {[dict get $job kind] eq "boost"} {
        if {$status > 1} { fail "[dict get $job label]: signoff sim stopped with exit $status (see $dir.out)" }
        return [held_level $dir]
    }
    if {$status > 1} { fail "[dict get $job label]: signoff sim stopped with exit $status (see $dir.out)" }
    set out [slurp $dir.out]
    if {[regexp -line {^row tpd, not measured: .*$} $out line]} { fail "[dict get $job label]: $line" }
    if {[dict exists $job level]} { held_at $dir [dict get $job level] }
    tpd_figures $dir
}

# A held run's own probe of VDDB at each clock edge must read the held level, within 1 mV.
proc ::hodal::parasitics::held_at {dir level} {
    set figs [::hodal::figures::read_log [tpd_log $dir]]
    if {![dict exists $figs vddb_edge_v]} { fail "$dir: no vddb_edge_v printed, so the hold of VDDB is not shown" }
    foreach v [dict get $figs vddb_edge_v] {
        if {abs($v - $level) > 1e-3} { fail [format "%s: VDDB reads %.4f V at the clock edge against the held %.4f V" $dir $v $level] }
    }
}

# The commit, its state and the date.
proc ::hodal::parasitics::run_stamp {} {
    set commit [string trim [exec git rev-parse --short HEAD]]
    set dirty [expr {[string trim [exec git status --porcelain -- design lib benches signoff cells layout]] eq "" ? "" : " (with uncommitted changes to the sources)"}]
    return "commit $commit$dirty, [clock format [clock seconds] -format %Y-%m-%d -gmt 1]"
}

proc ::hodal::parasitics::main {argv} {
    variable slice
    variable leaves
    set jobs 4
    set cells cells
    set extracted build/extracted/tbstal_slice.spice
    set words $argv
    while {[string match -* [lindex $words 0]]} {
        set words [lassign $words opt val]
        if {$val eq ""} { fail "$opt needs a value" }
        switch -- $opt {
            -j {
                if {![string is integer -strict $val] || $val < 1} { fail "-j takes a whole number of runs at once" }
                set jobs $val
            }
            --cells { set cells $val }
            --extracted { set extracted $val }
            default { fail "unknown option '$opt'" }
        }
    }
    if {[llength $words] != 1} { fail "usage: tclsh lib/hodal/parasitics.tcl \[-j N\] \[--cells DIR\] \[--extracted FILE\] OUT.md" }
    set out [lindex $words 0]
    if {[auto_execok signoff] eq ""} { fail "signoff: no such command on the PATH" }
    ::hodal::ngspice::program
    kit_lib
    foreach c [concat $leaves $slice] {
        if {![file readable [file join $cells $c.spice]]} { fail "[file join $cells $c.spice]: no such netlist (run `make netlist`)" }
    }
    if {![file readable $extracted]} { fail "$extracted: no extracted slice (run `make layout` and `signoff extract signoff/tbstal.toml tbstal_slice`)" }

    # the views must have the same ports, or the extraction is of another slice
    set ext [read_extracted $extracted $slice]
    same_ports [ports [file join $cells $slice.spice] $slice] [dict get $ext ports] $extracted

    set root build/parasitics
    file mkdir $root
    lock $root
    set rc [catch {run $root $cells $extracted $ext $jobs $out [join $argv]} msg opts]
    file delete [file join $root lock]
    return -options $opts $msg
}

# Two generators at once would share the run folders, so a second one stops while the first runs.
proc ::hodal::parasitics::lock {root} {
    set path [file join $root lock]
    if {[file exists $path]} {
        set pid [string trim [slurp $path]]
        if {[string is integer -strict $pid] && [file exists /proc/$pid]} { fail "another run (process $pid) is using $root" }
        file delete $path
    }
    set f [open $path {WRONLY CREAT EXCL}]
    puts $f [pid]
    close $f
}

proc ::hodal::parasitics::run {root cells extracted ext jobs out args_text} {
    variable limits
    variable report
    variable layouts
    set stamp [run_stamp]
    set area [area_figure $report $layouts]
    set bound [area_bound $limits]

    # the held level first, from the schematic's boost
    set boost [boost_job $root $cells]
    puts "parasitics: the level of the held VDDB from one run"
    set status [pool [list $boost] 1]
    set level [result $boost [dict get $status [dict get $boost dir]]]

    set all [concat [tpd_jobs $root $cells $extracted] [held_jobs $root $cells $extracted $level] [ac_jobs $root $cells $extracted $ext]]
    puts "parasitics: [llength $all] runs, $jobs at once, in $root"
    set status [pool $all $jobs]

    # results; the first failure is reported after all runs ended
    set cap [dict create]
    set tpd [dict create]
    foreach job $all {
        set r [result $job [dict get $status [dict get $job dir]]]
        if {[dict get $job kind] eq "ac"} {
            dict set cap [dict get $job net] [dict get $job view] $r
        } else {
            dict set tpd [dict get $job view] [dict get $job corner] $r
        }
    }
    set command "tclsh lib/hodal/parasitics.tcl $args_text"
    set mtime [clock format [file mtime $extracted] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set targets [dict create level $level area $area area_bound $bound]
    ::hodal::sizes::write_atomic $out [report $cap $tpd $ext $cells $extracted $mtime $command $stamp $targets]
    puts "parasitics: wrote $out"
}

# --- report ---

proc ::hodal::parasitics::cap_rows {cap ext} {
    variable nets
    variable agreement
    variable wiring_allowed
    set rows {}
    foreach entry $nets {
        lassign $entry net cell names
        set s [dict get $cap $net schematic]
        set e [dict get $cap $net extracted]
        set d [dict get $cap $net devices]
        set sum [expr {[wiring $ext [find_node $ext $net $names]] * 1e15}]
        set wire [expr {$e - $d}]
        set share [expr {$sum > 0 ? $wire / $sum : {}}]
        set agrees [expr {$share ne "" && abs($share - 1) <= $agreement}]
        set allowed [expr {[dict exists $wiring_allowed $net] ? [dict get $wiring_allowed $net] : ""}]
        lappend rows [dict create net $net sch $s ext $e ratio [expr {$e / $s}] added [expr {$e - $s}] \
            devices $d wire $wire sum $sum share $share agrees $agrees allowed $allowed \
            meets [expr {$allowed eq "" ? "" : $wire <= $allowed}]]
    }
    return $rows
}

# A ratio to two places, or a dash for none.
proc ::hodal::parasitics::two {v} {
    if {$v eq ""} { return - }
    format %.2f $v
}

# A target's verdict: "met" or "missed", the figure against its bound (the bound itself meets it).
proc ::hodal::parasitics::verdict {figure bound} {
    foreach v [list $figure $bound] {
        if {![::hodal::sizes::isnum $v]} { fail "target: '$v' is no number" }
    }
    expr {$figure <= $bound ? "met" : "missed"}
}

proc ::hodal::parasitics::report {cap tpd ext cells extracted mtime command stamp targets} {
    variable wiring_allowed
    variable held_corner
    variable held_bound
    variable frequency
    variable flatness
    variable agreement
    variable corners
    variable bounds
    variable levels
    variable hold_ohms
    set t "<!-- Generated by lib/hodal/parasitics.tcl (make parasitics) from the netlists in $cells and the extracted slice $extracted: do not edit; the prose is in the generator. -->\n"
    append t "# Parasitics of the TB-STAL slice\n\n"
    append t "Run: `$command` at $stamp, one ngspice thread a run.\n"
    append t "The extracted slice is the R and C extraction of `signoff extract signoff/tbstal.toml tbstal_slice`,\n"
    append t "written $mtime.\n\n"

    append t "## Net capacitance\n\n"
    append t "Each capacitance is read from an ngspice AC run of the slice at its reset operating point: CK low,\n"
    append t "INP and INN at [dict get $levels INP] V, AVDD [dict get $levels AVDD] V, VDDR [dict get $levels VDDR] V, VBL [dict get $levels VBL] V, VCALP and VCALN\n"
    append t "[dict get $levels VCALP] V, each from an ideal source, OUTP and OUTN open, tt models at 27 C. A 1 A AC source drives\n"
    append t "the net while every driven port is an AC ground, and the capacitance is the imaginary part of the\n"
    append t "net's admittance over 2 pi f, C = Im(1/V) / (2 pi f), at [format %g [expr {$frequency / 1e6}]] MHz. The schematic's estimate is this\n"
    append t "figure on the schematic netlists, where the devices carry the netlist writer's estimate of their\n"
    append t "diffusion. The extracted figure is the same run on the extracted slice with the pieces of each net\n"
    append t "joined into one node, its wiring resistors shorted. A run driven at one end of a resistive net whose\n"
    append t "other end a device holds would read the far pieces through the divider of wire and device, and not\n"
    append t "their whole capacitance. The resistance counts in the delay runs below. The layout adds the\n"
    append t "difference of the two figures. CK and VBL are ports: in its own run each keeps its level through\n"
    append t "[format %g $hold_ohms] Ohm from its source, which adds to the real part of the admittance only.\n\n"
    append t "The runs read the admittance well below the frequency at which a net looks like a pure capacitance.\n"
    append t "In reset the reset pMOS hold AOP, AON, OUTP and OUTN and MSW holds VDDB, so their phase nears\n"
    append t "-90 degrees only at tens of GHz. At [format %g [expr {$frequency / 1e6}]] MHz each neighbour\n"
    append t "is held by its own devices, so a coupling capacitance counts in full, as it does in a sum of the\n"
    append t "netlist's capacitors. Each run also reads [format %g [expr {$frequency / 10 / 1e6}]] MHz, and a net whose figure moves by more than\n"
    append t "[format %g [expr {$flatness * 100}]]% between the two stops the generator.\n\n"
    append t "The wiring part of the added capacitance is read a second way. The same run on the extracted slice\n"
    append t "without its capacitors gives the devices alone, and the extracted figure less that is set against\n"
    append t "the sum of the extracted capacitors on the net's pieces (one between two pieces of the same net adds\n"
    append t "nothing). The two should agree within [format %.0f [expr {$agreement * 100}]]%. The rest of the added capacitance is the\n"
    append t "devices' diffusion as drawn against the schematic's estimate of it.\n\n"
    append t "The wiring allowed is the lean-boost study's allowance for the compact layout, and each AC figure\n"
    append t "of the wiring is judged against it. The last column names the three nets that the net's extracted\n"
    append t "capacitors reach most, with their sums.\n\n"
    append t "| net | schematic fF | extracted fF | extracted / schematic | added fF | devices alone fF | wiring, AC fF | wiring, summed fF | AC / summed | within [format %.0f [expr {$agreement * 100}]]% | wiring allowed fF | target | largest couplings, summed fF |\n"
    append t "|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    set disagree {}
    set nets_rows [cap_rows $cap $ext]
    foreach r $nets_rows {
        set share [two [dict get $r share]]
        set allowed [dict get $r allowed]
        set target [expr {$allowed eq "" ? "-" : [verdict [dict get $r wire] $allowed]}]
        set near [join [lmap p [neighbours $ext [dict get $r net] 3] { format "%s %.2f" [string toupper [lindex $p 0]] [expr {[lindex $p 1] * 1e15}] }] ", "]
        append t [format "| %s | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %.2f | %s | %s | %s | %s | %s |\n" [dict get $r net] \
            [dict get $r sch] [dict get $r ext] [dict get $r ratio] [dict get $r added] [dict get $r devices] \
            [dict get $r wire] [dict get $r sum] $share [expr {[dict get $r agrees] ? "yes" : "no"}] \
            [expr {$allowed eq "" ? "-" : $allowed}] $target $near]
        if {![dict get $r agrees]} { lappend disagree [dict get $r net] }
    }
    if {[llength $disagree]} {
        append t "\nThe two readings of the wiring disagree by more than [format %.0f [expr {$agreement * 100}]]% at [join $disagree {, }].\n"
    } else {
        append t "\nThe two readings of the wiring agree within [format %.0f [expr {$agreement * 100}]]% at every net.\n"
    }

    append t "\n## Delay ratio\n\n"
    append t "Extracted over schematic tpd, from the tpd bench at VCM 0.8 V on copies of the netlists, with the\n"
    append t "extracted slice in place of the schematic one for the extracted runs. tpd is the worse of the two\n"
    append t "signs as the bench prints it (1000 ps: no judged decision in the phase, or VDDB still moving), and\n"
    append t "\"as measured\" is the delay before that judgement. Both views run the slice as drawn, with its own\n"
    append t "boost and the bench models. Each bound is the extraction ratio that the need map of the steady-state\n"
    append t "boost study assumed at its corner.\n\n"
    append t "| corner | schematic tpd ps | extracted tpd ps | ratio | bound | verdict | schematic as measured ps | extracted as measured ps |\n"
    append t "|---|---|---|---|---|---|---|---|\n"
    set within 0
    set rows 0
    foreach c $corners {
        set s [dict get $tpd schematic $c]
        set e [dict get $tpd extracted $c]
        set bound [dict get $bounds $c]
        lassign [judge_ratio [dict get $s tpd] [dict get $e tpd] $bound] r verdict
        incr rows
        if {$verdict eq "within"} { incr within }
        append t [format "| %s | %.0f | %.0f | %s | %.2f | %s | %.0f | %.0f |\n" $c \
            [dict get $s tpd] [dict get $e tpd] [two $r] $bound $verdict [dict get $s measured] [dict get $e measured]]
    }
    append t "\n$within of $rows rows are within their bounds.\n"

    # the targets of the compact layout
    set level [dict get $targets level]
    set hs [dict get $tpd held-schematic $held_corner]
    set he [dict get $tpd held-extracted $held_corner]
    lassign [judge_ratio [dict get $hs tpd] [dict get $he tpd] $held_bound] hr hv
    set area [dict get $targets area]
    set abound [dict get $targets area_bound]
    append t "\n## Targets of the compact layout\n\n"
    append t "The held ratio runs the tpd bench at $held_corner on copies of both views with VDDB held from an ideal\n"
    append t "source inside the slice at [format %.3f $level] V, the highest VDDB of the boost bench on the schematic at\n"
    append t "$held_corner. Every piece of VDDB is one node there, so the boost's own wiring drops out and the ratio\n"
    append t "shows the rest of the layout. Each held run's own probe of VDDB must read that level within 1 mV.\n"
    append t "The area is the sign-off's measure of the drawn slice, against the specification's stretch row.\n\n"
    append t "| target | figure | bound | verdict |\n|---|---|---|---|\n"
    set met 0
    set all 0
    foreach r $nets_rows {
        if {[dict get $r allowed] eq ""} continue
        set v [verdict [dict get $r wire] [dict get $r allowed]]
        append t [format "| wiring on %s | %.2f fF | %s fF | %s |\n" [dict get $r net] [dict get $r wire] [dict get $r allowed] $v]
        incr all
        if {$v eq "met"} { incr met }
    }
    set hv [expr {$hv eq "within" ? "met" : $hv eq "over" ? "missed" : $hv}]
    append t [format "| extracted / schematic tpd at %s, VDDB held | %s (%.0f against %.0f ps) | %.2f | %s |\n" \
        $held_corner [two $hr] [dict get $he tpd] [dict get $hs tpd] $held_bound $hv]
    incr all
    if {$hv eq "met"} { incr met }
    set av [verdict $area $abound]
    append t [format "| slice area | %.1f um2 | %s um2 | %s |\n" $area $abound $av]
    incr all
    if {$av eq "met"} { incr met }
    append t "\n$met of $all targets are met.\n"
    return $t
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::hodal::parasitics::main $argv} msg]} {
        puts stderr "parasitics: $msg"
        exit 1
    }
}
