# Unit tests of the parasitics table: netlist reading, ratio bounds, run logs, and one net's two readings.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
source [file join $root lib hodal parasitics.tcl]

set tmp [file join $root build tests unit-parasitics]
file delete -force $tmp
file mkdir $tmp
proc put {name text} {
    set p [file join $::tmp $name]
    file mkdir [file dirname $p]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return [list ok $msg]
}
proc near {a b} { expr {abs($a - $b) <= 1e-9 * abs($b)} }

set slice {* extracted
.subckt tbstal_slice INP OUTP AVDD AVSS
X1 aop__p1 INP AVSS AVSS sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.15
R1 aop aop__p1 100
R2 tail__a_1 tail__a_2 50
C1 aop AVSS 1f
C2 aop__p1 OUTP 2.5e-16
C3 aop aop__p1 1e-15
C4 tail__a_1 AVSS 3e-16
C5 tail__a_2 aop
+ 1e-16
.ends tbstal_slice
}

# --- capacitor values ---
test parasitics-farads-forms {plain, scaled and unit-suffixed values} {
    lmap v {2.5e-16 1.2f 1.2fF 3p 0.5F .5e-15} { format %.3e [::hodal::parasitics::farads $v] }
} {2.500e-16 1.200e-15 1.200e-15 3.000e-12 5.000e-16 5.000e-16}
test parasitics-farads-garbled {a value with a stray letter, a cut exponent or no digits fails} {
    lmap v {1.2x 1.2e- abc f 1..2} { lindex [err {::hodal::parasitics::farads $v}] 0 }
} {HODAL HODAL HODAL HODAL HODAL}
test parasitics-farads-negative {a negative capacitance fails} {
    lindex [err {::hodal::parasitics::farads -1f}] 0
} HODAL

# --- the extracted slice ---
test parasitics-read-ports {the ports are read from the subcircuit line} {
    dict get [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice] ports
} {INP OUTP AVDD AVSS}
test parasitics-sum-pieces {a net's capacitors on its pieces are summed, one between its own pieces left out} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    near [::hodal::parasitics::wiring $ext aop] 1.35e-15
} 1
test parasitics-sum-only-pieces {a net that appears only in pieces is summed, a continued line included} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    near [::hodal::parasitics::wiring $ext tail__a_1] 4e-16
} 1
test parasitics-sum-case {upper-case nets are the same nets in lower case} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    list [near [::hodal::parasitics::wiring $ext OUTP] 2.5e-16] [near [::hodal::parasitics::wiring $ext avss] 1.3e-15]
} {1 1}
test parasitics-node-named {the node of a net's name stands for it} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    ::hodal::parasitics::find_node $ext AOP {AOP}
} aop
test parasitics-node-piece {a net without a node of its name is driven at its first piece} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    ::hodal::parasitics::find_node $ext TAIL {TAIL}
} tail__a_1
test parasitics-node-missing {a net missing from the extracted slice fails and is named} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    set r [err {::hodal::parasitics::find_node $ext VDDB {VDDB}}]
    list [lindex $r 0] [string match "net VDDB: not in the extracted slice*" [lindex $r 1]]
} {HODAL 1}
test parasitics-node-ambiguous {a net under two of its names fails} {
    set ext [::hodal::parasitics::read_extracted [put two.spice ".subckt tbstal_slice A\nC1 tail A 1f\nC2 xtail_tail A 1f\n.ends tbstal_slice\n"] tbstal_slice]
    lindex [err {::hodal::parasitics::find_node $ext TAIL {TAIL xtail_TAIL}}] 0
} HODAL
test parasitics-node-port {a port of the extracted slice stands for its net} {
    set ext [::hodal::parasitics::read_extracted [put port.spice ".subckt tbstal_slice CK VBL\nC1 CK__a1 VBL 1f\nR1 CK CK__a1 5\n.ends tbstal_slice\n"] tbstal_slice]
    list [::hodal::parasitics::find_node $ext CK {CK}] [::hodal::parasitics::find_node $ext VBL {VBL}]
} {CK VBL}
test parasitics-nets {the lean slice's nets: CK and VBL, no nets of the old boost driver} {
    lsort [lmap n $::hodal::parasitics::nets { lindex $n 0 }]
} {AON AOP CK OUTN OUTP TAIL VBL VDDB}
test parasitics-no-capacitor-on-net {a net with no capacitor fails} {
    set ext [::hodal::parasitics::read_extracted [put ok.spice $slice] tbstal_slice]
    lindex [err {::hodal::parasitics::wiring $ext inp}] 0
} HODAL
test parasitics-garbled-line {a garbled capacitor value fails and names its line} {
    set r [err {::hodal::parasitics::read_extracted [put bad.spice [string map {2.5e-16 2.5e-1x6} $slice]] tbstal_slice}]
    list [lindex $r 0] [string match "*bad.spice:7: '2.5e-1x6' is no capacitance" [lindex $r 1]]
} {HODAL 1}
test parasitics-no-value {a capacitor line without a value fails} {
    lindex [err {::hodal::parasitics::read_extracted [put noval.spice [string map {"C4 tail__a_1 AVSS 3e-16" "C4 tail__a_1 AVSS"} $slice]] tbstal_slice}] 0
} HODAL
test parasitics-no-capacitors {a slice without capacitors is no RC extraction and fails} {
    lindex [err {::hodal::parasitics::read_extracted [put noc.spice ".subckt tbstal_slice A\nR1 a a__1 10\n.ends tbstal_slice\n"] tbstal_slice}] 0
} HODAL
test parasitics-no-subckt {a netlist without the slice fails} {
    lindex [err {::hodal::parasitics::read_extracted [put other.spice ".subckt latch A\nC1 a 0 1f\n.ends latch\n"] tbstal_slice}] 0
} HODAL
test parasitics-no-ends {a slice cut off before .ends fails} {
    lindex [err {::hodal::parasitics::read_extracted [put cut.spice ".subckt tbstal_slice A\nC1 a 0 1f\n"] tbstal_slice}] 0
} HODAL
test parasitics-unknown-element {an element the reader does not know fails} {
    lindex [err {::hodal::parasitics::read_extracted [put elem.spice ".subckt tbstal_slice A\nC1 a 0 1f\nL1 a 0 1n\n.ends tbstal_slice\n"] tbstal_slice}] 0
} HODAL
test parasitics-missing-file {a missing extracted slice fails} {
    lindex [err {::hodal::parasitics::read_extracted [file join $tmp none.spice] tbstal_slice}] 0
} HODAL
test parasitics-ports-differ {an extraction without the schematic's VDDR fails; the order and case do not matter} {
    list [lindex [err {::hodal::parasitics::same_ports {INP AVDD VDDR} {INP AVDD} x.spice}] 0] \
        [lindex [err {::hodal::parasitics::same_ports {INP AVDD VDDR} {vddr inp AVDD} x.spice}] 0]
} {HODAL ok}
test parasitics-join-pieces {joined pieces: resistors within a net go, one node a net, capacitors kept or left out} {
    ::hodal::parasitics::join_pieces [put ok.spice $slice] [file join $tmp joined.spice] 1
    ::hodal::parasitics::join_pieces [put ok.spice $slice] [file join $tmp bare.spice] 0
    set j [::hodal::parasitics::slurp [file join $tmp joined.spice]]
    set b [::hodal::parasitics::slurp [file join $tmp bare.spice]]
    list [regexp -line {^R} $j] [regexp {aop__|tail__} $j] [regexp -line {^C3} $j] [regexp -line {^C2 aop outp 2.5e-16$} $j] \
        [regexp -line {^X1 aop inp avss avss sky130_fd_pr__nfet_01v8_lvt} $j] [regexp -line {^C} $b]
} {0 0 0 1 1 0}

# --- capacitance decks ---
set deckports {INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR VBL}
test parasitics-deck-inner {an inner net's run holds every port but OUTP and OUTN at its level from a source} {
    set t [::hodal::parasitics::ac_deck {a.spice} $deckports xdut.aop test]
    list [regexp -line {^VCK CK 0 0$} $t] [regexp -line {^VVBL VBL 0 0.40$} $t] [regexp -line {^VVDDR VDDR 0 0.85$} $t] \
        [regexp -line {^V\S+ OUT[PN] } $t] [regexp -line {^R} $t]
} {1 1 1 0 0}
test parasitics-deck-port {a probed port keeps its level through the hold resistance, the other ports from sources} {
    set t [::hodal::parasitics::ac_deck {a.spice} $deckports ck test]
    list [regexp -line {^VCK CK_level 0 0$} $t] [regexp -line "^RCK CK CK_level $::hodal::parasitics::hold_ohms\$" $t] \
        [regexp -line {^VCK CK 0} $t] [regexp -line {^VVBL VBL 0 0.40$} $t] [regexp {v\(ck\)} $t]
} {1 1 0 1 1}
test parasitics-deck-no-level {a port without a level in the capacitance runs fails} {
    set r [err {::hodal::parasitics::ac_deck {a.spice} {CK BST} ck test}]
    list [lindex $r 0] [lindex $r 1]
} {HODAL {port BST of the slice has no level in the capacitance runs}}

# --- tpd runs ---
test parasitics-tpd-drawn {the tpd runs: schematic and extracted as drawn at each corner, the extracted slice in place} {
    set cells [file join $tmp tpdcells]
    file mkdir $cells
    foreach c [concat $::hodal::parasitics::leaves tbstal_slice] { put [file join tpdcells $c.spice] "* $c\n" }
    set ext [put tpdext.spice "* extracted\n"]
    set jobs [::hodal::parasitics::tpd_jobs [file join $tmp tpdroot] $cells $ext]
    set labels [lmap j $jobs { dict get $j label }]
    set copied [::hodal::parasitics::slurp [file join $tmp tpdroot tpd extracted cells tbstal_slice.spice]]
    list [llength $jobs] [lsort $labels] [string match "* extracted*" $copied] [llength [lsearch -all $labels *held*]]
} {6 {{tpd extracted fs_0v9_125} {tpd extracted ss_0v9_m40} {tpd extracted tt} {tpd schematic fs_0v9_125} {tpd schematic ss_0v9_m40} {tpd schematic tt}} 1 0}
test parasitics-tpd-missing-cell {a tpd run without a leaf's netlist fails} {
    set cells [file join $tmp tpdnone]
    file mkdir $cells
    lrange [lindex [err {::hodal::parasitics::tpd_jobs [file join $tmp tpdroot2] $cells [file join $tmp tpdext.spice]}] 0] 0 1
} {POSIX ENOENT}

# --- tpd ratio ---
foreach {corner bound} $::hodal::parasitics::bounds {
    test parasitics-ratio-inside-$corner "a ratio just inside $bound at $corner is within" {
        lindex [::hodal::parasitics::judge_ratio 400 [expr {400 * $bound * 0.9999}] $bound] 1
    } within
    test parasitics-ratio-past-$corner "a ratio just past $bound at $corner is over" {
        lindex [::hodal::parasitics::judge_ratio 400 [expr {400 * $bound * 1.0001}] $bound] 1
    } over
}
test parasitics-bounds {the bounds are those the study's need map assumed} {
    set ::hodal::parasitics::bounds
} {tt 1.25 ss_0v9_m40 1.57 fs_0v9_125 1.35}
test parasitics-ratio-no-decision {the phase length extracted is over; on the schematic it is not judged} {
    list [lindex [::hodal::parasitics::judge_ratio 400 1000 1.25] 1] [lindex [::hodal::parasitics::judge_ratio 1000 400 1.25] 1]
} {{over: no judged decision extracted} {not judged: no judged decision on the schematic}}
test parasitics-ratio-garbled {a tpd that is no number fails} {
    lindex [err {::hodal::parasitics::judge_ratio 400 nan 1.25}] 0
} HODAL

# --- tpd run logs ---
proc run_log {name text} { put [file join $name spec tpd tt_vcm_0.8 run.log] $text; file join $::tmp $name }
test parasitics-worse-sign-first {the worse sign is picked when it comes first} {
    ::hodal::parasitics::tpd_figures [run_log first "tpd_ps = 5.0e+02\ntpd_measured_ps = 5.0e+02\ntpd_ps = 4.0e+02\ntpd_measured_ps = 4.0e+02\n"]
} {tpd 5.0e+02 measured 5.0e+02}
test parasitics-worse-sign-second {the worse sign is picked when it comes second} {
    ::hodal::parasitics::tpd_figures [run_log second "tpd_ps = 4.0e+02\ntpd_measured_ps = 4.0e+02\ntpd_ps = 1000\ntpd_measured_ps = 6.2e+02\n"]
} {tpd 1000 measured 6.2e+02}
test parasitics-missing-log {a run without its log fails} {
    file mkdir [file join $tmp nolog]
    set r [err {::hodal::parasitics::tpd_figures [file join $tmp nolog]}]
    list [lindex $r 0] [string match "*0 run logs where one was expected*" [lindex $r 1]]
} {HODAL 1}
test parasitics-missing-figure {a log without tpd_measured_ps fails} {
    set r [err {::hodal::parasitics::tpd_figures [run_log nofig "tpd_ps = 4.0e+02\ntpd_ps = 4.1e+02\n"]}]
    list [lindex $r 0] [lindex $r 1]
} {HODAL {figure tpd_measured_ps was not printed}}
test parasitics-voided-run {a run whose row was not measured fails, though its exit is that of a missed row} {
    set dir [run_log voided "tpd_ps = 4.0e+02\ntpd_measured_ps = 4.0e+02\n"]
    put voided.out "row tpd, not measured: 1 of 1 runs gave no value: at tt vcm=0.8, ngspice: error\n"
    set r [err {::hodal::parasitics::result [dict create kind tpd dir $dir label "tpd test"] 1}]
    list [lindex $r 0] [string match "tpd test: row tpd, not measured*" [lindex $r 1]]
} {HODAL 1}
test parasitics-missed-row {a run whose row was missed (exit 1) is read} {
    set dir [run_log missed "tpd_ps = 1000\ntpd_measured_ps = 5.9e+02\n"]
    put missed.out "row tpd, missed on the schematic: 1000 ps (at most 600) at tt vcm=0.8\n"
    ::hodal::parasitics::result [dict create kind tpd dir $dir label "tpd test"] 1
} {tpd 1000 measured 5.9e+02}

# --- capacitance figures ---
test parasitics-flat {a net whose figure moves by less than 1% between the two frequencies is read} {
    ::hodal::parasitics::capacitance "c_ff = 1.650e+01\nc_low_ff = 1.656e+01\n" test
} 1.650e+01
test parasitics-not-flat {a net whose figure moves by more than 1% fails} {
    lindex [err {::hodal::parasitics::capacitance "c_ff = 1.630e+01\nc_low_ff = 1.656e+01\n" test}] 0
} HODAL
test parasitics-flatness-edge {figures 0.99% apart are read, 1.01% apart fail, in both orders} {
    list [lindex [err {::hodal::parasitics::capacitance "c_ff = 10.099\nc_low_ff = 10.000\n" test}] 0] \
        [lindex [err {::hodal::parasitics::capacitance "c_ff = 9.901\nc_low_ff = 10.000\n" test}] 0] \
        [lindex [err {::hodal::parasitics::capacitance "c_ff = 10.101\nc_low_ff = 10.000\n" test}] 0] \
        [lindex [err {::hodal::parasitics::capacitance "c_ff = 9.899\nc_low_ff = 10.000\n" test}] 0]
} {ok ok HODAL HODAL}
test parasitics-garbled-figure {a capacitance that is no number fails} {
    lindex [err {::hodal::parasitics::capacitance "c_ff = 1.6x+01\nc_low_ff = 1.656e+01\n" test}] 0
} HODAL

# --- the two readings of the wiring ---
# Net AOP whose summed extracted capacitors are 10 fF: AC wiring of 12.1, 11.9, 8.1 and 7.9 fF.
proc agrees {wire} {
    set ext [dict create ports {} nodes {aop 1} caps {aop 1e-14}]
    set saved $::hodal::parasitics::nets
    set ::hodal::parasitics::nets {{AOP tbstal_slice {AOP}}}
    set cap [dict create AOP [dict create schematic 5.0 extracted [expr {20.0 + $wire}] devices 20.0]]
    set r [lindex [::hodal::parasitics::cap_rows $cap $ext] 0]
    set ::hodal::parasitics::nets $saved
    dict get $r agrees
}
test parasitics-agreement-edge {wiring 19% over or under its sum agrees, 21% over or under does not} {
    lmap w {11.9 8.1 12.1 7.9} { agrees $w }
} {1 1 0 0}
test parasitics-not-capacitive {an inductive or zero reading fails} {
    lindex [err {::hodal::parasitics::capacitance "c_ff = -1.0e+01\nc_low_ff = -1.0e+01\n" test}] 0
} HODAL
test parasitics-no-figure {an output without the capacitance fails} {
    lindex [err {::hodal::parasitics::capacitance "c_low_ff = 1.656e+01\n" test}] 0
} HODAL

# --- one net read two ways (ngspice, the kit's tt models) ---
# AOP is held in reset by a pMOS at its far piece, behind 1 kOhm of wire; its wiring holds 1.5 + 0.5 + 2 fF.
# TAIL reaches 100 fF through 100 kOhm, a time constant the capacitance runs must refuse.
set tiny {* extracted
.subckt tbstal_slice CK OUTP AVDD AVSS
X1 aop__a CK AVDD AVDD sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X2 OUTP CK AVDD AVDD sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
X3 tail CK AVDD AVDD sky130_fd_pr__pfet_01v8_lvt ad=0.14 pd=1.28 as=0.14 ps=1.28 w=1 l=0.35
R1 aop aop__b 400
R2 aop__b aop__a 600
R3 tail far 100k
C1 aop AVSS 1.5f
C2 aop__b OUTP 0.5f
C3 aop__a AVDD 2f
C4 aop aop__a 1f
C5 far AVSS 100f
C6 tail AVSS 1f
.ends tbstal_slice
}
test parasitics-two-readings {the AC wiring part of a net agrees with its summed capacitors within 20%} -body {
    set source [put tiny.spice $tiny]
    set ext [::hodal::parasitics::read_extracted $source tbstal_slice]
    set ports [lmap p [dict get $ext ports] { ::hodal::parasitics::net_of $p }]
    set jobs {}
    foreach {view caps net} {extracted 1 aop devices 0 aop tail 1 tail} {
        set dir [file join $tmp ac $view]
        file mkdir $dir
        ::hodal::parasitics::join_pieces $source [file join $dir tbstal_slice.spice] $caps
        ::hodal::parasitics::insert_probe [file join $dir tbstal_slice.spice] tbstal_slice $net
        lappend jobs [::hodal::parasitics::ac_job $dir {tbstal_slice.spice} $ports [::hodal::parasitics::probe_path $ports $net] "tiny $view"]
    }
    set status [::hodal::parasitics::pool $jobs 3]
    set c {}
    foreach job [lrange $jobs 0 1] { lappend c [::hodal::parasitics::result $job [dict get $status [dict get $job dir]]] }
    set sum [expr {[::hodal::parasitics::wiring $ext aop] * 1e15}]
    set share [expr {([lindex $c 0] - [lindex $c 1]) / $sum}]
    set tailjob [lindex $jobs 2]
    set refused [err {::hodal::parasitics::result $tailjob [dict get $status [dict get $tailjob dir]]}]
    list [near $sum 4.0] [expr {abs($share - 1) <= $::hodal::parasitics::agreement}] [lindex $refused 0] \
        [string match "*no plain capacitance there" [lindex $refused 1]]
} -result {1 1 HODAL 1}

# CK, a port, held at its level through the hold resistance: its run reads its 5 fF alone.
test parasitics-port-run {a probed port reads its own capacitance while it keeps its level} -body {
    set dir [file join $tmp ac port]
    file mkdir $dir
    put [file join ac port tbstal_slice.spice] ".subckt tbstal_slice CK AVDD AVSS\nC1 CK AVSS 5f\nC2 CK AVDD 2f\nR1 CK AVSS 1meg\n.ends tbstal_slice\n"
    ::hodal::parasitics::insert_probe [file join $dir tbstal_slice.spice] tbstal_slice CK
    set job [::hodal::parasitics::ac_job $dir {tbstal_slice.spice} {CK AVDD AVSS} ck "port ck"]
    set status [::hodal::parasitics::pool [list $job] 1]
    format %.3f [::hodal::parasitics::result $job [dict get $status $dir]]
} -result 7.000

# --- targets of the compact layout ---
test parasitics-targets {the wiring allowed and the held ratio's bound} {
    list $::hodal::parasitics::wiring_allowed $::hodal::parasitics::held_corner $::hodal::parasitics::held_bound
} {{AOP 2 AON 2 OUTP 2 OUTN 2 VDDB 10 CK 10} tt 1.2}
test parasitics-verdict-edge {a figure at its bound meets it, one just past misses, in both kinds of target} {
    list [::hodal::parasitics::verdict 2.0 2] [::hodal::parasitics::verdict 2.0001 2] [::hodal::parasitics::verdict 1.9999 2] \
        [::hodal::parasitics::verdict 500.1 500] [::hodal::parasitics::verdict 499.9 500]
} {met missed met missed met}
test parasitics-verdict-garbled {a figure that is no number fails} {
    lindex [err {::hodal::parasitics::verdict 2.0x 2}] 1
} {target: '2.0x' is no number}

set held_ext {* extracted
.subckt tbstal_slice CK OUTP AVDD AVSS
X1 OUTP__p1 CK vddb__p1 vddb__p2 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
R1 vddb__p1 vddb__p2 20
R2 vddb__p2 VDDB 30
R3 OUTP OUTP__p1 40
C1 vddb__p1 vddb__p2 1f
C2 vddb__p1 AVSS 2f
C3 VDDB
+ CK 3f
.ends tbstal_slice
}
test parasitics-hold-extracted {every piece of VDDB is one held node; its own resistors and capacitors go, the rest stay} {
    set to [file join $tmp held-ext.spice]
    ::hodal::parasitics::hold_net [put held-src.spice $held_ext] $to tbstal_slice VDDB 1.25
    lrange [split [string trim [::hodal::parasitics::slurp $to]] \n] 3 end
} {{X1 OUTP__p1 CK vddb vddb sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35} {R3 OUTP OUTP__p1 40} {C2 vddb AVSS 2f} {C3 vddb CK 3f} {VHOLD_vddb vddb 0 DC 1.25} {.ends tbstal_slice}}
test parasitics-hold-schematic {the schematic slice holds its VDDB net from a source before .ends} {
    set to [file join $tmp held-sch.spice]
    ::hodal::parasitics::hold_net [put held-sch-src.spice ".subckt tbstal_slice CK AVDD AVSS\nxlatch OUTP OUTN AOP AON VDDB VBL AVDD AVSS latch\n.ends tbstal_slice\n"] $to tbstal_slice VDDB 1.3
    lrange [split [string trim [::hodal::parasitics::slurp $to]] \n] 2 end
} {{xlatch OUTP OUTN AOP AON vddb VBL AVDD AVSS latch} {VHOLD_vddb vddb 0 DC 1.3} {.ends tbstal_slice}}
test parasitics-hold-no-net {a slice without the net fails} {
    lindex [err {::hodal::parasitics::hold_net [put held-none.spice ".subckt tbstal_slice CK AVSS\nC1 CK AVSS 1f\n.ends tbstal_slice\n"] [file join $tmp held-none-out.spice] tbstal_slice VDDB 1.3}] 1
} "[file join $tmp held-none.spice]: no node of VDDB in tbstal_slice"
test parasitics-hold-port {a net that is a port of the slice is not held inside it} {
    string match "*VDDB is a port of tbstal_slice*" [lindex [err {::hodal::parasitics::hold_net [put held-port.spice ".subckt tbstal_slice VDDB AVSS\nC1 VDDB AVSS 1f\n.ends tbstal_slice\n"] [file join $tmp held-port-out.spice] tbstal_slice VDDB 1.3}] 1]
} 1
test parasitics-hold-no-ends {a slice cut off before .ends fails and writes nothing} {
    set to [file join $tmp held-cut-out.spice]
    set r [err {::hodal::parasitics::hold_net [put held-cut.spice ".subckt tbstal_slice CK AVSS\nC1 vddb AVSS 1f\n"] $to tbstal_slice VDDB 1.3}]
    list [string match "*has no .ends" [lindex $r 1]] [file exists $to]
} {1 0}
test parasitics-hold-garbled-level {a level that is no number fails} {
    lindex [err {::hodal::parasitics::hold_net [file join $tmp held-src.spice] [file join $tmp held-x.spice] tbstal_slice VDDB 1.3V}] 1
} {hold: '1.3V' is no level}

proc boost_log {name text} { put [file join $name spec boost tt_vcm_0.8 run.log] $text; file join $::tmp $name }
test parasitics-held-level-order {the held level is the highest VDDB, whichever comes first} {
    list [::hodal::parasitics::held_level [boost_log bfirst "vddb_peak_v = 1.31\nvddb_peak_v = 1.27\n"]] \
         [::hodal::parasitics::held_level [boost_log bsecond "vddb_peak_v = 1.27\nvddb_peak_v = 1.31\n"]]
} {1.31 1.31}
test parasitics-held-level-missing {a boost log without vddb_peak_v fails} {
    lindex [err {::hodal::parasitics::held_level [boost_log bnone "winner_end_v = 0.9\n"]}] 1
} {figure vddb_peak_v was not printed}
test parasitics-held-level-garbled {a boost log with a garbled VDDB fails} {
    string match "*figure vddb_peak_v has no finite value*" [lindex [err {::hodal::parasitics::held_level [boost_log bnan "vddb_peak_v = nan\n"]}] 1]
} 1
test parasitics-held-jobs {the held runs: both views at tt, each slice with its VDDB held at the level} {
    set jobs [::hodal::parasitics::held_jobs [file join $tmp heldroot] [file join $tmp tpdcells] [file join $tmp held-src.spice] 1.3]
    put [file join tpdcells tbstal_slice.spice] ".subckt tbstal_slice CK AVSS\nxcb VDDB CK AVSS cb\n.ends tbstal_slice\n"
    set jobs [::hodal::parasitics::held_jobs [file join $tmp heldroot] [file join $tmp tpdcells] [file join $tmp held-src.spice] 1.3]
    set held [lmap v {schematic extracted} { string match "*VHOLD_vddb vddb 0 DC 1.3*" [::hodal::parasitics::slurp [file join $tmp heldroot held $v cells tbstal_slice.spice]] }]
    list [lmap j $jobs { dict get $j label }] $held
} {{{tpd schematic tt, VDDB held} {tpd extracted tt, VDDB held}} {1 1}}

# the area: the sign-off report's figure, for the drawing it read
proc area_case {name area mags report_mags} {
    set dir [file join $::tmp $name layout]
    file delete -force [file join $::tmp $name]
    file mkdir $dir
    foreach {m text} $mags { put [file join $name layout $m.mag] $text }
    set inputs {}
    foreach {m text} $report_mags {
        set f [put [file join $name scratch $m.mag] $text]
        lappend inputs "\"layout/$m.mag\": \"[lindex [exec sha256sum $f] 0]\""
    }
    set json "\{\"figures\": \{\"tbstal_slice.area_um2\": $area, \"cb.area_um2\": 12.5\}, \"inputs\": \{[join $inputs {, }]\}\}\n"
    list [put [file join $name report.json] $json] $dir
}
test parasitics-area-read {the area of a report that read this drawing} {
    lassign [area_case aok 1256.465375 {a x b y} {a x b y}] report dir
    ::hodal::parasitics::area_figure $report $dir
} 1256.465375
test parasitics-area-stale {a report of another drawing fails} {
    lassign [area_case astale 1256.4 {a x b y} {a x b z}] report dir
    string match "*measured another drawing than*b.mag*" [lindex [err {::hodal::parasitics::area_figure $report $dir}] 1]
} 1
test parasitics-area-cell-not-read {a drawn cell the report did not read fails} {
    lassign [area_case aextra 1256.4 {a x b y c w} {a x b y}] report dir
    string match "*did not read*c.mag*" [lindex [err {::hodal::parasitics::area_figure $report $dir}] 1]
} 1
test parasitics-area-missing {a report without the slice's area, with a garbled area, or none at all fails} {
    lassign [area_case anone 1256.4 {a x} {a x}] report dir
    set t [::hodal::parasitics::slurp $report]
    put anone/noarea.json [string map {tbstal_slice.area_um2 other.area_um2} $t]
    put anone/garbled.json [string map {1256.4 12x6.4} $t]
    list [lindex [err {::hodal::parasitics::area_figure [file join $tmp anone noarea.json] $dir}] 1] \
         [lindex [err {::hodal::parasitics::area_figure [file join $tmp anone garbled.json] $dir}] 1] \
         [string match "*no sign-off report*" [lindex [err {::hodal::parasitics::area_figure [file join $tmp anone gone.json] $dir}] 1]]
} [list "[file join $tmp anone noarea.json]: no area of tbstal_slice" "[file join $tmp anone garbled.json]: no area of tbstal_slice" 1]
test parasitics-area-no-drawing {an empty layout folder fails} {
    lassign [area_case aempty 1256.4 {} {}] report dir
    string match "*no drawn cell*" [lindex [err {::hodal::parasitics::area_figure $report $dir}] 1]
} 1
test parasitics-area-bound {the specification's area row gives the bound; a limits file without it fails} {
    list [::hodal::parasitics::area_bound signoff/tbstal.limits.toml] \
         [lindex [err {::hodal::parasitics::area_bound [put nolimits.toml "\[\[spec\]\]\nname = \"tpd\"\nmax = 600\n"]}] 1]
} [list 500 "[file join $tmp nolimits.toml]: no area row of tbstal_slice with a max"]

proc targets_of {wire held_ext} {
    set saved $::hodal::parasitics::nets
    set ::hodal::parasitics::nets {{AOP tbstal_slice {AOP}}}
    set ext [::hodal::parasitics::read_extracted [put targets-slice.spice $::slice] tbstal_slice]
    set cap [dict create AOP [dict create schematic 40.0 extracted [expr {40.0 + $wire}] devices 40.0]]
    set tpd {}
    foreach v {schematic extracted} { foreach c $::hodal::parasitics::corners { dict set tpd $v $c [dict create tpd 400 measured 400] } }
    dict set tpd held-schematic tt [dict create tpd 400 measured 400]
    dict set tpd held-extracted tt [dict create tpd $held_ext measured $held_ext]
    set t [::hodal::parasitics::report $cap $tpd $ext cells x y z w [dict create level 1.3 area 500.1 area_bound 500]]
    set ::hodal::parasitics::nets $saved
    regexp -all -inline -line {^\| (?:wiring on|extracted / schematic|slice area).*$} [lindex [split $t #] end]
}
test parasitics-report-targets-met {wiring at its allowance and a held ratio at its bound are met; an area just past is missed} {
    targets_of 2.0 480
} {{| wiring on AOP | 2.00 fF | 2 fF | met |} {| extracted / schematic tpd at tt, VDDB held | 1.20 (480 against 400 ps) | 1.20 | met |} {| slice area | 500.1 um2 | 500 um2 | missed |}}
test parasitics-report-targets-missed {wiring and a held ratio just past their bounds are missed} {
    lmap line [lrange [targets_of 2.01 481] 0 1] { lindex [split $line |] end-1 }
} {{ missed } { missed }}

test parasitics-neighbours {a net's couplings summed by the other net, largest first, whichever line comes first} {
    set a [::hodal::parasitics::read_extracted [put nb1.spice ".subckt tbstal_slice A\nC1 aop__1 tail 1f\nC2 aop avdd 3f\nC3 aop__2 tail 1.5f\nC4 ck aop 0.5f\n.ends tbstal_slice\n"] tbstal_slice]
    set b [::hodal::parasitics::read_extracted [put nb2.spice ".subckt tbstal_slice A\nC4 ck aop 0.5f\nC3 aop__2 tail 1.5f\nC2 aop avdd 3f\nC1 aop__1 tail 1f\n.ends tbstal_slice\n"] tbstal_slice]
    set f {{n} { lmap p $n { list [lindex $p 0] [format %.2f [expr {[lindex $p 1] * 1e15}]] } }}
    list [apply $f [::hodal::parasitics::neighbours $a AOP 2]] [apply $f [::hodal::parasitics::neighbours $b AOP 2]] \
         [apply $f [::hodal::parasitics::neighbours $a TAIL 3]] [::hodal::parasitics::neighbours $a VDDB 3]
} {{{avdd 3.00} {tail 2.50}} {{avdd 3.00} {tail 2.50}} {{aop 2.50}} {}}
test parasitics-neighbours-tie {two couplings of one size come in the order of their names} {
    set a [::hodal::parasitics::read_extracted [put nb3.spice ".subckt tbstal_slice A\nC1 aop vcaln 1f\nC2 aop inn 1f\n.ends tbstal_slice\n"] tbstal_slice]
    lmap p [::hodal::parasitics::neighbours $a AOP 2] { lindex $p 0 }
} {inn vcaln}

test parasitics-held-at {a held run whose VDDB reads the level passes; 1.1 mV off either way or no probe fails} {
    set ok [run_log hok "tpd_ps = 4.9e+02\ntpd_measured_ps = 4.9e+02\nvddb_edge_v = 1.3975\nvddb_edge_v = 1.3965\n"]
    set hi [run_log hhi "tpd_ps = 4.9e+02\ntpd_measured_ps = 4.9e+02\nvddb_edge_v = 1.3970\nvddb_edge_v = 1.3981\n"]
    set lo [run_log hlo "tpd_ps = 4.9e+02\ntpd_measured_ps = 4.9e+02\nvddb_edge_v = 1.3959\nvddb_edge_v = 1.3970\n"]
    set none [run_log hnone "tpd_ps = 4.9e+02\ntpd_measured_ps = 4.9e+02\n"]
    list [::hodal::parasitics::held_at $ok 1.397] \
        [string match "*VDDB reads 1.3981 V at the clock edge against the held 1.3970 V" [lindex [err {::hodal::parasitics::held_at $hi 1.397}] 1]] \
        [string match "*VDDB reads 1.3959 V*" [lindex [err {::hodal::parasitics::held_at $lo 1.397}] 1]] \
        [string match "*no vddb_edge_v printed*" [lindex [err {::hodal::parasitics::held_at $none 1.397}] 1]]
} {{} 1 1 1}
test parasitics-held-result {a held run's result is refused when its VDDB was not held} {
    set dir [run_log hres "tpd_ps = 4.9e+02\ntpd_measured_ps = 4.9e+02\nvddb_edge_v = 0.83\n"]
    put hres.out "\n"
    string match "*VDDB reads 0.8300 V*" [lindex [err {::hodal::parasitics::result [dict create kind tpd dir $dir level 1.397 label "held test"] 1}] 1]
} 1

cleanupTests
