# Unit tests of the sizes reader, the netlist writer and the figures reader (tcltest).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hodal netlist.tcl]
source [file join $root lib hodal figures.tcl]
source [file join $root lib hodal study_boost.tcl]

set tmp [file join $root build tests unit]
file mkdir $tmp
proc put {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc good_sizes {} {
    set f [open [file join $::root design tbstal.sizes]]; set t [read $f]; close $f
    return $t
}
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return [list ok $msg]
}

# --- sizes reader ---
test sizes-good {the committed sizes file reads} {
    dict exists [::hodal::sizes::read [file join $root design tbstal.sizes]] devices M1
} 1
test sizes-missing-file {a missing file fails with one line} {
    lindex [err {::hodal::sizes::read [file join $tmp nofile.sizes]}] 0
} HODAL
test sizes-garbled {a file that is not a dict fails} {
    lindex [err {::hodal::sizes::read [put garbled.sizes "cell tbstal_slice devices \{ M1 \{model"]}] 0
} HODAL
test sizes-unknown-key {an unknown top-level key fails and is named} {
    lindex [err {::hodal::sizes::read [put unk.sizes "cell x devices {} colour red"]}] 1
} "[file join $tmp unk.sizes]: unknown key 'colour'"
test sizes-missing-key {a device without m fails} {
    string match "*missing key 'm'*" [lindex [err {::hodal::sizes::read [put nom.sizes "cell x devices {M1 {model nfet_01v8 w 1 l 0.15}}"]}] 1]
} 1
test sizes-bad-number {a width that is no number fails} {
    string match "*w '1u' is not a number*" [lindex [err {::hodal::sizes::read [put bad.sizes "cell x devices {M1 {model nfet_01v8 w 1u l 0.15 m 1}}"]}] 1]
} 1
test sizes-nan {nan is no number} {
    string match "*is not a number*" [lindex [err {::hodal::sizes::read [put nan.sizes "cell x devices {M1 {model nfet_01v8 w nan l 0.15 m 1}}"]}] 1]
} 1
test sizes-wrong-kit {a model of no kit on this machine fails} {
    string match "*unknown model 'nokit_nfet'*" [lindex [err {::hodal::sizes::read [put nokit.sizes "cell x devices {M1 {model nokit_nfet w 1 l 0.15 m 1}}"]}] 1]
} 1
test sizes-lmin-edge {l at the pMOS minimum 0.35 reads; just under it fails} {
    list [lindex [err {::hodal::sizes::read [put l35.sizes "cell x devices {M5 {model pfet_01v8_lvt w 1 l 0.35 m 1}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put l34.sizes "cell x devices {M5 {model pfet_01v8_lvt w 1 l 0.349 m 1}}"]}] 0]
} {ok HODAL}
test sizes-wmin-edge {w at 0.42 reads; 0.419 fails (no model under 0.42 um for the lvt nMOS)} {
    list [lindex [err {::hodal::sizes::read [put w42.sizes "cell x devices {MT {model nfet_01v8_lvt w 0.42 l 0.15 m 1}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put w41.sizes "cell x devices {MT {model nfet_01v8_lvt w 0.419 l 0.15 m 1}}"]}] 0]
} {ok HODAL}
test sizes-m-range {m 0 and m 2.5 fail} {
    list [lindex [err {::hodal::sizes::read [put m0.sizes "cell x devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 0}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put m25.sizes "cell x devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 2.5}}"]}] 0]
} {HODAL HODAL}

# --- netlist writer ---
test netlist-fingers {m fingers become m instances of width w; leaves and the slice are written} {
    set out [file join $tmp cells]; file mkdir $out
    ::hodal::netlist::write_tbstal [file join $root design tbstal.sizes] $out
    set f [open [file join $out inpair.spice]]; set t [read $f]; close $f
    set d [dict get [::hodal::sizes::read [file join $root design tbstal.sizes]] devices M1]
    expr {[regexp -all -line "^XM1_\\d+ AON INP TAIL VCALP sky130_fd_pr__[dict get $d model] " $t] == [dict get $d m]}
} 1
test netlist-same-bytes {the same sizes give the same bytes} {
    set a [file join $tmp ca]; set b [file join $tmp cb]; file mkdir $a $b
    ::hodal::netlist::write_tbstal [file join $root design tbstal.sizes] $a
    ::hodal::netlist::write_tbstal [file join $root design tbstal.sizes] $b
    set same 1
    foreach p [glob -directory $a *.spice] {
        set f [open $p]; set x [read $f]; close $f
        set f [open [file join $b [file tail $p]]]; set y [read $f]; close $f
        if {$x ne $y} { set same 0 }
    }
    set same
} 1
test netlist-committed {the committed netlists equal the ones written from the committed sizes} {
    set a [file join $tmp cc]; file mkdir $a
    ::hodal::netlist::write_tbstal [file join $root design tbstal.sizes] $a
    set same 1
    foreach p [glob -directory $a *.spice] {
        set f [open $p]; set x [read $f]; close $f
        set f [open [file join $root cells [file tail $p]]]; set y [read $f]; close $f
        if {$x ne $y} { set same 0 }
    }
    set same
} 1
test netlist-missing-device {a sizes file without MR1 fails and names it} {
    set t [good_sizes]
    regsub -line {^\s*MR1\s.*$} $t {} t
    string match "*missing device 'MR1'*" [lindex [err {::hodal::netlist::write_tbstal [put nomr1.sizes $t] $tmp}] 1]
} 1
test netlist-stray-device {a device the topology lacks fails} {
    set t [good_sizes]
    regsub {devices \{} $t "devices \{\n    MX {model nfet_01v8 w 1 l 0.15 m 1}" t
    string match "*'MX' is no device*" [lindex [err {::hodal::netlist::write_tbstal [put mx.sizes $t] $tmp}] 1]
} 1
test netlist-optional-clamp {the optional clamp MCL appears only when sized} {
    set t [good_sizes]
    regsub {devices \{} $t "devices \{\n    MCL {model pfet_01v8_lvt w 1 l 0.35 m 2}" t
    set out [file join $tmp ccl]; file mkdir $out
    ::hodal::netlist::write_tbstal [put mcl.sizes $t] $out
    set f [open [file join $out reset.spice]]; set r [read $f]; close $f
    regexp -all -line {^XMCL_\d AVDD AVDD VDDB VDDB } $r
} 2

# The reset order (study-reset): the optional fast inverters from CK, the BST and SWG pull-downs they gate,
# and the SWG lift MSGU. A sizes file without them writes none of them; one that names them writes them
# on their own nets, inside the leaves, with the ports unchanged.
proc plain_order_sizes {} {
    set t [good_sizes]
    regsub -all -line {^\s*(MBFP|MBFN|MBD|MSFP|MSFN|MSGD|MSGU)\s.*\n} $t {} t
    return $t
}
proc reset_order_sizes {} {
    set t [plain_order_sizes]
    set add "devices \{
    MBFP {model pfet_01v8_lvt w 1.00 l 0.35 m 2}
    MBFN {model nfet_01v8_lvt w 1.00 l 0.15 m 2}
    MBD  {model nfet_01v8_lvt w 1.00 l 0.15 m 3}
    MSFP {model pfet_01v8_lvt w 1.00 l 0.35 m 2}
    MSFN {model nfet_01v8_lvt w 1.00 l 0.15 m 1}
    MSGD {model nfet_01v8_lvt w 1.00 l 0.15 m 2}
    MSGU {model nfet_01v8_lvt w 1.00 l 0.15 m 1}"
    regsub {devices \{} $t $add t
    return $t
}
test netlist-reset-order-absent {sizes without the reset order write no reset-order device and no net CKF or CKS} {
    set out [file join $tmp cro0]; file mkdir $out
    ::hodal::netlist::write_tbstal [put plain.sizes [plain_order_sizes]] $out
    set n 0
    foreach cell {bstdrv reset} {
        set f [open [file join $out $cell.spice]]; set t [read $f]; close $f
        incr n [regexp -all -line {^XM(BF|BD|SF|SGD|SGU)} $t]
        incr n [regexp -all {\m(CKF|CKS)\M} $t]
    }
    set n
} 0
test netlist-reset-order-nets {a sizes file with the reset-order devices writes them on the intended nets; the leaves' ports and the slice (below its header line) unchanged} {
    set out [file join $tmp cro1]; file mkdir $out
    ::hodal::netlist::write_tbstal [put ro.sizes [reset_order_sizes]] $out
    set f [open [file join $out bstdrv.spice]]; set b [read $f]; close $f
    set f [open [file join $out reset.spice]]; set r [read $f]; close $f
    set f [open [file join $out tbstal_slice.spice]]; set s [read $f]; close $f
    set f [open [file join $root cells tbstal_slice.spice]]; set s0 [read $f]; close $f
    list [regexp -all -line {^XMBFP_\d CKF CK AVDD AVDD sky130_fd_pr__pfet_01v8_lvt } $b] \
         [regexp -all -line {^XMBFN_\d CKF CK AVSS AVSS sky130_fd_pr__nfet_01v8_lvt } $b] \
         [regexp -all -line {^XMBD_\d BST CKF AVSS AVSS sky130_fd_pr__nfet_01v8_lvt } $b] \
         [regexp -all -line {^XMSFP_\d CKS CK AVDD AVDD sky130_fd_pr__pfet_01v8_lvt } $r] \
         [regexp -all -line {^XMSFN CKS CK AVSS AVSS sky130_fd_pr__nfet_01v8_lvt } $r] \
         [regexp -all -line {^XMSGD_\d SWG CKS AVSS AVSS sky130_fd_pr__nfet_01v8_lvt } $r] \
         [regexp -all -line {^XMSGU AVDD CK SWG AVSS sky130_fd_pr__nfet_01v8_lvt } $r] \
         [regexp -line {^\.subckt bstdrv CK CKB BST AVDD AVSS VDDR$} $b] \
         [regexp -line {^\.subckt reset AOP AON OUTP OUTN CK CKB AVDD VDDB AVSS VDDR$} $r] \
         [expr {[lrange [split $s \n] 1 end] eq [lrange [split $s0 \n] 1 end]}]
} {2 2 3 2 1 2 1 1 1 1}
test netlist-reset-order-group {a fast inverter without its pull-down (or the reverse) fails and names the group} {
    set t [reset_order_sizes]
    regsub -line {^\s*MBD\s.*$} $t {} t
    string match "*MBFP, MBFN, MBD go together; the file names only MBFP, MBFN*" [lindex [err {::hodal::netlist::write_tbstal [put ro2.sizes $t] $tmp}] 1]
} 1

test netlist-junctions-one {one finger of 1 um: both strips are end strips, as Magic extracts them (ad 0.285, pd 2.57)} {
    ::hodal::netlist::junctions 1.0 1
} {0.285 2.57}
test netlist-junctions-two {two fingers of 1 um share one inner strip: (2 x 0.285 + 0.28) / 4 = 0.2125 um2 a side} {
    lindex [::hodal::netlist::junctions 1.0 2] 0
} 0.2125

# --- figures reader ---
test figures-read {figures and repeated names are read in order} {
    set p [put ok.log "tpd_ps = 4.0e+02\nnoise\ntck                 =  3.0e-09\ntpd_ps = 5.0e+02\n"]
    dict get [::hodal::figures::read_log $p] tpd_ps
} {4.0e+02 5.0e+02}
test figures-worst-max-both-orders {max picks the greater value in either order} {
    list [::hodal::figures::worst {a {1 2}} a max] [::hodal::figures::worst {a {2 1}} a max]
} {2 2}
test figures-worst-min-both-orders {min picks the lesser value in either order} {
    list [::hodal::figures::worst {a {1 2}} a min] [::hodal::figures::worst {a {2 1}} a min]
} {1 1}
test figures-worst-absmax-both-orders {absmax picks the value of greater magnitude in either order} {
    list [::hodal::figures::worst {a {-3 2}} a absmax] [::hodal::figures::worst {a {2 -3}} a absmax]
} {-3 -3}
test figures-missing-log {a missing log fails} {
    lindex [err {::hodal::figures::read_log [file join $tmp none.log]}] 0
} HODAL
test figures-empty-log {a log with no figure fails} {
    lindex [err {::hodal::figures::read_log [put empty.log "ngspice-45 done\n"]}] 0
} HODAL
test figures-nan {a figure of nan fails, it is never a zero} {
    lindex [err {::hodal::figures::read_log [put nan.log "tpd_ps = nan\n"]}] 0
} HODAL
test figures-not-printed {asking for a figure not printed fails} {
    lindex [err {::hodal::figures::worst {a {1}} b max}] 0
} HODAL

# --- the study's verdict and its probes ---
proc corner_row {tpd peak} { dict create tpd [dict create tpd $tpd] boost [dict create vddb_peak_v $peak] }
test verdict-edges {600 ps and 1.5 V meet both rows; 600.1 ps or 1.501 V at one corner do not} {
    set ok [dict create tt [corner_row 300 1.2] ss_0v9_m40 [corner_row 600 1.5]]
    list [::hodal::study::meets $ok] \
        [::hodal::study::meets [dict replace $ok ss_0v9_m40 [corner_row 600.1 1.4]]] \
        [::hodal::study::meets [dict replace $ok tt [corner_row 300 1.501]]] \
        [::hodal::study::meets {}]
} {1 0 0 0}
test worst-corner-orders {the worst corner is found whichever comes first} {
    set a [dict create tt [corner_row 300 1.2] ss [corner_row 700 1.6]]
    set b [dict create ss [corner_row 700 1.6] tt [corner_row 300 1.2]]
    list [::hodal::study::worst_corner $a tpd tpd max] [::hodal::study::worst_corner $b tpd tpd max] \
        [::hodal::study::worst_corner $a boost vddb_peak_v min] [::hodal::study::worst_corner $b boost vddb_peak_v min]
} {{700 ss} {700 ss} {1.2 tt} {1.2 tt}}
test least-level {the least held level that meets the target, at the limit and just past it} {
    set levels {1.20 1.25 1.30}
    list [::hodal::study::least_level {900 600 500} $levels 600] [::hodal::study::least_level {900 600.1 500} $levels 600] \
        [::hodal::study::least_level {900 800 700} $levels 600] [::hodal::study::least_level {500 900 900} $levels 600]
} {1.25 1.30 {} 1.20}
test ratio-undecided {an extraction ratio with no decision on either side is not a number} {
    list [format %.2f [::hodal::study::ratio 400 500]] [::hodal::study::ratio 400 1000] [::hodal::study::ratio 1000 1000] [::hodal::study::ratio 0 500]
} {1.25 {} {} {}}

test probe-hold {the held-VDDB probe adds the source inside the slice and says it is a probe; the sizes keep no probe} {
    set out [file join $tmp probe]; file mkdir $out
    set v [::hodal::study::variant_sizes [::hodal::sizes::read [file join $root design tbstal.sizes]] {CB w 4.00}]
    ::hodal::study::write_sizes $v [file join $out p.sizes]
    ::hodal::netlist::write_tbstal [file join $out p.sizes] $out
    ::hodal::study::probe_hold [file join $out tbstal_slice.spice] 1.5
    set f [open [file join $out tbstal_slice.spice]]; set t [read $f]; close $f
    list [regexp -line {^xcb VDDB BST } $t] [regexp {VHOLD VDDB 0 1.5\n\.ends tbstal_slice} $t] [string match "* PROBE*" $t] [dict get $v devices CB w]
} {1 1 1 4.00}
test probe-hold-bad {a probe voltage that is no number, or a netlist without the slice, fails} {
    set p [put noslice.spice ".subckt other A\n.ends other\n"]
    list [lindex [err {::hodal::study::probe_hold $p x}] 0] [lindex [err {::hodal::study::probe_hold $p 1.5}] 0]
} {HODAL HODAL}
test probe-body {the body probe moves every latch nMOS finger's body off AVSS and holds it} {
    set out [file join $tmp probe]
    ::hodal::study::probe_body [file join $out latch.spice] 0.3
    set f [open [file join $out latch.spice]]; set t [read $f]; close $f
    list [regexp -all -line {^XM[34]_\d+ \S+ \S+ \S+ VBLN } $t] [regexp -all -line {^XM[34]_\d+ \S+ \S+ \S+ AVSS } $t] \
        [regexp -line {^VBLN VBLN AVSS 0.3$} $t] [regexp -all -line {^XM[56]_\d+ \S+ \S+ VDDB VDDB } $t]
} {4 0 1 4}
test probe-body-bad {a netlist without latch nMOS on AVSS fails} {
    lindex [err {::hodal::study::probe_body [put nolatch.spice ".subckt latch A\n.ends latch\n"] 0.2}] 0
} HODAL

test study-rail {the rail is the topology's: railbst writes the design's netlists unchanged and sets the benches' regulator} {
    set dir [file join $tmp rail]; file delete -force $dir
    set base [::hodal::sizes::read [file join $root design tbstal.sizes]]
    ::hodal::study::candidates::write $dir $base {study railbst 0.95 study rout 150}
    set same 1
    foreach p [glob -directory [file join $root cells] *.spice] {
        set f [open $p]; set x [read $f]; close $f
        set f [open [file join $dir cells [file tail $p]]]; set y [read $f]; close $f
        if {[lrange [split $x \n] 1 end] ne [lrange [split $y \n] 1 end]} { set same 0 }
    }
    set f [open [file join $dir cells tbstal_slice.spice]]; set s [read $f]; close $f
    list $same [regexp -line {^\.subckt tbstal_slice .* AVSS VDDR$} $s] [string match "*STUDY VARIANT*" $s] \
        [::hodal::study::candidates::bench_at {CB w 7.00 study railbst 0.90}] \
        [::hodal::study::candidates::bench_at {study railbst 0.90 study rout 150}] \
        [::hodal::study::candidates::rail {CB w 7.00 study railbst 0.90}] [::hodal::study::candidates::rail {CB w 7.00}]
} {1 1 0 vrail=0.90 {vrail=0.90 rreg=150} 0.90 {}}
test study-rail-bad {both inverters on the rail, a regulator without a rail, and a level that is no number fail} {
    set base [::hodal::sizes::read [file join $root design tbstal.sizes]]
    list [lindex [err {::hodal::study::candidates::write [file join $tmp rail2] $base {study rail 0.90}}] 0] \
        [lindex [err {::hodal::study::candidates::bench_at {study rout 100}}] 0] \
        [lindex [err {::hodal::study::candidates::bench_at {study railbst x}}] 0] \
        [lindex [err {::hodal::study::candidates::bench_at {study railbst -0.9}}] 0]
} {HODAL HODAL HODAL HODAL}
test study-plain-tie {a variant without the rail ties VDDR to AVDD inside the slice, once, and marks the netlist; the rail variant has no tie} {
    set base [::hodal::sizes::read [file join $root design tbstal.sizes]]
    set out {}
    foreach {name edits} {plain {CB w 6.00 CB l 6.00} railed {CB w 6.00 CB l 6.00 study railbst 0.90}} {
        set dir [file join $tmp $name]; file delete -force $dir
        ::hodal::study::build_variant $base $name [dict create edits $edits probes {} view schematic] $dir
        set f [open [file join $dir cells tbstal_slice.spice]]; set s [read $f]; close $f
        lappend out [regexp -all -line {^VTIE VDDR AVDD 0 } $s] [regexp -all -line {^\* STUDY VARIANT} $s]
    }
    set out
} {1 1 0 0}
test study-plain-tie-reference {the referenced clamp and the tie share one study header} {
    set base [::hodal::sizes::read [file join $root design tbstal.sizes]]
    set dir [file join $tmp tieref]; file delete -force $dir
    ::hodal::study::build_variant $base tieref [dict create edits {MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 2 study reference 0.85} probes {} view schematic] $dir
    set f [open [file join $dir cells tbstal_slice.spice]]; set s [read $f]; close $f
    list [regexp -all -line {^VTIE VDDR AVDD 0 } $s] [regexp -all -line {^VRB VRB AVSS 0.85 } $s] [regexp -all -line {^\* STUDY VARIANT} $s]
} {1 1 1}
test study-tie-no-port {a slice without the port VDDR (an extraction from an older layout) cannot be tied and fails} {
    set dir [file join $tmp tieold]; file delete -force $dir; file mkdir $dir
    set f [open [file join $dir tbstal_slice.spice] w]
    puts $f ".subckt tbstal_slice INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS\n.ends tbstal_slice"; close $f
    lindex [err {::hodal::study::candidates::tie $dir}] 0
} HODAL
test study-run-command {the rail's parameters reach signoff sim and the run's key} {
    set a [::hodal::study::run_command r d tpd tt {vrail=0.95}]
    set dir [file join $tmp rail]
    list [string match "* --at vcm=0.8 --at vrail=0.95 *" $a] [string match "*--at*" [::hodal::study::run_command r d boost tt]] \
        [string match "* --at vrail=0.95 *" [::hodal::study::run_command r d boost tt {vrail=0.95}]] \
        [expr {[::hodal::study::run_key $dir tpd tt {vrail=0.95}] ne [::hodal::study::run_key $dir tpd tt {vrail=0.90}]}]
} {1 0 1 1}
test study-reference {the referenced clamp gets its pin and source; a bad level or model fails} {
    set dir [file join $tmp reference]; file delete -force $dir
    set base [::hodal::sizes::read [file join $root design tbstal.sizes]]
    ::hodal::study::candidates::write $dir $base {MCLR model pfet_01v8_lvt MCLR w 1.00 MCLR l 0.35 MCLR m 2 study reference 0.85}
    set r [open [file join $dir cells reset.spice]]; set rt [read $r]; close $r
    set t [open [file join $dir cells tbstal_slice.spice]]; set tt [read $t]; close $t
    list [regexp -all -line {^XMCLR_\d+ AVDD VRB VDDB VDDB } $rt] [regexp -line {^\.subckt reset .* VRB$} $rt] [regexp -line {^VRB VRB AVSS 0.85 } $tt] \
        [lindex [err {::hodal::study::candidates::write [file join $tmp ref2] $base {study reference x}}] 0] \
        [lindex [err {::hodal::study::candidates::write [file join $tmp ref3] $base {study ceiling 1.0}}] 0]
} {2 1 1 HODAL HODAL}

test corner-vdd {a corner's supply comes from its name; a name without one fails} {
    list [::hodal::study::corner_vdd tt] [::hodal::study::corner_vdd ss_0v9_m40] [::hodal::study::corner_vdd ff_1v1_125] \
        [lindex [err {::hodal::study::corner_vdd nokit_fast}] 0]
} {1.0 0.9 1.1 HODAL}

test rail-level {a variant's rail is the lower of AVDD and the regulated level, either way round} {
    list [::hodal::study::rail_level {} ss_1v1_m40] [::hodal::study::rail_level 0.90 ss_1v1_m40] \
        [::hodal::study::rail_level 0.95 ss_0v9_m40] [::hodal::study::rail_level 0.90 tt]
} {1.1 0.9 0.9 0.9}

test summary-edge-limit {VDDB 9.9 mV below its rail at one corner passes the edge rule, 10.1 mV does not; a rail sets the level} {
    proc fake {edge_tt {rail {}}} {
        set res [dict create]
        foreach c $::hodal::study::corners {
            set vdd [::hodal::study::rail_level $rail $c]
            set e [expr {$c eq "tt" ? $edge_tt : $vdd}]
            dict set res v tpd $c [dict create tpd 300 raw 300 edge $e settle 0 memory 0]
            dict set res v boost $c [dict create vddb_peak_v 1.4 peak_cmp_v 1.4 peak_rst_v 1.3 winner_end_v 1.2 vddb_edge_v $e]
        }
        return $res
    }
    list [dict get [::hodal::study::summary [fake 0.9901] v] edge_misses] [dict get [::hodal::study::summary [fake 0.9899] v] edge_misses] \
        [dict get [::hodal::study::summary [fake 0.8901 0.90] v 0.90] edge_misses] [dict get [::hodal::study::summary [fake 0.8899 0.90] v 0.90] edge_misses]
} {0 1 0 1}

cleanupTests
