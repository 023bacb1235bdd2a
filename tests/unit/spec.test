# Tests of the spec reader and its check against the locked limits.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hodal spec.tcl]

set tmp [file join $root build tests unit]
file mkdir $tmp
set good [file join $root spec tbstal.spec]
set locked [file join $root signoff tbstal.limits.toml]
proc put {name text} {
    set p [file join $::tmp $name]
    set f [open $p w]; puts -nonewline $f $text; close $f
    return $p
}
proc slurp {path} {
    set f [open $path]; set t [read $f]; close $f
    return $t
}
proc err {script} {
    if {[catch {uplevel 1 $script} msg opts]} {
        return [list [dict get $opts -errorcode] $msg]
    }
    return [list ok $msg]
}

# A copy of a file with lines replaced, by pattern and replacement pairs that each match once.
proc edit {from name args} {
    set t [slurp $from]
    foreach {pattern replacement} $args {
        if {[regexp -all -line -- $pattern $t] != 1} { error "edit $name: '$pattern' does not match exactly once" }
        regsub -line -- $pattern $t $replacement t
    }
    return [put $name $t]
}
proc variant {name args} { edit $::good spec-$name.spec {*}$args }

# Read a variant of the committed spec and give ok, or the errorcode and the message.
proc outcome {name args} {
    set p [variant $name {*}$args]
    if {[catch {::hodal::spec::read $p} msg opts]} { return [list [dict get $opts -errorcode] $msg] }
    return ok
}

# The line of the committed spec where a pattern first matches.
proc at {pattern} {
    set t [slurp $::good]
    if {![regexp -line -indices -- $pattern $t where]} { error "at: '$pattern' matches no line of the committed spec" }
    expr {[regexp -all {\n} [string range $t 0 [lindex $where 0]-1]] + 1}
}
proc failure {name line msg} {
    list HODAL "[file join $::tmp spec-$name.spec]:$line: $msg"
}

# Problems of a variant of the committed spec against the locked limits.
proc problems {name args} {
    ::hodal::spec::against_limits [::hodal::spec::read [variant $name {*}$args]] $::locked
}

# --- reading ---
test spec-good {the committed spec reads} {
    set s [::hodal::spec::read $good]
    list [dict get $s kit] [dict get $s cell] [dict get $s conditions vdd] [dict get $s tables nfet_01v8 vbs] [dict get $s mismatch samples]
} {sky130A tbstal_slice 1.0 {-0.2 0.4 0.1} 40}
test spec-comment-inside {a comment line inside a block is dropped} {
    set p [variant comment {^(\s+vcm\s+0\.8)$} "    # common mode\n\\1"]
    dict keys [dict get [::hodal::spec::read $p] conditions]
} {vdd vcm clock_mhz edge_ps load_ff}
test spec-unreadable {a missing file and a folder fail with the path alone} {
    list [err {::hodal::spec::read [file join $tmp nofile.spec]}] [lindex [err {::hodal::spec::read $tmp}] 0]
} [list [list HODAL "[file join $tmp nofile.spec]: cannot read the spec file"] HODAL]
test spec-odd {a stray word at the end is no dict and is named by its line} {
    set t [slurp $good]
    set n [llength [split [string trimright $t \n] \n]]
    set p [put spec-odd.spec "${t}stray\n"]
    expr {[err {::hodal::spec::read $p}] eq [list HODAL "$p:[expr {$n + 1}]: not a Tcl dict (odd number of words; the last has no value)"]}
} 1
test spec-open-brace {a block left open is no dict; the line that opens it is named} {
    outcome open {^(\s+load_ff\s+5)\n\}$} "\\1\n"
} [failure open [at {^conditions \{}] "not a Tcl dict (a brace or quote is left open or is followed by text)"]
test spec-brace-followed {a braced word followed by text is no dict} {
    outcome followed {^cell tbstal_slice$} "cell {tbstal_slice}x"
} [failure followed [at {^cell }] "not a Tcl dict (a brace or quote is left open or is followed by text)"]
test spec-block-not-dict {a block with a key and no value is no dict} {
    outcome block {^\s+vcm\s+0\.8$} "    vcm"
} [failure block [at {^conditions \{}] "conditions is not a dict"]
test spec-unknown-top {an unknown top-level key fails at its line} {
    outcome colour {^(cell tbstal_slice)\n$} "\\1\ncolour red"
} [failure colour [expr {[at {^cell }] + 1}] "unknown key 'colour'"]
test spec-unknown-nested {unknown keys in conditions and in a corner fail at their lines} {
    list [outcome vcc {^\s+vdd\s+1\.0$} "    vcc 1.0"] \
        [outcome res {^\s+tt\s+\{.*$} "    tt {process tt vdd 1.0 temp 27 res low}"]
} [list [failure vcc [at {^\s+vdd\s+1\.0$}] "conditions: unknown key 'vcc'"] \
        [failure res [at {^\s+tt\s+\{}] "corners tt: unknown key 'res'"]]
test spec-missing-top {a missing top-level key fails} {
    outcome nokit {^kit sky130A$} ""
} [failure nokit 1 "missing key 'kit'"]
test spec-missing-nested {a missing key in conditions and in a corner fail at the block's line} {
    list [outcome novcm {^\s+vcm\s+0\.8$} ""] \
        [outcome notemp {^\s+ff_1v1_125\s.*$} "    ff_1v1_125 {process ff vdd 1.1}"]
} [list [failure novcm [at {^conditions \{}] "conditions: missing key 'vcm'"] \
        [failure notemp [at {^\s+ff_1v1_125\s}] "corners ff_1v1_125: missing key 'temp'"]]
test spec-duplicate {a key given twice fails at its second line} {
    outcome twice {^\s+vcm\s+0\.8$} "    vdd 1.2"
} [failure twice [at {^\s+vcm\s+0\.8$}] "conditions vdd appears twice"]
test spec-bad-numbers {nan, inf, hex, octal look-alike, exponent, empty and trailing text are no numbers} {
    set out {}
    foreach v {nan inf -inf 0x1 010 1e0 {{}} 1.0V 1.0.0 .5 +1} {
        set r [outcome badnum {^\s+vdd\s+1\.0$} "    vdd $v"]
        lappend out [string map [list [file join $tmp spec-badnum.spec] F] [lindex $r 1]]
    }
    set out
} [lmap v {nan inf -inf 0x1 010 1e0 {} 1.0V 1.0.0 .5 +1} { string cat "F:[at {^\s+vdd\s+1\.0$}]: conditions vdd '$v' is not a number" }]
test spec-bad-number-nested {a bad number inside a grid or a target fails at its line} {
    list [outcome badgrid {^\s+vds\s+\{.*$} "    vds {0.05 1.8 0.05x}"] \
        [outcome badtarget {^\s+tpd\s.*$} "    tpd {max 5x0}"]
} [list [failure badgrid [at {^\s+vds\s+\{}] "grid vds '0.05x' is not a number"] \
        [failure badtarget [at {^\s+tpd\s}] "targets tpd max '5x0' is not a number"]]

# --- kit ---
test spec-nokit {a kit the tool does not know fails} {
    outcome kit {^kit sky130A$} "kit nokit"
} [failure kit [at {^kit }] "unknown kit 'nokit'"]
test spec-kit-folder {a PDK_ROOT without the kit folder, and no PDK_ROOT, fail at the kit line} {
    set empty [file join $tmp spec-empty-pdk]
    file delete -force $empty
    file mkdir $empty
    set saved $::env(PDK_ROOT)
    try {
        set ::env(PDK_ROOT) $empty
        set a [err {::hodal::spec::read $good}]
        unset ::env(PDK_ROOT)
        set b [err {::hodal::spec::read $good}]
    } finally {
        set ::env(PDK_ROOT) $saved
    }
    list $a $b
} [list [list HODAL "$good:[at {^kit }]: kit sky130A is not installed under PDK_ROOT ([file join $tmp spec-empty-pdk])"] \
        [list HODAL "$good:[at {^kit }]: PDK_ROOT is not set; it names the folder that holds the sky130A kit"]]

# --- conditions ---
set vdd_line {^\s+vdd\s+1\.0$}
set vcm_line {^\s+vcm\s+0\.8$}
test spec-vdd-edges {conditions vdd 0.49 and 1.81 fail; 0.5 and 1.8 read} {
    list [outcome vdd-low $vdd_line "    vdd 0.49" $vcm_line "    vcm 0.4"] [outcome vdd-lowest $vdd_line "    vdd 0.5" $vcm_line "    vcm 0.4"] \
        [outcome vdd-high $vdd_line "    vdd 1.81"] [outcome vdd-highest $vdd_line "    vdd 1.8"]
} [list [failure vdd-low [at $vdd_line] "conditions vdd 0.49 is outside 0.5 to 1.8"] ok \
        [failure vdd-high [at $vdd_line] "conditions vdd 1.81 is outside 0.5 to 1.8"] ok]
test spec-vcm-edges {vcm -0.01 and vdd + 0.01 fail; 0 and vdd read} {
    list [outcome vcm-low $vcm_line "    vcm -0.01"] [outcome vcm-lowest $vcm_line "    vcm 0"] \
        [outcome vcm-high $vcm_line "    vcm 1.01"] [outcome vcm-highest $vcm_line "    vcm 1.0"]
} [list [failure vcm-low [at $vcm_line] "conditions vcm -0.01 is outside 0 to 1.0"] ok \
        [failure vcm-high [at $vcm_line] "conditions vcm 1.01 is outside 0 to 1.0"] ok]
test spec-clock-edges {clock_mhz 0 and 2000.1 fail; 0.001 and 2000 read} {
    set line {^\s+clock_mhz\s.*$}
    list [outcome clock-zero $line "    clock_mhz 0"] [outcome clock-least $line "    clock_mhz 0.001"] \
        [outcome clock-high $line "    clock_mhz 2000.1"] [outcome clock-most $line "    clock_mhz 2000"]
} [list [failure clock-zero [at {^\s+clock_mhz\s}] "conditions clock_mhz 0 is not above 0 and at most 2000"] ok \
        [failure clock-high [at {^\s+clock_mhz\s}] "conditions clock_mhz 2000.1 is not above 0 and at most 2000"] ok]
test spec-edge-edges {edge_ps 0 and 1000.1 fail; 0.1 and 1000 read} {
    set line {^\s+edge_ps\s.*$}
    list [outcome edge-zero $line "    edge_ps 0"] [outcome edge-least $line "    edge_ps 0.1"] \
        [outcome edge-high $line "    edge_ps 1000.1"] [outcome edge-most $line "    edge_ps 1000"]
} [list [failure edge-zero [at {^\s+edge_ps\s}] "conditions edge_ps 0 is not above 0 and at most 1000"] ok \
        [failure edge-high [at {^\s+edge_ps\s}] "conditions edge_ps 1000.1 is not above 0 and at most 1000"] ok]
test spec-load-edges {load_ff -0.1 and 1000.1 fail; 0 and 1000 read} {
    set line {^\s+load_ff\s.*$}
    list [outcome load-low $line "    load_ff -0.1"] [outcome load-least $line "    load_ff 0"] \
        [outcome load-high $line "    load_ff 1000.1"] [outcome load-most $line "    load_ff 1000"]
} [list [failure load-low [at {^\s+load_ff\s}] "conditions load_ff -0.1 is outside 0 to 1000"] ok \
        [failure load-high [at {^\s+load_ff\s}] "conditions load_ff 1000.1 is outside 0 to 1000"] ok]

# --- corners ---
set ss_line {^\s+ss_0v9_m40\s.*$}
proc ss {args} { return "    ss_0v9_m40 {[dict merge {process ss vdd 0.9 temp -40} $args]}" }
test spec-corner-process {each of tt ss ff sf fs reads; nokit fails} {
    set out {}
    foreach p {tt ss ff sf fs nokit} { lappend out [outcome process-$p $ss_line [ss process $p]] }
    set out
} [list ok ok ok ok ok [failure process-nokit [at $ss_line] "corners ss_0v9_m40 process 'nokit' is not one of tt, ss, ff, sf, fs"]]
test spec-corner-vdd {corner vdd 0.49 and 1.81 fail; 0.5 and 1.8 read} {
    list [outcome cvdd-low $ss_line [ss vdd 0.49]] [outcome cvdd-least $ss_line [ss vdd 0.5]] \
        [outcome cvdd-high $ss_line [ss vdd 1.81]] [outcome cvdd-most $ss_line [ss vdd 1.8]]
} [list [failure cvdd-low [at $ss_line] "corners ss_0v9_m40 vdd 0.49 is outside 0.5 to 1.8"] ok \
        [failure cvdd-high [at $ss_line] "corners ss_0v9_m40 vdd 1.81 is outside 0.5 to 1.8"] ok]
test spec-corner-temp {corner temp -55.1 and 150.1 fail; -55 and 150 read} {
    list [outcome temp-low $ss_line [ss temp -55.1]] [outcome temp-least $ss_line [ss temp -55]] \
        [outcome temp-high $ss_line [ss temp 150.1]] [outcome temp-most $ss_line [ss temp 150]]
} [list [failure temp-low [at $ss_line] "corners ss_0v9_m40 temp -55.1 is outside -55 to 150"] ok \
        [failure temp-high [at $ss_line] "corners ss_0v9_m40 temp 150.1 is outside -55 to 150"] ok]

# --- targets ---
set tpd_line {^\s+tpd\s.*$}
test spec-target-names {every accepted target name reads; an unknown name fails} {
    set out {}
    foreach name {kickback tpd_typical cal_range gain} {
        lappend out [outcome target-$name $tpd_line "    tpd {max 540}\n    $name {max 1}"]
    }
    set out
} [list ok ok ok [failure target-gain [expr {[at $tpd_line] + 1}] "targets: unknown key 'gain'"]]
test spec-target-form {a target other than {max X} or {min X} fails} {
    list [outcome form-typ $tpd_line "    tpd {typ 540}"] [outcome form-bare $tpd_line "    tpd {max}"] \
        [outcome form-min $tpd_line "    tpd {min 100}"]
} [list [failure form-typ [at $tpd_line] "targets tpd must be {max X} or {min X}"] \
        [failure form-bare [at $tpd_line] "targets tpd must be {max X} or {min X}"] ok]

# --- devices ---
test spec-device-missing-role {a role left out fails at the devices line} {
    outcome norole {^\s+reset\s+pfet_01v8_lvt$} ""
} [failure norole [at {^devices \{}] "devices: missing key 'reset'"]
test spec-device-unknown-role {a role the tool does not know fails} {
    outcome extrarole {^(\s+reset\s+pfet_01v8_lvt)$} "\\1\n    keeper pfet_01v8_lvt"
} [failure extrarole [expr {[at {^\s+reset\s+pfet_01v8_lvt$}] + 1}] "devices: unknown key 'keeper'"]
test spec-device-unknown-kind {a device of no known kind fails} {
    outcome nokind {^\s+pair\s.*$} "    pair nokit_nfet"
} [failure nokind [at {^\s+pair\s}] "devices pair 'nokit_nfet' is no known device kind"]
test spec-device-fit {a pMOS pair, an nMOS latch_p and an nMOS boost_cap fail; each names the role} {
    list [outcome fit-pair {^\s+pair\s.*$} "    pair pfet_01v8_lvt"] \
        [outcome fit-latch {^\s+latch_p\s.*$} "    latch_p nfet_01v8_lvt"] \
        [outcome fit-cap {^\s+boost_cap\s.*$} "    boost_cap nfet_01v8"]
} [list [failure fit-pair [at {^\s+pair\s}] "devices pair is pfet_01v8_lvt (a pMOS); the role needs an nMOS"] \
        [failure fit-latch [at {^\s+latch_p\s}] "devices latch_p is nfet_01v8_lvt (an nMOS); the role needs a pMOS"] \
        [failure fit-cap [at {^\s+boost_cap\s}] "devices boost_cap is nfet_01v8 (an nMOS); the role needs a MIM capacitor"]]

# --- tables ---
set n_line {^\s+nfet_01v8\s.*$}
set lvt_line {^\s+nfet_01v8_lvt\s+\{.*$}
set p_line {^\s+pfet_01v8_lvt\s+\{.*$}
proc n {l vbs} { return "    nfet_01v8 {l {$l} vbs {$vbs}}" }
test spec-table-missing {a MOS kind in devices without a table fails at the tables line} {
    outcome notable $p_line ""
} [failure notable [at {^tables \{}] "tables: missing key 'pfet_01v8_lvt' (devices latch_p names it)"]
test spec-table-mim {a table of the MIM, and of an unknown kind, fail} {
    set keep {^(\s+pfet_01v8_lvt\s+\{.*)$}
    list [outcome table-mim $keep "\\1\n    cap_mim_m3_1 {l {1} vbs {0 0 0.1}}"] \
        [outcome table-unknown $keep "\\1\n    nokit_nfet {l {1} vbs {0 0 0.1}}"]
} [list [failure table-mim [expr {[at $p_line] + 1}] "tables cap_mim_m3_1 is no MOS kind; only MOS devices have tables"] \
        [failure table-unknown [expr {[at $p_line] + 1}] "tables: unknown key 'nokit_nfet'"]]
test spec-table-keys {a table without vbs, or with an unknown key, fails at its line} {
    list [outcome table-novbs $n_line "    nfet_01v8 {l {0.15 1.0}}"] \
        [outcome table-extra $n_line "    nfet_01v8 {l {0.15 1.0} vbs {0 0 0.1} w 1}"]
} [list [failure table-novbs [at $n_line] "tables nfet_01v8: missing key 'vbs'"] \
        [failure table-extra [at $n_line] "tables nfet_01v8: unknown key 'w'"]]
test spec-table-lmin-n {nfet L 0.149 fails; 0.15 reads} {
    list [outcome ln-low $n_line [n {0.149 1.0} {-0.2 0.4 0.1}]] [outcome ln-least $n_line [n {0.15 1.0} {-0.2 0.4 0.1}]]
} [list [failure ln-low [at $n_line] "tables nfet_01v8 l 0.149 is outside 0.15 to 10"] ok]
test spec-table-lmin-p {pfet_01v8_lvt L 0.349 fails; 0.35 reads} {
    list [outcome lp-low $p_line "    pfet_01v8_lvt {l {0.349 1.0} vbs {0 0 0.1}}"] \
        [outcome lp-least $p_line "    pfet_01v8_lvt {l {0.35 1.0} vbs {0 0 0.1}}"]
} [list [failure lp-low [at $p_line] "tables pfet_01v8_lvt l 0.349 is outside 0.35 to 10"] ok]
test spec-table-lmax {L 10.01 fails; 10 reads} {
    list [outcome l-high $n_line [n {0.15 10.01} {-0.2 0.4 0.1}]] [outcome l-most $n_line [n {0.15 10} {-0.2 0.4 0.1}]]
} [list [failure l-high [at $n_line] "tables nfet_01v8 l 10.01 is outside 0.15 to 10"] ok]
test spec-table-ascending {L that falls back or repeats fails} {
    list [outcome l-back $n_line [n {0.15 0.25 0.18} {-0.2 0.4 0.1}]] [outcome l-same $n_line [n {0.15 0.18 0.18} {-0.2 0.4 0.1}]]
} [list [failure l-back [at $n_line] "tables nfet_01v8 l 0.18 follows 0.25; the values must ascend"] \
        [failure l-same [at $n_line] "tables nfet_01v8 l 0.18 follows 0.18; the values must ascend"]]
test spec-table-vbs-edges {vbs -0.51 and 0.51 fail; -0.5 and 0.5 read} {
    list [outcome vbs-low $n_line [n {0.15 1.0} {-0.51 0.4 0.1}]] [outcome vbs-least $n_line [n {0.15 1.0} {-0.5 0.4 0.1}]] \
        [outcome vbs-high $n_line [n {0.15 1.0} {-0.2 0.51 0.1}]] [outcome vbs-most $n_line [n {0.15 1.0} {-0.2 0.5 0.1}]]
} [list [failure vbs-low [at $n_line] "tables nfet_01v8 vbs -0.51 is outside -0.5 to 0.5"] ok \
        [failure vbs-high [at $n_line] "tables nfet_01v8 vbs 0.51 is outside -0.5 to 0.5"] ok]
test spec-table-vbs-order {vbs start above stop, and a step of 0 or below, fail; start equal to stop reads} {
    list [outcome vbs-reverse $n_line [n {0.15 1.0} {0.4 -0.2 0.1}]] [outcome vbs-zero $n_line [n {0.15 1.0} {-0.2 0.4 0}]] \
        [outcome vbs-negative $n_line [n {0.15 1.0} {-0.2 0.4 -0.1}]] [outcome vbs-point $n_line [n {0.15 1.0} {0.2 0.2 0.1}]]
} [list [failure vbs-reverse [at $n_line] "tables nfet_01v8 vbs start 0.4 is above stop -0.2"] \
        [failure vbs-zero [at $n_line] "tables nfet_01v8 vbs step 0 is not above 0"] \
        [failure vbs-negative [at $n_line] "tables nfet_01v8 vbs step -0.1 is not above 0"] ok]
test spec-table-zero-body {the lvt and pMOS tables hold vbs 0 only} {
    list [outcome lvt-vbs $lvt_line "    nfet_01v8_lvt {l {0.15 1.0} vbs {0 0.1 0.1}}"] \
        [outcome p-vbs $p_line "    pfet_01v8_lvt {l {0.35 1.0} vbs {-0.1 0 0.1}}"]
} [list [failure lvt-vbs [at $lvt_line] "tables nfet_01v8_lvt vbs must be {0 0 step}; the nfet_01v8_lvt tables hold zero body bias only"] \
        [failure p-vbs [at $p_line] "tables pfet_01v8_lvt vbs must be {0 0 step}; the pfet_01v8_lvt tables hold zero body bias only"]]

# --- grid ---
set fw_line {^\s+finger_w\s.*$}
test spec-finger-edges {finger_w 0.419 and 100.1 fail; 0.42 and 100 read} {
    list [outcome fw-low $fw_line "    finger_w 0.419"] [outcome fw-least $fw_line "    finger_w 0.42"] \
        [outcome fw-high $fw_line "    finger_w 100.1"] [outcome fw-most $fw_line "    finger_w 100"]
} [list [failure fw-low [at $fw_line] "grid finger_w 0.419 is outside 0.42 to 100"] ok \
        [failure fw-high [at $fw_line] "grid finger_w 100.1 is outside 0.42 to 100"] ok]
test spec-grid-edges {each bias grid: start -0.01 and stop 1.81 fail; 0 and 1.8 read} {
    set out {}
    set want {}
    foreach key {vgs vds noise_vgs noise_vds} {
        set line [string map [list KEY $key] {^\s+KEY\s+\{.*$}]
        lappend out [outcome $key-low $line "    $key {-0.01 1.8 0.1}"] [outcome $key-least $line "    $key {0 1.8 0.1}"] \
            [outcome $key-high $line "    $key {0.1 1.81 0.1}"] [outcome $key-most $line "    $key {0.1 1.8 0.1}"]
        lappend want [failure $key-low [at $line] "grid $key -0.01 is outside 0 to 1.8"] ok \
            [failure $key-high [at $line] "grid $key 1.81 is outside 0 to 1.8"] ok
    }
    expr {$out eq $want ? 1 : [list $out $want]}
} 1
set vgs_line {^\s+vgs\s+\{.*$}
test spec-grid-order {a grid with start equal to stop, or a step of 0, fails} {
    set line $vgs_line
    list [outcome vgs-point $line "    vgs {0.6 0.6 0.1}"] [outcome vgs-zero $line "    vgs {0 1.8 0}"]
} [list [failure vgs-point [at $vgs_line] "grid vgs start 0.6 is not below stop 0.6"] \
        [failure vgs-zero [at $vgs_line] "grid vgs step 0 is not above 0"]]
test spec-grid-points {a grid of 100001 points fails; 100000 reads} {
    set line {^\s+noise_vds\s.*$}
    list [outcome points-many $line "    noise_vds {0 1 0.00001}"] [outcome points-most $line "    noise_vds {0 0.99999 0.00001}"]
} [list [failure points-many [at {^\s+noise_vds\s}] "grid noise_vds: range {0 1 0.00001}: 100001 points, more than 100000"] ok]

# --- mismatch ---
set w_line {^\s+w\s+\{.*$}
test spec-mismatch-w {w 0.419 and 100.1 fail; 0.42 and 100 read; w that falls back fails} {
    list [outcome mw-low $w_line "    w {0.419 1}"] [outcome mw-least $w_line "    w {0.42 1}"] \
        [outcome mw-high $w_line "    w {1 100.1}"] [outcome mw-most $w_line "    w {1 100}"] \
        [outcome mw-back $w_line "    w {0.42 2 1}"]
} [list [failure mw-low [at $w_line] "mismatch w 0.419 is outside 0.42 to 100"] ok \
        [failure mw-high [at $w_line] "mismatch w 100.1 is outside 0.42 to 100"] ok \
        [failure mw-back [at $w_line] "mismatch w 1 follows 2; the values must ascend"]]
test spec-mismatch-samples {samples 1, 1001 and 2.5 fail; 2 and 1000 read} {
    set line {^\s+samples\s.*$}
    list [outcome ms-low $line "    samples 1"] [outcome ms-least $line "    samples 2"] \
        [outcome ms-high $line "    samples 1001"] [outcome ms-most $line "    samples 1000"] \
        [outcome ms-half $line "    samples 2.5"]
} [list [failure ms-low [at {^\s+samples\s}] "mismatch samples 1 is outside 2 to 1000"] ok \
        [failure ms-high [at {^\s+samples\s}] "mismatch samples 1001 is outside 2 to 1000"] ok \
        [failure ms-half [at {^\s+samples\s}] "mismatch samples '2.5' is not a non-negative integer"]]
test spec-mismatch-seed {seed -1 and 1.5 fail; 0 reads} {
    set line {^\s+seed\s.*$}
    list [outcome seed-low $line "    seed -1"] [outcome seed-least $line "    seed 0"] [outcome seed-half $line "    seed 1.5"]
} [list [failure seed-low [at {^\s+seed\s}] "mismatch seed '-1' is not a non-negative integer"] ok \
        [failure seed-half [at {^\s+seed\s}] "mismatch seed '1.5' is not a non-negative integer"]]
test spec-mismatch-bias {mismatch vgs and vds -0.01 and 1.81 fail; 0 and 1.8 read} {
    set out {}
    set want {}
    foreach key {vgs vds} {
        set line "^\\s+$key\\s+0\\.6\$"
        lappend out [outcome m$key-low $line "    $key -0.01"] [outcome m$key-least $line "    $key 0"] \
            [outcome m$key-high $line "    $key 1.81"] [outcome m$key-most $line "    $key 1.8"]
        lappend want [failure m$key-low [at $line] "mismatch $key -0.01 is outside 0 to 1.8"] ok \
            [failure m$key-high [at $line] "mismatch $key 1.81 is outside 0 to 1.8"] ok
    }
    expr {$out eq $want ? 1 : [list $out $want]}
} 1

# --- range ---
test range-negative {a grid from a negative start rounds to the same strings} {
    ::hodal::spec::range {-0.2 0.4 0.1}
} {-0.2 -0.1 0 0.1 0.2 0.3 0.4}
test range-inclusive {the stop is kept when the sum falls just short of it} {
    list [::hodal::spec::range {0 0.3 0.1}] [::hodal::spec::range {0.1 0.3 0.1}] [::hodal::spec::range {0 0 0.1}]
} {{0 0.1 0.2 0.3} {0.1 0.2 0.3} 0}
test range-count {the committed vgs grid has 73 points, from 0 to 1.8} {
    set v [::hodal::spec::range {0 1.8 0.025}]
    list [llength $v] [lindex $v 1] [lindex $v 41] [lindex $v end]
} {73 0.025 1.025 1.8}
test range-bad {a step of 0, a reversed grid, a bad number and too many points fail} {
    list [lindex [err {::hodal::spec::range {0 1 0}}] 0] [lindex [err {::hodal::spec::range {1 0 0.1}}] 0] \
        [lindex [err {::hodal::spec::range {0 1 nan}}] 0] [err {::hodal::spec::range {0 1 0.000001}}] \
        [llength [::hodal::spec::range {0 0.99999 0.00001}]]
} {HODAL HODAL HODAL {HODAL {range {0 1 0.000001}: 1000001 points, more than 100000}} 100000}

# --- against the locked limits ---
set vstep_line {^\s+vstep\s.*$}
test limits-committed {the committed spec agrees with the locked limits} {
    ::hodal::spec::against_limits [::hodal::spec::read $good] $locked
} {}
test limits-max-edge {a tpd target of 610 is looser than the 600 limit; 600 is not} {
    list [problems tpd610 $tpd_line "    tpd {max 610}"] [problems tpd600 $tpd_line "    tpd {max 600}"]
} {{{target tpd max 610 is looser than the limit's max 600}} {}}
test limits-min-edge {a cal_range target of min -0.1 is looser than the 0 limit; 0 and 0.1 are not} {
    list [problems cal-low $vstep_line "    vstep {max 2.7}\n    cal_range {min -0.1}"] \
        [problems cal-zero $vstep_line "    vstep {max 2.7}\n    cal_range {min 0}"] \
        [problems cal-high $vstep_line "    vstep {max 2.7}\n    cal_range {min 0.1}"]
} {{{target cal_range min -0.1 is looser than the limit's min 0}} {} {}}
test limits-no-bar {a min target whose limit has only a max is a problem} {
    problems tpdmin $tpd_line "    tpd {min 100}"
} {{target tpd min 100: the limit tpd has no min bar}}
test limits-corner {a corner with a wrong temperature, process or vdd, and a corner the limits lack, are problems} {
    list [problems wrongtemp $ss_line [ss temp -39]] [problems wrongprocess $ss_line [ss process ff]] \
        [problems wrongvdd $ss_line [ss vdd 1.0]] [problems nocorner $ss_line "    ss_0v8_m40 {process ss vdd 0.8 temp -40}"]
} {{{corner ss_0v9_m40 temp -39 differs from the limits' -40}} {{corner ss_0v9_m40 process ff differs from the limits' ss}} {{corner ss_0v9_m40 vdd 1.0 differs from the limits' 0.9}} {{corner ss_0v8_m40 is not a [[corner]] of the limits}}}
test limits-conditions {conditions vdd other than the limits' tt fails} {
    problems cvdd $vdd_line "    vdd 1.1"
} {{conditions vdd 1.1 differs from the limits' corner tt vdd 1.0}}
test limits-no-row {a target with no [[spec]] of its name is a problem} {
    set p [edit $locked spec-novstep.toml {^name = "vstep"$} {name = "vstep_other"}]
    ::hodal::spec::against_limits [::hodal::spec::read $good] $p
} {{target vstep has no [[spec]] of that name in the limits}}
test limits-no-tt {limits without a corner named tt give a problem for the corner and for the conditions} {
    set p [edit $locked spec-nott.toml {^name = "tt"$} {name = "tt_typical"}]
    ::hodal::spec::against_limits [::hodal::spec::read $good] $p
} {{corner tt is not a [[corner]] of the limits} {conditions vdd 1.0: the limits have no corner named tt}}
test limits-garbled {a garbled limits file fails and names the file} {
    set p [put spec-garbled.toml "\[\[spec\]\nname = \n"]
    set r [err {::hodal::spec::against_limits [::hodal::spec::read $good] $p}]
    list [lindex $r 0] [string match "$p: cannot read the limits (*)" [lindex $r 1]]
} {HODAL 1}
test limits-missing {a missing limits file fails} {
    set p [file join $tmp spec-none.toml]
    set r [err {::hodal::spec::against_limits [::hodal::spec::read $good] $p}]
    list [lindex $r 0] [string match "$p: cannot read the limits (*)" [lindex $r 1]]
} {HODAL 1}
test limits-no-python {no python3 on the search path fails, never passes} {
    set saved $::env(PATH)
    set empty [file join $tmp spec-empty-path]
    file mkdir $empty
    set spec [::hodal::spec::read $good]
    try {
        set ::env(PATH) $empty
        set r [err {::hodal::spec::against_limits $spec $locked}]
    } finally {
        set ::env(PATH) $saved
    }
    list [lindex $r 0] [string match "$locked: cannot run python3 to read the limits (*)" [lindex $r 1]]
} {HODAL 1}
test limits-bar-not-number {a bar that is no number fails} {
    set p [edit $locked spec-badbar.toml {^(name = "tpd"\n.*\n)max = 600$} {\1max = "six hundred"}]
    err {::hodal::spec::against_limits [::hodal::spec::read $good] $p}
} [list HODAL "[file join $tmp spec-badbar.toml]: \[\[spec\]\] tpd max 'six hundred' is not a number"]
test limits-empty {a limits file with no corners or rows fails} {
    set p [put spec-empty.toml "kind = \"analog\"\n"]
    err {::hodal::spec::against_limits [::hodal::spec::read $good] $p}
} [list HODAL "[file join $tmp spec-empty.toml]: no \[\[corner\]\] entries"]

cleanupTests
