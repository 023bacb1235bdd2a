# Tests of the ngspice runner, the device tables and the look-ups.
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root lib hodal device.tcl]

set tmp [file join $root build tests unit lut]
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
proc near {a b tol} { expr {abs($a / $b - 1) <= $tol} }
# each compared figure is printed, for the accuracy table of the tool's page
proc show {what a b} { puts [format "compare %-34s table %-12.5g second %-12.5g %+.2f%%" $what $a $b [expr {100 * ($a / $b - 1)}]] }
proc quiet {line} {}

set spec [::hodal::spec::read [file join $root spec tbstal.spec]]
set kit [file join $env(PDK_ROOT) sky130A libs.tech ngspice]
set cores [exec getconf _NPROCESSORS_ONLN]

# The tables at tt, as the tool builds them (kept when up to date).
set out [file join $root build lut]
puts "building the tt tables in build/lut on $cores runs"
::hodal::lut::build $spec $out tt {nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} $cores quiet
::hodal::device::init $spec $out 1

# A small grid for the tests that build tables of their own.
set small $spec
dict set small tables [dict create nfet_01v8_lvt {l {0.15} vbs {0 0 0.1}}]
dict set small grid vgs {0 1.8 0.1}
dict set small grid vds {0.1 1.8 0.1}
dict set small grid noise_vgs {0 1.8 0.6}
dict set small grid noise_vds {0.1 1.8 0.85}
dict set small mismatch w {1}
dict set small mismatch samples 5

# --- the second simulation: the kit's whole library, one operating point, AC and noise runs ---
# points {name device l vgs vds vbs}; grid points and points between grid points
set points {
    n1  nfet_01v8     0.15 0.6    0.5   0
    n2  nfet_01v8     0.15 0.6    0.5   0.2
    n3  nfet_01v8     1.0  1.0    1.0   0
    l1  nfet_01v8_lvt 0.15 0.5    0.5   0
    p1  pfet_01v8_lvt 0.35 0.7    0.5   0
    bn1 nfet_01v8     0.15 0.6125 0.525 0.15
    bn2 nfet_01v8     0.5  0.4375 0.275 -0.05
    bp1 pfet_01v8_lvt 0.35 0.6375 0.325 0
}
# drain load of the noise runs, noiseless; at 10 GHz the flicker part is under 1% of the thermal one
set rload 1000.0
proc direct_deck {} {
    global points kit spec rload
    set deck "* second simulation of table points\n.lib \"[file join $kit sky130.lib.spice]\" tt\n[::hodal::lut::one_thread].temp 27\n"
    set ops {}
    foreach {name device l vgs vds vbs} $points {
        set s [::hodal::lut::sign $device]
        append deck "X$name d$name g$name 0 b$name sky130_fd_pr__$device w=1 l=$l nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        append deck "VD$name d$name 0 DC [expr {$s * $vds}]\nVG$name g$name 0 DC [expr {$s * $vgs}]\nVB$name b$name 0 [expr {$s * $vbs}]\n"
        foreach q {id gm gds gmbs vth} { lappend ops "@m.x$name.msky130_fd_pr__$device\[$q\]" }
    }
    # noise: the same finger with its drain fed through the load
    foreach {name device l vgs vds vbs} {n3 nfet_01v8 1.0 1.0 1.0 0 p1 pfet_01v8_lvt 0.35 0.7 0.5 0} {
        set s [::hodal::lut::sign $device]
        set id [dict get [::hodal::device::at $device tt $l $vgs $vds $vbs] id]
        append deck "XN$name m$name h$name 0 0 sky130_fd_pr__$device w=1 l=$l nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58\n"
        append deck "RN$name m$name t$name $rload noisy=0\nVT$name t$name 0 [expr {$s * ($vds + $id * $rload)}]\nVH$name h$name 0 DC [expr {$s * $vgs}] AC 1\n"
    }
    append deck ".control\nop\n"
    foreach v $ops { append deck "print $v\n" }
    append deck "print v(mn3) v(mp1)\n"
    set names {}
    foreach {name device l vgs vds vbs} $points { lappend names $name }
    append deck "ac lin 1 1e6 1e6\n"
    foreach n {n1 p1 n3} { append deck "alter VD$n ac = 1\n" }
    append deck "ac lin 1 1e6 1e6\n"
    foreach n {n1 p1 n3} { append deck "let ac_vd_ig_$n = abs(imag(i(VG$n)))/(2*pi*1e6)\nlet ac_vd_id_$n = abs(imag(i(VD$n)))/(2*pi*1e6)\nprint ac_vd_ig_$n ac_vd_id_$n\n" }
    foreach n {n1 p1 n3} { append deck "alter VD$n ac = 0\nalter VG$n ac = 1\n" }
    append deck "ac lin 1 1e6 1e6\n"
    foreach n {n1 p1 n3} { append deck "let ac_vg_ig_$n = abs(imag(i(VG$n)))/(2*pi*1e6)\nprint ac_vg_ig_$n\n" }
    foreach n {n3 p1} {
        append deck "noise v(m$n) VH$n lin 1 1e10 1e10 1\nlet noise_$n = onoise_spectrum\nprint noise_$n\ndestroy all\n"
    }
    append deck "echo hodal-done\n.endc\n.end\n"
    return $deck
}
set second [::hodal::ngspice::values [::hodal::ngspice::run [file join $tmp second] [direct_deck]]]
proc op {name device q} { expr {abs([dict get $::second "@m.x$name.msky130_fd_pr__$device\[$q\]"])} }
proc second {key} {
    foreach k [list $key "$key\[0\]"] { if {[dict exists $::second $k]} { return [dict get $::second $k] } }
    error "no '$key' in the second simulation's output"
}

# --- table points against the second simulation ---
test lut-grid-point {a grid point of each kind of device is within 1% of a direct operating point (id gm gds gmb vth)} -body {
    set bad {}
    foreach {name device l vgs vds vbs} [lrange $points 0 29] {
        set t [::hodal::device::at $device tt $l $vgs $vds $vbs]
        foreach {q s} {id id gm gm gds gds gmb gmbs vth vth} {
            show "$name $q" [dict get $t $q] [op $name $device $s]
            if {![near [dict get $t $q] [op $name $device $s] 0.01]} { lappend bad "$name $q [dict get $t $q] [op $name $device $s]" }
        }
    }
    set bad
} -result {}

test lut-between-points {a point between VGS, VDS and vbs grid points is within 3% of a direct operating point (id gm)} -body {
    set bad {}
    foreach {name device l vgs vds vbs} [lrange $points 30 end] {
        set t [::hodal::device::at $device tt $l $vgs $vds $vbs]
        foreach q {id gm} {
            show "$name $q" [dict get $t $q] [op $name $device $q]
            if {![near [dict get $t $q] [op $name $device $q] 0.03]} { lappend bad "$name $q [dict get $t $q] [op $name $device $q]" }
        }
    }
    set bad
} -result {}

test lut-caps-ac {the table's cgg, cgd and cdd are within 2% of an AC analysis of the same finger} -body {
    set bad {}
    foreach {n device l vgs vds} {n1 nfet_01v8 0.15 0.6 0.5 p1 pfet_01v8_lvt 0.35 0.7 0.5 n3 nfet_01v8 1.0 1.0 1.0} {
        set t [::hodal::device::at $device tt $l $vgs $vds 0]
        foreach {q key} [list cgg ac_vg_ig_$n cgd ac_vd_ig_$n cdd ac_vd_id_$n] {
            show "$n $q (AC)" [dict get $t $q] [second $key]
            if {[dict get $t $q] <= 0 || ![near [dict get $t $q] [second $key] 0.02]} { lappend bad "$n $q [dict get $t $q] [second $key]" }
        }
    }
    set bad
} -result {}

test lut-noise-second {the thermal density agrees within 3% with the output noise of the finger on a noiseless 1 kOhm load} -body {
    set bad {}
    foreach {n device l vgs vds} {n3 nfet_01v8 1.0 1.0 1.0 p1 pfet_01v8_lvt 0.35 0.7 0.5} {
        set t [::hodal::device::at $device tt $l $vgs $vds 0]
        set sid [::hodal::device::sid $device tt $l $vgs $vds 0]
        # output density = sid R^2 / ((1 + gds R)^2 + (w R cdd)^2)
        set a [expr {1 + [dict get $t gds] * $rload}]
        set b [expr {2 * acos(-1) * 1e10 * $rload * [dict get $t cdd]}]
        set vn [second noise_$n]
        set estimate [expr {$vn * $vn * ($a * $a + $b * $b) / ($rload * $rload)}]
        show "$n sid (loaded finger)" $sid $estimate
        if {![near $sid $estimate 0.03]} { lappend bad "$n $sid $estimate" }
    }
    set bad
} -result {}

# --- mismatch against the kit's Pelgrom coefficient ---
proc slope {device} {
    set f [open [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr spice sky130_fd_pr__${device}__mismatch.corner.spice]]
    set text [read $f]; close $f
    if {![regexp "\\.param sky130_fd_pr__${device}__vth0_slope=(\\S+)" $text -> v]} { error "no vth0 slope for $device" }
    return $v
}
test lut-mismatch-hand {sigma of vth at W 8 L 1 is within 30% of the kit's vth0 slope over sqrt(W L) (40 samples: about 11% sampling error)} -body {
    set bad {}
    foreach device {nfet_01v8 nfet_01v8_lvt pfet_01v8_lvt} {
        set hand [expr {1000 * [slope $device] / sqrt(8 * 1.0)}]
        set t [dict get [::hodal::device::mismatch $device tt 8 1.0] sigma_vth_mv]
        show "$device sigma_vth W 8 L 1 (hand)" $t $hand
        if {![near $t $hand 0.30]} { lappend bad "$device $t $hand" }
    }
    set bad
} -result {}

test lut-mismatch-area {sigma of vth falls with area: W 1 against W 8 at L 1.0, both orders of the look-up} -body {
    set a [dict get [::hodal::device::mismatch nfet_01v8 tt 8 1.0] sigma_vth_mv]
    set b [dict get [::hodal::device::mismatch nfet_01v8 tt 1 1.0] sigma_vth_mv]
    set c [dict get [::hodal::device::mismatch nfet_01v8 tt 8 1.0] sigma_vth_mv]
    list [expr {$b > 2 * $a}] [expr {$a == $c}]
} -result {1 1}

test lut-mismatch-between {a width between grid widths lies between the widths' sigmas} -body {
    set a [dict get [::hodal::device::mismatch nfet_01v8 tt 2 0.5] sigma_vth_mv]
    set m [dict get [::hodal::device::mismatch nfet_01v8 tt 3 0.5] sigma_vth_mv]
    set b [dict get [::hodal::device::mismatch nfet_01v8 tt 4 0.5] sigma_vth_mv]
    expr {$m < $a && $m > $b}
} -result 1

# --- by sense ---
test lut-gmid-weak {gm/ID is above 20 /V in weak inversion (250 mV below vth)} -body {
    set bad {}
    foreach {device l} {nfet_01v8 0.5 nfet_01v8_lvt 0.5 pfet_01v8_lvt 0.5} {
        set vth [dict get [::hodal::device::at $device tt $l 0.6 0.5] vth]
        set g [dict get [::hodal::device::at $device tt $l [expr {round(($vth - 0.25) / 0.025) * 0.025}] 0.5] gmid]
        if {$g <= 20} { lappend bad "$device $g" }
    }
    set bad
} -result {}

test lut-gmid-strong {gm/ID is below 10 /V in strong inversion (VGS 1.2 V)} -body {
    set bad {}
    foreach {device l} {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8_lvt 0.35} {
        set g [dict get [::hodal::device::at $device tt $l 1.2 0.9] gmid]
        if {$g >= 10} { lappend bad "$device $g" }
    }
    set bad
} -result {}

test lut-sense-body {forward body bias lowers vth and raises the current} -body {
    set a [::hodal::device::at nfet_01v8 tt 0.15 0.6 0.5 0]
    set b [::hodal::device::at nfet_01v8 tt 0.15 0.6 0.5 0.2]
    list [expr {[dict get $b vth] < [dict get $a vth]}] [expr {[dict get $b id] > [dict get $a id]}]
} -result {1 1}

# --- gm/ID look-ups ---
test lut-gmid-roundtrip {the VGS found for gm/ID 15 gives gm/ID 15 within 0.1%, and the width carries the current} -body {
    set d [::hodal::device::size nfet_01v8 tt 0.15 15 20e-6 0.5 0]
    set at [::hodal::device::at nfet_01v8 tt 0.15 [dict get $d vgs] 0.5 0]
    list [near [dict get $at gmid] 15 0.001] [near [expr {[dict get $at id] * [dict get $d w]}] 20e-6 1e-9] [dict get $d fingers]
} -result {1 1 4}

test lut-gmid-sense {a higher gm/ID asks for a lower VGS and a wider device} -body {
    set a [::hodal::device::size nfet_01v8_lvt tt 0.15 10 20e-6 0.5]
    set b [::hodal::device::size nfet_01v8_lvt tt 0.15 18 20e-6 0.5]
    list [expr {[dict get $b vgs] < [dict get $a vgs]}] [expr {[dict get $b w] > [dict get $a w]}]
} -result {1 1}

test lut-crossing-falling {the crossing of a falling gm/ID list} -body {
    list [::hodal::device::crossing {30 25 20 10 5} 15] [::hodal::device::crossing {30 25 20 10 5} 22]
} -result {2 1}

test lut-crossing-rising-then-falling {the crossing on the strong-inversion side when gm/ID first rises} -body {
    ::hodal::device::crossing {10 20 30 25 5} 15
} -result 3

test lut-crossing-none {no crossing in a rising list or above its top} -body {
    list [::hodal::device::crossing {5 10 20} 15] [::hodal::device::crossing {30 25 20} 40]
} -result {-1 -1}

test lut-enclosing {enclosing grid points, on a point and at both ends} -body {
    list [::hodal::device::enclosing {-0.2 -0.1 0 0.1} -0.15] [::hodal::device::enclosing {-0.2 -0.1 0 0.1} 0] \
        [::hodal::device::enclosing {-0.2 -0.1 0 0.1} -0.2] [::hodal::device::enclosing {-0.2 -0.1 0 0.1} 0.1]
} -result {{-0.2 -0.1} {0 0} {-0.2 -0.2} {0.1 0.1}}

# --- look-ups outside the grid ---
foreach {name script message} {
    vgs-high   {::hodal::device::at nfet_01v8 tt 0.15 1.85 0.5}    {vgs 1.85 outside the table's 0 to 1.8}
    vds-low    {::hodal::device::at nfet_01v8 tt 0.15 0.6 0.02}    {vds 0.02 outside the table's 0.05 to 1.8}
    vbs-high   {::hodal::device::at nfet_01v8 tt 0.15 0.6 0.5 0.45} {vbs 0.45 outside the table's -0.2 to 0.4}
    vbs-lvt    {::hodal::device::at nfet_01v8_lvt tt 0.15 0.6 0.5 0.1} {vbs 0.1 outside the table's 0 to 0}
    l-between  {::hodal::device::at nfet_01v8 tt 0.165 0.6 0.5}    {L 0.165 is not one of the table's lengths (0.15 0.18 0.25 0.35 0.5 1.0)}
    l-short    {::hodal::device::at pfet_01v8_lvt tt 0.15 0.6 0.5} {L 0.15 is not one of the table's lengths (0.35 0.5 1.0)}
    noise-vds  {::hodal::device::sid nfet_01v8 tt 0.15 0.6 0.05}   {vds 0.05 outside the table's 0.1 to 1.8}
    w-wide     {::hodal::device::mismatch nfet_01v8 tt 9 0.5}      {W 9 outside the table's 0.42 to 8}
    gmid-high  {::hodal::device::vgs_for_gmid nfet_01v8 tt 0.15 40 0.5} {gm/ID 40 /V is above the table's highest}
    gmid-low   {::hodal::device::vgs_for_gmid nfet_01v8 tt 0.15 1 0.5}  {gm/ID 1 /V is below the table's lowest}
    gmid-zero  {::hodal::device::vgs_for_gmid nfet_01v8 tt 0.15 0 0.5}  {gm/ID '0' is not a positive number}
    vgs-text   {::hodal::device::at nfet_01v8 tt 0.15 high 0.5}    {vgs 'high' is not a number}
    corner     {::hodal::device::at nfet_01v8 ss_1v1_m40 0.15 0.6 0.5} {corner 'ss_1v1_m40' is not in the spec}
    device     {::hodal::device::at nfet_nokit tt 0.15 0.6 0.5}    {device 'nfet_nokit' has no table in the spec}
} {
    test lut-outside-$name "a look-up outside the tables fails: $name" -body {
        lassign [err $script] code msg
        list $code [expr {[string first $message $msg] >= 0 ? "found" : $msg}]
    } -result {HODAL found}
}

test lut-edge-inside {look-ups on the grid's edges are answered} -body {
    list [string is double [dict get [::hodal::device::at nfet_01v8 tt 0.15 1.8 0.05 0.4] id]] \
        [string is double [dict get [::hodal::device::at nfet_01v8 tt 0.15 0 1.8 -0.2] id]]
} -result {1 1}

test lut-edge-past {look-ups just past the grid's edges fail} -body {
    lmap script {
        {::hodal::device::at nfet_01v8 tt 0.15 1.8001 0.5}
        {::hodal::device::at nfet_01v8 tt 0.15 0.6 0.0499}
        {::hodal::device::at nfet_01v8 tt 0.15 0.6 0.5 0.4001}
        {::hodal::device::at nfet_01v8 tt 0.15 -0.0001 0.5}
    } { lindex [err $script] 0 }
} -result {HODAL HODAL HODAL HODAL}

# --- the same spec and grid give the same bytes; the cache ---
proc files_of {dir} {
    set d {}
    foreach f [lsort [exec find $dir -type f]] {
        set h [open $f rb]; dict set d [string range $f [string length $dir] end] [read $h]; close $h
    }
    return $d
}
test lut-same-bytes {two builds of the same spec and grid into two folders hold the same bytes} -body {
    set a [file join $tmp same-a]
    set b [file join $tmp same-b]
    ::hodal::lut::build $small $a {tt} {nfet_01v8_lvt} 4 quiet
    ::hodal::lut::build $small $b {tt} {nfet_01v8_lvt} 4 quiet
    set fa [files_of $a]
    set fb [files_of $b]
    list [lsort [dict keys $fa]] [expr {$fa eq $fb}]
} -result {{/tt/nfet_01v8_lvt/L0.15_vbs0.tab /tt/nfet_01v8_lvt/mismatch.tab /tt/nfet_01v8_lvt/table} 1}

test lut-cache-kept {a second build of an unchanged table builds nothing} -body {
    ::hodal::lut::build $small [file join $tmp same-a] {tt} {nfet_01v8_lvt} 4 quiet
} -result {}

test lut-cache-grid {a changed grid rebuilds the table} -body {
    set s2 $small
    dict set s2 grid vds {0.1 1.8 0.05}
    set built [::hodal::lut::build $s2 [file join $tmp same-a] {tt} {nfet_01v8_lvt} 4 quiet]
    list $built [::hodal::lut::current [file join $tmp same-a] $small tt nfet_01v8_lvt]
} -result {{{tt nfet_01v8_lvt}} 0}

test lut-cache-corner {another corner has another key} -body {
    expr {[::hodal::lut::key $small tt nfet_01v8_lvt] ne [::hodal::lut::key $small ss_0v9_m40 nfet_01v8_lvt]}
} -result 1

# --- one build a tree at a time ---
proc lines_into {var line} { lappend ::$var $line }
test lut-lock-wait {a second build while the first runs waits for it and builds nothing} -body {
    set dir [file join $tmp lock-wait]
    set driver [put lock-driver.tcl "source [list [file join $root lib hodal device.tcl]]\n::hodal::lut::build [list $small] [list $dir] tt nfet_01v8_lvt 2 {apply {{l} {}}}\n"]
    set pid [exec tclsh $driver &]
    for {set n 0} {$n < 400 && ![file exists [file join $dir .lock]]} {incr n} { after 25 }
    set ::heard {}
    set built [::hodal::lut::build $small $dir tt nfet_01v8_lvt 2 {lines_into heard}]
    list $built [string match "lut: waiting for process $pid,*" [lindex $::heard 0]] \
        [::hodal::lut::current $dir $small tt nfet_01v8_lvt] [file exists [file join $dir .lock]]
} -result {{} 1 1 0}

test lut-lock-stale {a lock left by a process that has ended is taken over} -body {
    set dir [file join $tmp lock-stale]
    file mkdir $dir
    set gone [exec sh -c {echo $$}]
    put lock-stale/.lock "$gone\n"
    set built [::hodal::lut::build $small $dir tt nfet_01v8_lvt 2 quiet]
    list $built [file exists [file join $dir .lock]]
} -result {{{tt nfet_01v8_lvt}} 0}

test lut-lock-timeout {a build that waits out its count fails with one line and leaves the holder's folder and lock} -body {
    set dir [file join $tmp lock-timeout]
    set holder [exec sleep 30 &]
    put lock-timeout/.lock "$holder\n"
    put lock-timeout/tt/kept "a table of the holder"
    set keep $::hodal::lut::lock_waits
    set ::hodal::lut::lock_waits 2
    lassign [err {::hodal::lut::build $small $dir tt nfet_01v8_lvt 2 quiet}] code msg
    set ::hodal::lut::lock_waits $keep
    exec kill $holder
    list $code [string match "lut: * is still locked by process $holder after 2 waits*" $msg] \
        [file exists [file join $dir .lock]] [file exists [file join $dir tt kept]]
} -result {HODAL 1 1 1}

test lut-lock-garbled {a lock that holds no process id fails with one line and builds nothing} -body {
    set dir [file join $tmp lock-garbled]
    put lock-garbled/.lock "half a line"
    lassign [err {::hodal::lut::build $small $dir tt nfet_01v8_lvt 2 quiet}] code msg
    list $code [string match "lut: *.lock holds no process id*" $msg] [llength [split $msg \n]] \
        [file exists [file join $dir tt]] [file exists [file join $dir .lock]]
} -result {HODAL 1 1 0 1}

test lut-lock-empty {a lock that stays empty past its waits fails with one line and builds nothing} -body {
    set dir [file join $tmp lock-empty]
    put lock-empty/.lock ""
    set keep $::hodal::lut::empty_waits
    set ::hodal::lut::empty_waits 1
    lassign [err {::hodal::lut::build $small $dir tt nfet_01v8_lvt 2 quiet}] code msg
    set ::hodal::lut::empty_waits $keep
    list $code [string match "lut: *.lock has held no process id for 1 waits*" $msg] \
        [file exists [file join $dir tt]] [file exists [file join $dir .lock]]
} -result {HODAL 1 0 1}

test lut-lock-empty-filled {a lock that gets its process id while the build waits is waited for} -body {
    set dir [file join $tmp lock-filled]
    put lock-filled/.lock ""
    set holder [exec sleep 30 &]
    exec sh -c "sleep 1.5; echo $holder > [file join $dir .lock]" &
    set keep [list $::hodal::lut::empty_waits $::hodal::lut::lock_waits]
    set ::hodal::lut::empty_waits 3
    set ::hodal::lut::lock_waits 5
    set ::heard {}
    lassign [err {::hodal::lut::build $small $dir tt nfet_01v8_lvt 2 {lines_into heard}}] code msg
    lassign $keep ::hodal::lut::empty_waits ::hodal::lut::lock_waits
    exec kill $holder
    list $code [string match "lut: * is still locked by process $holder after 5 waits*" $msg] \
        [string match "lut: waiting for process $holder,*" [lindex $::heard 0]]
} -result {HODAL 1 1}

# --- the runner's errors ---
test lut-no-ngspice {a missing ngspice fails with one line and writes nothing} -body {
    set keep $::hodal::ngspice::program
    set ::hodal::ngspice::program no-such-ngspice
    set dir [file join $tmp none]
    set r [err {::hodal::lut::build $small $dir {tt} {nfet_01v8_lvt} 2 quiet}]
    set ::hodal::ngspice::program $keep
    list {*}$r [file exists $dir]
} -result {HODAL {ngspice: 'no-such-ngspice' is not on the PATH} 0}

test lut-deck-error {a deck that ngspice rejects fails naming the output line} -body {
    lassign [err {::hodal::ngspice::run [file join $tmp bad] "* bad\nX1 a b nosuchcell\n.control\nop\necho hodal-done\n.endc\n.end\n"}] code msg
    list $code [regexp {^ngspice: .*run.out:[0-9]+: } $msg]
} -result {HODAL 1}

test lut-no-done {a run that stops before its end fails} -body {
    lassign [err {::hodal::ngspice::run [file join $tmp early] "* early\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nprint v(a)\n.endc\n.end\n"}] code msg
    list $code [string match "*stopped before its end*" $msg]
} -result {HODAL 1}

proc fake {name body} {
    set p [put $name "#!/bin/sh\n$body\n"]
    file attributes $p -permissions 0755
    return $p
}
test lut-empty-output {an ngspice that prints nothing fails} -body {
    set keep $::hodal::ngspice::program
    set ::hodal::ngspice::program [fake bin/quiet-ngspice "exit 0"]
    set r [err {::hodal::ngspice::run [file join $tmp empty] "* any\n.end\n"}]
    set ::hodal::ngspice::program $keep
    list [lindex $r 0] [string match "*empty output" [lindex $r 1]]
} -result {HODAL 1}

test lut-exit-status {a run that exits non-zero fails even with its done mark printed} -body {
    set keep $::hodal::ngspice::program
    set ::hodal::ngspice::program [fake bin/failing-ngspice "echo hodal-done\nexit 3"]
    set r [err {::hodal::ngspice::run [file join $tmp status] "* any\n.end\n"}]
    set ::hodal::ngspice::program $keep
    list [lindex $r 0] [string match "*exit status 3" [lindex $r 1]]
} -result {HODAL 1}

test lut-pool-failure {a failing run in a pool of runs fails the pool after all have ended} -body {
    set keep $::hodal::ngspice::program
    set ::hodal::ngspice::program [fake bin/half-ngspice {case "$2" in *bad*) echo partial; exit 2 ;; esac; echo hodal-done}]
    set jobs [list [list [file join $tmp pool good1] "* a\n" a] [list [file join $tmp pool bad] "* b\n" b] [list [file join $tmp pool good2] "* c\n" c]]
    set lines {}
    set r [err {::hodal::ngspice::pool 2 $jobs {lappend ::lines}}]
    set ::hodal::ngspice::program $keep
    list [lindex $r 0] [string match "*bad: exit status 2" [lindex $r 1]] [llength $::lines]
} -result {HODAL 1 3}

test lut-figure-missing {a figure missing from the output fails} -body {
    err {::hodal::ngspice::figures "a = 1\n" {a b} here}
} -result {HODAL {ngspice: here: figure 'b' missing from the output}}

test lut-figure-garbled {a figure that is not a number fails} -body {
    lindex [err {::hodal::ngspice::values "a = 1.0x\n"}] 0
} -result HODAL

test lut-wrdata-garbled {a wrdata file with a short row, a field that is no number or no rows fails} -body {
    list [lindex [err {::hodal::ngspice::wrdata [put w1 "a b\n1 2\n3\n"]}] 1] \
        [lindex [err {::hodal::ngspice::wrdata [put w2 "a b\n1 x\n"]}] 1] \
        [lindex [err {::hodal::ngspice::wrdata [put w3 "a b\n"]}] 1] \
        [lindex [err {::hodal::ngspice::wrdata [file join $tmp w4]}] 0]
} -result [list "ngspice: $tmp/w1:3: 1 fields where the header names 2" "ngspice: $tmp/w2:2: 'x' is not a number" "ngspice: $tmp/w3: no data rows" HODAL]

# a real slice run of the small grid, then its output spoiled
set slice_dir [file join $tmp slice]
::hodal::ngspice::run $slice_dir [::hodal::lut::slice_deck $small tt nfet_01v8_lvt 0.15 0]
proc spoil {from to} {
    set f [open [file join $::slice_dir run.out]]; set t [read $f]; close $f
    set f [open [file join $::slice_dir run.out] w]; puts -nonewline $f [string map [list $from $to] $t]; close $f
}
test lut-slice-good {the small slice's run reads} -body {
    string match "# hodal lut slice*" [::hodal::lut::slice_text $small tt nfet_01v8_lvt 0.15 0 $slice_dir]
} -result 1

test lut-slice-noise-garbled {a garbled noise line fails the slice} -body {
    spoil "noise 1 1 " "noise 1 1 x"
    lassign [err {::hodal::lut::slice_text $small tt nfet_01v8_lvt 0.15 0 $slice_dir}] code msg
    list $code [string match "*unparsed line 'noise 1 1 x*" $msg]
} -result {HODAL 1}

test lut-slice-noise-missing {a missing noise point fails the slice} -body {
    spoil "noise 1 1 x" "nose 1 1 "
    lassign [err {::hodal::lut::slice_text $small tt nfet_01v8_lvt 0.15 0 $slice_dir}] code msg
    list $code [string match "*noise point 1 1 missing" $msg]
} -result {HODAL 1}

test lut-slice-rows {a sweep with rows missing fails the slice} -body {
    set f [open [file join $slice_dir dc.txt]]; set t [split [string trimright [read $f] \n] \n]; close $f
    set f [open [file join $slice_dir dc.txt] w]; puts $f [join [lrange $t 0 end-1] \n]; close $f
    lassign [err {::hodal::lut::slice_text $small tt nfet_01v8_lvt 0.15 0 $slice_dir}] code msg
    list $code [string match "*rows where the grid has*" $msg]
} -result {HODAL 1}

test lut-table-garbled {a garbled table file fails its look-up} -body {
    set d [file join $tmp garbled]
    ::hodal::lut::build $small $d {tt} {nfet_01v8_lvt} 4 quiet
    set f [open [file join $d tt nfet_01v8_lvt L0.15_vbs0.tab] a]; puts $f "id \{"; close $f
    ::hodal::device::init $small $d 1
    set r [err {::hodal::device::at nfet_01v8_lvt tt 0.15 0.6 0.5}]
    ::hodal::device::init $spec $out 1
    list [lindex $r 0] [string match "*not a table file" [lindex $r 1]]
} -result {HODAL 1}

test lut-nokit {a kit that is not on this machine fails} -body {
    err {::hodal::lut::models nokit nfet_01v8 tt 0}
} -result {HODAL {lut: no ngspice models of kit 'nokit' under PDK_ROOT}}

test lut-model-missing {a device the kit's corner file does not name fails} -body {
    lassign [err {::hodal::lut::models sky130A nfet_nokit tt 0}] code msg
    list $code [string match "*no models of 'nfet_nokit'" $msg]
} -result {HODAL 1}

# --- the command ---
proc hodal {args} {
    set rc [catch {exec tclsh [file join $::root bin hodal] {*}$args 2>@1} out opts]
    set code [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}]
    # exec adds its own line to the output of a process that exits non-zero
    set lines [split [string trimright $out \n] \n]
    if {$rc && [lindex $lines end] eq "child process exited abnormally"} { set lines [lrange $lines 0 end-1] }
    return [list $code $lines]
}
foreach {name arguments message} {
    command   {size}                                        {hodal: unknown command 'size' (hodal help)}
    option    {lut --fast}                                  {hodal: unknown option '--fast' (hodal help)}
    no-l      {query nfet_01v8 --vgs 0.6 --vds 0.5}         {hodal: query needs --l}
    value     {query nfet_01v8 --l}                         {hodal: option --l needs a value}
    number    {query nfet_01v8 --l 0.15 --vgs 0.6v --vds 0.5} {hodal: --vgs '0.6v' is not a number}
    jobs      {lut -j 0}                                    {hodal: -j '0' is not a positive whole number}
    corner    {lut --corner ss_1v1_m40}                     {hodal: lut: corner 'ss_1v1_m40' is not in the spec}
} {
    test lut-cli-$name "the command answers bad input with one line and exit 1: $name" -body {
        hodal {*}$arguments
    } -result [list 1 [list $message]]
}

test lut-cli-spec {a garbled spec gives one line naming the file and line, and exit 1} -body {
    set f [open [file join $root spec tbstal.spec]]; set t [read $f]; close $f
    set p [put nokit.spec [string map {"kit sky130A" "kit nokit"} $t]]
    lassign [hodal lut --spec $p --out [file join $tmp cli]] code lines
    list $code [llength $lines] [string match "hodal: $p:*: *nokit*" [lindex $lines 0]] [file exists [file join $tmp cli]]
} -result {1 1 1 0}

test lut-cli-query {a query prints the quantities of the built table} -body {
    lassign [hodal query pfet_01v8_lvt --l 0.35 --vgs 0.7 --vds 0.5] code lines
    set t [::hodal::device::at pfet_01v8_lvt tt 0.35 0.7 0.5]
    set id [lindex [lsearch -inline -regexp $lines {^id }] 1]
    list $code [lindex $lines 0] [near $id [dict get $t id] 1e-4]
} -result {0 {pfet_01v8_lvt at tt, L 0.35 um} 1}

cleanupTests
