# Device tables from ngspice sweeps of the kit's models.

package require math::statistics
package require math::interpolate

set here [file dirname [file normalize [info script]]]
source [file join $here spec.tcl]
source [file join $here ngspice.tcl]

namespace eval ::hodal::lut {
    variable format 1
    variable source [file normalize [info script]]
    variable kinds {
        nfet_01v8     {type n}
        nfet_01v8_lvt {type n}
        pfet_01v8_lvt {type p}
    }
    # Drain and source diffusion length beside a finger (um), for the junction capacitances.
    variable diffusion 0.29
    # Frequency of the noise analysis; the channel's thermal part is read, which does not depend on it.
    variable noise_hz 1e9
    # a second build waits at most this many seconds for the first; all tables take some 140 s on one core
    variable lock_waits 1800
    # a builder writes its process id as soon as it has made the lock, so a lock still empty after
    # this many waits was left by a build that stopped in between
    variable empty_waits 5
    variable models_read
    variable hashes
}

proc ::hodal::lut::fail {msg} {
    return -code error -errorcode HODAL $msg
}

proc ::hodal::lut::sign {device} {
    variable kinds
    if {![dict exists $kinds $device]} { fail "lut: no table kind for device '$device'" }
    expr {[dict get $kinds $device type] eq "p" ? -1 : 1}
}

# The kit's ngspice folder.
proc ::hodal::lut::kit_dir {kit} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { fail "lut: PDK_ROOT is not set" }
    set dir [file join $::env(PDK_ROOT) $kit libs.tech ngspice]
    if {![file isdirectory $dir]} { fail "lut: no ngspice models of kit '$kit' under PDK_ROOT" }
    return $dir
}

proc ::hodal::lut::slurp {path} {
    if {[catch {open $path r} f]} { fail "lut: cannot read $path" }
    set text [read $f]
    close $f
    return $text
}

# Model lines for DEVICE at PROCESS, taken from the kit at run time: the global options and parameters
# of the kit's model list and the device's own corner and mismatch files. Loading the kit's whole
# library costs about 13 s a run, these lines about 0.05 s. Returns {text files}.
proc ::hodal::lut::models {kit device process mismatch} {
    variable models_read
    set id [list $kit $device $process $mismatch]
    if {[info exists models_read($id)]} { return $models_read($id) }
    set dir [kit_dir $kit]
    set all [file join $dir all.spice]
    set corner [file join $dir corners $process.spice]
    set text "* models: $device at $process\n.param mc_mm_switch=$mismatch\n.param mc_pr_switch=0\n"
    set files {}

    # options and parameters before the kit's first model include
    set seen 0
    foreach line [split [slurp $all] \n] {
        if {[regexp {^\s*\*\s*include all individual} $line]} { set seen 1; break }
        if {[regexp {^\.include\s+"([^"]+)"} $line -> rel]} {
            set abs [file normalize [file join $dir $rel]]
            lappend files $abs
            set line ".include \"$abs\""
        }
        append text $line \n
    }
    if {!$seen} { fail "lut: $all: the kit's model list has changed (no diode-model section found)" }

    # the device's corner and mismatch models
    set n 0
    foreach line [split [slurp $corner] \n] {
        if {[regexp "^\\.include\\s+\"(\[^\"\]*/sky130_fd_pr__${device}__\[^\"\]+)\"" $line -> rel]} {
            set abs [file normalize [file join $dir corners $rel]]
            lappend files $abs
            append text ".include \"$abs\"\n"
            incr n
        }
    }
    if {$n == 0} { fail "lut: $corner: no models of '$device'" }

    # the files those include, for the key
    for {set k 0} {$k < [llength $files]} {incr k} {
        set f [lindex $files $k]
        foreach line [split [slurp $f] \n] {
            if {[regexp {^\.include\s+"([^"]+)"} $line -> rel]} {
                set abs [file normalize [file join [file dirname $f] $rel]]
                if {$abs ni $files} { lappend files $abs }
            }
        }
    }
    set models_read($id) [list $text $files]
    return $models_read($id)
}

proc ::hodal::lut::fmt {v} { format %.6g $v }

# ngspice starts a second OpenMP thread whatever OMP_NUM_THREADS says, and eight parallel runs then
# took eleven times as long each; the option keeps every run to one thread.
proc ::hodal::lut::one_thread {} { return ".options num_threads=1\n" }

# The instance line of one finger.
proc ::hodal::lut::instance {name device w l} {
    variable diffusion
    set a [fmt [expr {$w * $diffusion}]]
    set p [fmt [expr {2 * ($w + $diffusion)}]]
    return "$name d g 0 b sky130_fd_pr__$device w=$w l=$l nf=1 ad=$a as=$a pd=$p ps=$p"
}

proc ::hodal::lut::grid_of {spec key} {
    ::hodal::spec::range [dict get $spec grid $key]
}

# The deck of one slice (device, L, vbs): a DC sweep over VGS and VDS and a noise loop.
proc ::hodal::lut::slice_deck {spec corner device l vbs} {
    variable noise_hz
    set s [sign $device]
    set c [dict get $spec corners $corner]
    lassign [models [dict get $spec kit] $device [dict get $c process] 0] models
    set fw [dict get $spec grid finger_w]
    lassign [dict get $spec grid vgs] g0 g1 gs
    lassign [dict get $spec grid vds] d0 d1 ds
    lassign [dict get $spec grid noise_vgs] ng0 ng1 ngs
    lassign [dict get $spec grid noise_vds] nd0 nd1 nds
    set nng [llength [grid_of $spec noise_vgs]]
    set nnd [llength [grid_of $spec noise_vds]]
    set m "m.xm1.msky130_fd_pr__$device"
    set vecs {}
    foreach q {id gm gds gmbs cgg cgd cdd cgdo cgso capbd vth} { lappend vecs "@$m\[$q\]" }

    set deck "* hodal lut: $device at $corner, L $l um, vbs $vbs V\n"
    append deck $models
    append deck [one_thread]
    append deck ".temp [dict get $c temp]\n"
    append deck [instance XM1 $device $fw $l] \n
    append deck "VD d 0 [fmt [expr {$s * $d0}]]\n"
    append deck "VG g 0 DC 0 AC 1\n"
    append deck "VB b 0 [fmt [expr {$s * $vbs}]]\n"
    append deck "HS out 0 VD 1\n"
    append deck ".control\n"
    append deck "set wr_singlescale\nset wr_vecnames\n"
    append deck "save v(g) v(d) [join $vecs]\n"
    append deck "dc VG [fmt [expr {$s * $g0}]] [fmt [expr {$s * $g1}]] [fmt [expr {$s * $gs}]] VD [fmt [expr {$s * $d0}]] [fmt [expr {$s * $d1}]] [fmt [expr {$s * $ds}]]\n"
    append deck "wrdata dc.txt v(g) v(d) [join $vecs]\n"
    append deck "destroy all\ndelete all\n"
    # noise: the drain current's thermal part through VD, read at 1 Ohm
    append deck "let i = 0\nwhile i < $nng\n  let j = 0\n  while j < $nnd\n"
    append deck "    alter VG dc = [fmt $s]*($ng0 + i*$ngs)\n"
    append deck "    alter VD dc = [fmt $s]*($nd0 + j*$nds)\n"
    append deck "    noise v(out) VG lin 1 $noise_hz $noise_hz 1\n"
    append deck "    let thermal = onoise.$m.id\n"
    append deck "    echo noise \$&i \$&j \$&thermal\n"
    append deck "    destroy all\n    let j = j + 1\n  end\n  let i = i + 1\nend\n"
    append deck "echo $::hodal::ngspice::done_mark\n.endc\n.end\n"
    return $deck
}

# The deck of one point of a device's mismatch table: SAMPLES fingers of W and L at one bias. Every
# point draws with the same seed. A deck of more points would cost more than the sum of its points,
# as each finger carries its own copy of the device's models.
proc ::hodal::lut::mismatch_deck {spec corner device w l} {
    set s [sign $device]
    set c [dict get $spec corners $corner]
    set mm [dict get $spec mismatch]
    lassign [models [dict get $spec kit] $device [dict get $c process] 1] models
    set deck "* hodal lut mismatch: $device at $corner, W $w um, L $l um\n"
    append deck $models
    append deck [one_thread]
    append deck ".option seed=[dict get $mm seed]\n"
    append deck ".temp [dict get $c temp]\n"
    append deck "VD d 0 [fmt [expr {$s * [dict get $mm vds]}]]\n"
    append deck "VG g 0 [fmt [expr {$s * [dict get $mm vgs]}]]\n"
    append deck "VB b 0 0\n"
    set prints {}
    for {set k 1} {$k <= [dict get $mm samples]} {incr k} {
        append deck [instance X$k $device $w $l] \n
        lappend prints "print @m.x$k.msky130_fd_pr__$device\[id\] @m.x$k.msky130_fd_pr__$device\[vth\]"
    }
    append deck ".control\nop\n[join $prints \n]\necho $::hodal::ngspice::done_mark\n.endc\n.end\n"
    return $deck
}

proc ::hodal::lut::slice_name {l vbs} { return "L${l}_vbs${vbs}.tab" }

# Everything a device's table at a corner depends on: the decks, the model files and this file, which
# turns the runs into tables.
proc ::hodal::lut::key {spec corner device} {
    variable format
    set c [dict get $spec corners $corner]
    set text "format $format\n"
    foreach l [dict get $spec tables $device l] {
        foreach vbs [::hodal::spec::range [dict get $spec tables $device vbs]] {
            append text [slice_deck $spec $corner $device $l $vbs]
        }
    }
    foreach w [dict get $spec mismatch w] {
        foreach l [dict get $spec tables $device l] {
            append text [mismatch_deck $spec $corner $device $w $l]
        }
    }
    lassign [models [dict get $spec kit] $device [dict get $c process] 0] -> files
    variable source
    append text [file_hashes [list $source {*}$files]]
    if {[catch {exec md5sum << $text} out]} { fail "lut: md5sum failed: $out" }
    return [lindex $out 0]
}

# The model files' md5 sums. The key is summed by coreutils too: tcllib's md5 in Tcl takes seconds.
proc ::hodal::lut::file_hashes {files} {
    variable hashes
    set id [join $files \n]
    if {![info exists hashes($id)]} {
        if {[catch {exec md5sum {*}$files} out]} { fail "lut: md5sum of the model files failed: $out" }
        set hashes($id) $out
    }
    return $hashes($id)
}

proc ::hodal::lut::table_dir {out corner device} { file join $out $corner $device }

# Whether the table of DEVICE at CORNER in OUT is there and up to date.
proc ::hodal::lut::current {out spec corner device} {
    set manifest [file join [table_dir $out $corner $device] table]
    if {![file exists $manifest]} { return 0 }
    if {[catch {dict get [read_data $manifest] key} old]} { return 0 }
    expr {$old eq [key $spec $corner $device]}
}

# A data file: comment lines dropped, the rest a dict.
proc ::hodal::lut::read_data {path} {
    set body {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\s*#} $line]} continue
        append body $line \n
    }
    if {[catch {dict size $body}]} { fail "lut: $path: not a table file" }
    return $body
}

proc ::hodal::lut::write_file {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Build the tables of DEVICES at CORNERS into OUT on JOBS processes; tables up to date are kept.
# REPORT takes one progress line. Returns the {corner device} pairs built.
proc ::hodal::lut::build {spec out corners devices jobs report} {
    set fresh [expr {![file exists $out]}]
    file mkdir $out
    if {[catch {
        set lock [lock $out $report]
        set built [build_locked $spec $out $corners $devices $jobs $report]
    } msg opts]} {
        # a build that never held the lock removes nothing: the folder is another build's
        if {[info exists lock]} {
            file delete -force $lock
            if {$fresh} { file delete -force $out }
        }
        return -options $opts $msg
    }
    file delete -force $lock
    return $built
}

# One build a tree at a time: a second build waits for the first, then finds its tables up to date.
# The lock file holds the builder's process id, and a lock whose process has ended is taken over.
proc ::hodal::lut::lock {out report} {
    variable lock_waits
    variable empty_waits
    set path [file join $out .lock]
    set told 0
    set holder ""
    set empty 0
    for {set n 0} {$n < $lock_waits} {incr n} {
        if {![catch {open $path {WRONLY CREAT EXCL}} f]} {
            puts $f [pid]
            close $f
            return $path
        }
        if {[catch {slurp $path} text]} continue
        set holder [string trim $text]
        if {$holder ne "" && (![string is integer -strict $holder] || $holder <= 0)} {
            fail "lut: $path holds no process id but '[string range $holder 0 20]': remove it if no hodal lut is running"
        }
        if {$holder ne "" && ![file exists /proc/$holder]} {
            file delete -force $path
            continue
        }
        if {$holder eq "" && [incr empty] > $empty_waits} {
            fail "lut: $path has held no process id for $empty_waits waits: remove it if no hodal lut is running"
        }
        if {$holder ne "" && !$told} {
            {*}$report "lut: waiting for process $holder, which is building tables in $out"
            set told 1
        }
        after 1000
    }
    fail "lut: $out is still locked by process $holder after $lock_waits waits of 1 s"
}

proc ::hodal::lut::build_locked {spec out corners devices jobs report} {
    set jobs_list {}
    set todo {}
    foreach corner $corners {
        if {![dict exists $spec corners $corner]} { fail "lut: corner '$corner' is not in the spec" }
        foreach device $devices {
            if {![dict exists $spec tables $device]} { fail "lut: device '$device' has no table in the spec" }
            if {[current $out $spec $corner $device]} continue
            set tmp [file join $out .build-[pid] $corner $device]
            file delete -force $tmp
            file mkdir $tmp
            lappend todo [list $corner $device $tmp]
            foreach l [dict get $spec tables $device l] {
                foreach vbs [::hodal::spec::range [dict get $spec tables $device vbs]] {
                    set dir [file join $tmp run-L$l-vbs$vbs]
                    lappend jobs_list [list $dir [slice_deck $spec $corner $device $l $vbs] "$device $corner L $l vbs $vbs"]
                }
            }
            foreach w [dict get $spec mismatch w] {
                foreach l [dict get $spec tables $device l] {
                    lappend jobs_list [list [file join $tmp run-mm-W$w-L$l] [mismatch_deck $spec $corner $device $w $l] "$device $corner mismatch W $w L $l"]
                }
            }
        }
    }
    if {[llength $todo] == 0} { return {} }
    set stage [file join $out .build-[pid]]
    if {[catch {
        ::hodal::ngspice::pool $jobs $jobs_list [list ::hodal::lut::progress $report]
        foreach t $todo {
            lassign $t corner device tmp
            write_tables $spec $corner $device $tmp
        }
    } msg opts]} {
        file delete -force $stage
        return -options $opts $msg
    }

    # move each finished table into place
    set built {}
    foreach t $todo {
        lassign $t corner device tmp
        set final [table_dir $out $corner $device]
        file delete -force $final
        file mkdir [file dirname $final]
        foreach run [glob -nocomplain -directory $tmp -type d run-*] { file delete -force $run }
        file rename $tmp $final
        lappend built [list $corner $device]
    }
    file delete -force $stage
    return $built
}

proc ::hodal::lut::progress {report line} { {*}$report "lut: $line" }

# Read the runs of a device's table in TMP and write its slices, mismatch table and manifest.
proc ::hodal::lut::write_tables {spec corner device tmp} {
    set c [dict get $spec corners $corner]
    foreach l [dict get $spec tables $device l] {
        foreach vbs [::hodal::spec::range [dict get $spec tables $device vbs]] {
            set dir [file join $tmp run-L$l-vbs$vbs]
            set text [slice_text $spec $corner $device $l $vbs $dir]
            write_file [file join $tmp [slice_name $l $vbs]] $text
        }
    }
    write_file [file join $tmp mismatch.tab] [mismatch_text $spec $corner $device $tmp]
    set m "# hodal lut manifest: generated by hodal lut from the kit's $device models at $corner\n"
    append m "key [key $spec $corner $device]\n"
    append m "device $device\ncorner $corner\nprocess [dict get $c process]\ntemp [dict get $c temp]\n"
    append m "finger_w [dict get $spec grid finger_w]\n"
    append m "l {[dict get $spec tables $device l]}\n"
    append m "vbs {[::hodal::spec::range [dict get $spec tables $device vbs]]}\n"
    write_file [file join $tmp table] $m
}

proc ::hodal::lut::e {v} { format %.6e $v }

# One slice's table text from its run folder.
proc ::hodal::lut::slice_text {spec corner device l vbs dir} {
    set s [sign $device]
    set fw [dict get $spec grid finger_w]
    set vgs [grid_of $spec vgs]
    set vds [grid_of $spec vds]
    set nvg [llength $vgs]
    set nvd [llength $vds]
    lassign [::hodal::ngspice::wrdata [file join $dir dc.txt]] names rows
    if {[llength $rows] != $nvg * $nvd} {
        fail "lut: $dir/dc.txt: [llength $rows] rows where the grid has [expr {$nvg * $nvd}]"
    }
    set m "@m.xm1.msky130_fd_pr__$device"
    set col {}
    foreach want [list v(g) v(d) {*}[lmap q {id gm gds gmbs cgg cgd cdd cgdo cgso capbd vth} {string cat $m \[ $q \]}]] {
        set k [lsearch -exact $names $want]
        if {$k < 0} { fail "lut: $dir/dc.txt: no column '$want'" }
        lappend col $k
    }
    lassign $col kg kd kid kgm kgds kgmb kcgg kcgd kcdd kcgdo kcgso kcapbd kvth

    # rows come VGS fastest; check every row's bias against the grid
    foreach q {id gm gds gmb cgg cgd cdd vth} { set t($q) {} }
    for {set i 0} {$i < $nvg} {incr i} {
        foreach q {id gm gds gmb cgg cgd cdd vth} { set r($q) {} }
        for {set j 0} {$j < $nvd} {incr j} {
            set row [lindex $rows [expr {$j * $nvg + $i}]]
            set g [expr {$s * [lindex $row $kg]}]
            set d [expr {$s * [lindex $row $kd]}]
            if {abs($g - [lindex $vgs $i]) > 1e-6 || abs($d - [lindex $vds $j]) > 1e-6} {
                fail "lut: $dir/dc.txt: row [expr {$j * $nvg + $i + 2}] is at vgs $g, vds $d, not at the grid's [lindex $vgs $i], [lindex $vds $j]"
            }
            lassign [lmap k [list $kid $kgm $kgds $kgmb $kcgg $kcgd $kcdd $kcgdo $kcgso $kcapbd $kvth] {lindex $row $k}] \
                id gm gds gmb cgg cgd cdd cgdo cgso capbd vth
            # overlap and junction parts are reported apart from the intrinsic ones
            lappend r(id) [e [expr {abs($id) / $fw}]]
            lappend r(gm) [e [expr {$gm / $fw}]]
            lappend r(gds) [e [expr {$gds / $fw}]]
            lappend r(gmb) [e [expr {$gmb / $fw}]]
            lappend r(cgg) [e [expr {($cgg + $cgdo + $cgso) / $fw}]]
            lappend r(cgd) [e [expr {($cgdo - $cgd) / $fw}]]
            lappend r(cdd) [e [expr {($cdd + $capbd + $cgdo) / $fw}]]
            lappend r(vth) [e [expr {abs($vth)}]]
        }
        foreach q {id gm gds gmb cgg cgd cdd vth} { lappend t($q) $r($q) }
    }

    # noise lines: 'noise I J DENSITY', each point once
    set nvg2 [llength [grid_of $spec noise_vgs]]
    set nvd2 [llength [grid_of $spec noise_vds]]
    array set sid {}
    foreach line [split [slurp [file join $dir run.out]] \n] {
        if {![string match "noise *" $line]} continue
        if {![regexp {^noise (\d+) (\d+) (\S+)$} $line -> i j v] || ![string is double -strict $v]} {
            fail "lut: $dir/run.out: unparsed line '$line'"
        }
        if {[info exists sid($i,$j)]} { fail "lut: $dir/run.out: noise point $i $j twice" }
        if {$v <= 0} { fail "lut: $dir/run.out: noise density $v at point $i $j is not positive" }
        set sid($i,$j) [e [expr {$v * $v / $fw}]]
    }
    set noise {}
    for {set i 0} {$i < $nvg2} {incr i} {
        set row {}
        for {set j 0} {$j < $nvd2} {incr j} {
            if {![info exists sid($i,$j)]} { fail "lut: $dir/run.out: noise point $i $j missing" }
            lappend row $sid($i,$j)
        }
        lappend noise $row
    }

    set text "# hodal lut slice: generated by hodal lut from the kit's $device models at $corner; per um of width\n"
    append text "device $device\ncorner $corner\nl $l\nvbs $vbs\nfinger_w $fw\n"
    append text "vgs {$vgs}\nvds {$vds}\n"
    foreach q {id gm gds gmb cgg cgd cdd vth} {
        append text "$q {\n"
        foreach row $t($q) { append text "    {$row}\n" }
        append text "}\n"
    }
    append text "noise_vgs {[grid_of $spec noise_vgs]}\nnoise_vds {[grid_of $spec noise_vds]}\nsid {\n"
    foreach row $noise { append text "    {$row}\n" }
    append text "}\n"
    return $text
}

# The mismatch table's text: sigma of vth (mV) and of ID (% of its mean) for every W and L.
proc ::hodal::lut::mismatch_text {spec corner device tmp} {
    set mm [dict get $spec mismatch]
    set ls [dict get $spec tables $device l]
    set svth {}
    set sid {}
    foreach w [dict get $mm w] {
        set rv {}
        set ri {}
        foreach l $ls {
            set dir [file join $tmp run-mm-W$w-L$l]
            set vals [::hodal::ngspice::values [slurp [file join $dir run.out]]]
            set ids {}
            set vths {}
            for {set n 1} {$n <= [dict get $mm samples]} {incr n} {
                foreach q {id vth} {
                    set name "@m.x$n.msky130_fd_pr__$device\[$q\]"
                    if {![dict exists $vals $name]} { fail "lut: $dir/run.out: '$name' missing" }
                }
                lappend ids [expr {abs([dict get $vals "@m.x$n.msky130_fd_pr__$device\[id\]"])}]
                lappend vths [expr {abs([dict get $vals "@m.x$n.msky130_fd_pr__$device\[vth\]"])}]
            }
            set sv [::math::statistics::stdev $vths]
            if {$sv <= 0} { fail "lut: $dir: no spread of vth at w $w, l $l (mismatch models not active)" }
            lappend rv [e [expr {1000 * $sv}]]
            lappend ri [e [expr {100 * [::math::statistics::stdev $ids] / [::math::statistics::mean $ids]}]]
        }
        lappend svth $rv
        lappend sid $ri
    }
    set text "# hodal lut mismatch: generated by hodal lut from the kit's $device mismatch models at $corner\n"
    append text "device $device\ncorner $corner\nsamples [dict get $mm samples]\nseed [dict get $mm seed]\n"
    append text "vgs [dict get $mm vgs]\nvds [dict get $mm vds]\nw {[dict get $mm w]}\nl {$ls}\n"
    append text "sigma_vth_mv {\n"
    foreach row $svth { append text "    {$row}\n" }
    append text "}\nsigma_id_pct {\n"
    foreach row $sid { append text "    {$row}\n" }
    append text "}\n"
    return $text
}
