# Unit tests of the sizes reader, the netlist writer and the figures reader (tcltest).
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hodal netlist.tcl]
source [file join $root lib hodal figures.tcl]

set tmp [file join $root build tests unit-sizes]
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
    lindex [err {::hodal::sizes::read [put unk.sizes "cell tbstal_slice devices {} colour red"]}] 1
} "[file join $tmp unk.sizes]: unknown key 'colour'"
test sizes-missing-key {a device without m fails} {
    string match "*missing key 'm'*" [lindex [err {::hodal::sizes::read [put nom.sizes "cell tbstal_slice devices {M1 {model nfet_01v8 w 1 l 0.15}}"]}] 1]
} 1
test sizes-bad-number {a width that is no number fails} {
    string match "*w '1u' is not a number*" [lindex [err {::hodal::sizes::read [put bad.sizes "cell tbstal_slice devices {M1 {model nfet_01v8 w 1u l 0.15 m 1}}"]}] 1]
} 1
test sizes-nan {nan is no number} {
    string match "*is not a number*" [lindex [err {::hodal::sizes::read [put nan.sizes "cell tbstal_slice devices {M1 {model nfet_01v8 w nan l 0.15 m 1}}"]}] 1]
} 1
test sizes-wrong-kit {a model of no kit on this machine fails} {
    string match "*unknown model 'nokit_nfet'*" [lindex [err {::hodal::sizes::read [put nokit.sizes "cell tbstal_slice devices {M1 {model nokit_nfet w 1 l 0.15 m 1}}"]}] 1]
} 1
test sizes-lmin-edge {l at the pMOS minimum 0.35 reads; just under it fails} {
    list [lindex [err {::hodal::sizes::read [put l35.sizes "cell tbstal_slice devices {M5 {model pfet_01v8_lvt w 1 l 0.35 m 1}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put l34.sizes "cell tbstal_slice devices {M5 {model pfet_01v8_lvt w 1 l 0.345 m 1}}"]}] 0]
} {ok HODAL}
test sizes-wmin-edge {w at 0.42 reads; 0.415 fails (no model under 0.42 um for the lvt nMOS)} {
    list [lindex [err {::hodal::sizes::read [put w42.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 0.42 l 0.15 m 1}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put w41.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 0.415 l 0.15 m 1}}"]}] 0]
} {ok HODAL}
test sizes-device-twice {a device named twice fails and is named, in either order of its two entries} {
    list [lindex [err {::hodal::sizes::read [put twice-a.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 2} M1 {model nfet_01v8_lvt w 1 l 0.15 m 4} MT {model nfet_01v8_lvt w 2 l 0.15 m 2}}"]}] 1] \
         [lindex [err {::hodal::sizes::read [put twice-b.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 2 l 0.15 m 2} MT {model nfet_01v8_lvt w 1 l 0.15 m 2}}"]}] 1]
} [list "[file join $tmp twice-a.sizes]: devices: device 'MT' is given twice" "[file join $tmp twice-b.sizes]: devices: device 'MT' is given twice"]
test sizes-key-twice {a key given twice in a device or at the top fails} {
    list [lindex [err {::hodal::sizes::read [put key-twice.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 2 w 2}}"]}] 1] \
         [lindex [err {::hodal::sizes::read [put top-twice.sizes "cell tbstal_slice devices {} cell tbstal_slice"]}] 1]
} [list "[file join $tmp key-twice.sizes]: devices MT: key 'w' is given twice" "[file join $tmp top-twice.sizes]: key 'cell' is given twice"]
test sizes-cell-name {a cell other than the topology's fails and is named} {
    lindex [err {::hodal::sizes::read [put cell.sizes "cell stal_slice devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 2}}"]}] 1
} "[file join $tmp cell.sizes]: cell 'stal_slice' is not the topology's cell 'tbstal_slice'"
test sizes-grid {w and l on the 0.005 um grid read; 0.002 um off it fails, for a MOS and for a MIM} {
    list [lindex [err {::hodal::sizes::read [put grid-on.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1.005 l 0.155 m 2} CB {model cap_mim_m3_1 w 5.995 l 6}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put grid-w.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1.002 l 0.15 m 2}}"]}] 1] \
         [lindex [err {::hodal::sizes::read [put grid-l.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1 l 0.152 m 2}}"]}] 1] \
         [lindex [err {::hodal::sizes::read [put grid-mim.sizes "cell tbstal_slice devices {CB {model cap_mim_m3_1 w 6.003 l 6}}"]}] 1]
} [list ok "[file join $tmp grid-w.sizes]: devices MT: w 1.002 um is off the 0.005 um drawing grid" \
           "[file join $tmp grid-l.sizes]: devices MT: l 0.152 um is off the 0.005 um drawing grid" \
           "[file join $tmp grid-mim.sizes]: devices CB: w 6.003 um is off the 0.005 um drawing grid"]
test sizes-m-range {m 0 and m 2.5 fail} {
    list [lindex [err {::hodal::sizes::read [put m0.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 0}}"]}] 0] \
         [lindex [err {::hodal::sizes::read [put m25.sizes "cell tbstal_slice devices {MT {model nfet_01v8_lvt w 1 l 0.15 m 2.5}}"]}] 0]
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
test netlist-old-devices {devices of the steady-state circuit (the clamp MCL, the boost driver's pull-down MBD, the lift MSGU) are no devices of the lean boost} {
    set out {}
    foreach {name line} {
        MCL  {MCL {model pfet_01v8_lvt w 1.00 l 0.35 m 2}}
        MBD  {MBD {model nfet_01v8_lvt w 1.00 l 0.15 m 3}}
        MSGU {MSGU {model nfet_01v8_lvt w 1.00 l 0.15 m 1}}
    } {
        set t [good_sizes]
        regsub {devices \{} $t "devices \{\n    $line" t
        lappend out [string match "*'$name' is no device of the TB-STAL topology" [lindex [err {::hodal::netlist::write_tbstal [put old-$name.sizes $t] $tmp}] 1]]
    }
    set out
} {1 1 1}
test netlist-none-optional {the lean boost has no optional device: a sizes file without any one of them fails and names it} {
    set unnamed {}
    foreach name [dict keys [dict get [::hodal::sizes::read [file join $root design tbstal.sizes]] devices]] {
        set t [good_sizes]
        regsub -line "^\\s*$name\\s.*\$" $t {} t
        if {![string match "*missing device '$name'*" [lindex [err {::hodal::netlist::write_tbstal [put without-$name.sizes $t] $tmp}] 1]]} {
            lappend unnamed $name
        }
    }
    set unnamed
} {}

# The committed sizes written once for the checks of nets below.
set lean [file join $tmp lean]
file mkdir $lean
::hodal::netlist::write_tbstal [file join $root design tbstal.sizes] $lean
proc written {cell} {
    set f [open [file join $::lean $cell.spice]]; set t [read $f]; close $f
    return $t
}
proc fingers {name} {
    dict get [::hodal::sizes::read [file join $::root design tbstal.sizes]] devices $name m
}

test netlist-cells {the lean boost writes the five leaves and the slice, and no driver leaf} {
    lsort [lmap p [glob -directory $lean *.spice] {file rootname [file tail $p]}]
} {cb inpair latch reset tail tbstal_slice}
test netlist-latch-bodies {the latch nMOS fingers have their bodies on VBL, none on AVSS; the pMOS on VDDB} {
    set t [written latch]
    list [expr {[regexp -all -line {^XM3(_\d+)? OUTN OUTP AON VBL sky130_fd_pr__nfet_01v8_lvt } $t] == [fingers M3]}] \
         [expr {[regexp -all -line {^XM4(_\d+)? OUTP OUTN AOP VBL sky130_fd_pr__nfet_01v8_lvt } $t] == [fingers M4]}] \
         [regexp -all -line {^XM[34](_\d+)? \S+ \S+ \S+ AVSS } $t] \
         [expr {[regexp -all -line {^XM[56](_\d+)? \S+ \S+ VDDB VDDB sky130_fd_pr__pfet_01v8_lvt } $t] == [fingers M5] + [fingers M6]}] \
         [regexp -line {^\.subckt latch OUTP OUTN AOP AON VDDB VBL AVDD AVSS$} $t]
} {1 1 0 1 1}
test netlist-msw {every MSW finger has its gate on CK, its body on VDDB, and joins VDDB to VDDR} {
    set t [written reset]
    list [expr {[regexp -all -line {^XMSW(_\d+)? VDDB CK VDDR VDDB sky130_fd_pr__pfet_01v8_lvt } $t] == [fingers MSW]}] \
         [expr {[regexp -all -line {^XMSW} $t] == [fingers MSW]}] \
         [regexp -line {^\.subckt reset AOP AON OUTP OUTN CK AVDD VDDB VDDR$} $t]
} {1 1 1}
test netlist-capacitors {CB's plates are VDDB and CK; XV from VDDB, CDP, CDN and CDL from VCALP, VCALN and VBL to AVSS} {
    set t [written cb]
    list [regexp -all -line {^XCB VDDB CK sky130_fd_pr__cap_mim_m3_1 } $t] [regexp -all -line {^XXV VDDB AVSS sky130_fd_pr__cap_mim_m3_1 } $t] \
         [regexp -all -line {^XCDP VCALP AVSS } $t] [regexp -all -line {^XCDN VCALN AVSS } $t] [regexp -all -line {^XCDL VBL AVSS } $t] \
         [regexp -all -line {^X} $t]
} {1 1 1 1 1 5}
test netlist-slice-ports {the slice has the ports VDDR and VBL; VBL reaches the latch and the capacitors} {
    set t [written tbstal_slice]
    list [regexp -line {^\.subckt tbstal_slice INP INN CK VCALP VCALN OUTP OUTN AVDD AVSS VDDR VBL$} $t] \
         [regexp -line {^xlatch OUTP OUTN AOP AON VDDB VBL AVDD AVSS latch$} $t] \
         [regexp -line {^xcb VDDB CK VCALP VCALN VBL AVSS cb$} $t] \
         [regexp -line {^xreset AOP AON OUTP OUTN CK AVDD VDDB VDDR reset$} $t] \
         [regexp -all -line {^x} $t]
} {1 1 1 1 5}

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

cleanupTests
