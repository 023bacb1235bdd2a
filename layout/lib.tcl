# Drawing procedures for the HODAL leaves (architecture, section 6), run inside Magic with sky130A.
# Every procedure computes in Magic's internal units (one grid step of the rules' `grid`), takes its
# rule values from layout/rules.tcl through R, and returns a dict: its bounding box (bbox), its shapes
# ({layer rect} in its own coordinates, drawn by `put`), and the places of its terminals (pins) for the
# caller. Callers place by these boxes, never by fixed coordinates.

namespace eval ::hodal::layout {
    variable here [file dirname [file normalize [info script]]]
}
namespace eval ::hodal::layout::leaf {}
source [file join $::hodal::layout::here rules.tcl]
source [file join $::hodal::layout::here .. lib hodal sizes.tcl]
source [file join $::hodal::layout::here .. lib hodal topo tbstal.tcl]

proc ::hodal::layout::fail {msg} {
    return -code error -errorcode HODAL $msg
}

# um -> internal units; a value off the grid cannot be drawn exactly and is an error.
proc ::hodal::layout::I {um {what ""}} {
    variable rules
    set g [dict get $rules grid]
    set n [expr {double($um) / $g}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        fail "[expr {$what eq "" ? "" : "$what: "}]$um um is off the $g um drawing grid"
    }
    return $r
}

# internal units -> um (a number), and -> a Magic distance ("1.250um")
proc ::hodal::layout::um {i} {
    variable rules
    format %.3f [expr {$i * [dict get $rules grid]}]
}
proc ::hodal::layout::U {i} { return "[um $i]um" }

# A rule value in internal units.
proc ::hodal::layout::R {key} {
    variable rules
    if {![dict exists $rules $key]} { fail "layout/rules.tcl: no rule '$key'" }
    I [dict get $rules $key] $key
}

proc ::hodal::layout::max {args} { tcl::mathfunc::max {*}$args }
proc ::hodal::layout::min {args} { tcl::mathfunc::min {*}$args }

# Rectangles are {x0 y0 x1 y1}.
proc ::hodal::layout::grow {r d} {
    lassign $r x0 y0 x1 y1
    list [expr {$x0 - $d}] [expr {$y0 - $d}] [expr {$x1 + $d}] [expr {$y1 + $d}]
}
proc ::hodal::layout::shift {r dx dy} {
    lassign $r x0 y0 x1 y1
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}
proc ::hodal::layout::union {args} {
    set out {}
    foreach r $args {
        if {$r eq ""} continue
        if {$out eq ""} { set out $r; continue }
        lassign $out a0 b0 a1 b1
        lassign $r x0 y0 x1 y1
        set out [list [min $a0 $x0] [min $b0 $y0] [max $a1 $x1] [max $b1 $y1]]
    }
    return $out
}
proc ::hodal::layout::width {r} { expr {[lindex $r 2] - [lindex $r 0]} }
proc ::hodal::layout::height {r} { expr {[lindex $r 3] - [lindex $r 1]} }

# Shapes: a list of {layer rect}; shift them, draw them.
proc ::hodal::layout::shift_shapes {shapes dx dy} {
    set out {}
    foreach s $shapes {
        lassign $s layer r
        lappend out [list $layer [shift $r $dx $dy]]
    }
    return $out
}
proc ::hodal::layout::box_to {r} {
    lassign $r x0 y0 x1 y1
    box values [U $x0] [U $y0] [U $x1] [U $y1]
}
proc ::hodal::layout::put {shapes} {
    foreach s $shapes {
        lassign $s layer r
        box_to $r
        paint $layer
    }
}

# A label on metal; a port when index > 0.
proc ::hodal::layout::pin_label {name layer r {index 0}} {
    box_to $r
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Start a new, empty cell (the drawing runs in an empty folder, so load creates it).
proc ::hodal::layout::newcell {name} {
    if {[file exists $name.mag]} { fail "$name.mag exists in the work folder" }
    load $name
}

# Magic's layer types of a model.
proc ::hodal::layout::types {model} {
    switch -- $model {
        nfet_01v8     { return {kind nmos fet nfet    diff ndiff diffc ndiffc} }
        nfet_01v8_lvt { return {kind nmos fet nfetlvt diff ndiff diffc ndiffc} }
        pfet_01v8     { return {kind pmos fet pfet    diff pdiff diffc pdiffc} }
        pfet_01v8_lvt { return {kind pmos fet pfetlvt diff pdiff diffc pdiffc} }
        default       { fail "no MOS layers for model '$model'" }
    }
}

# One MOS device as a row of m fingers of width w and length l (um) sharing diffusion: vertical
# gates joined by a poly bar under the diffusion, the gate contact at the bar's right end, source
# strips (the even ones) joined by a metal1 bus under the bar, drain strips by a bus over the row.
# nets: dict with d g s. Origin: the diffusion's lower-left corner.
# Returns bbox, shapes, kind, diff (rect) and pins {{net x0 y0 y1} ...}: metal1 lines that run to
# the right from x0 (a spine is met by extending them; see `spines`).
proc ::hodal::layout::mos_row {name model w l m nets} {
    set t [types $model]
    set kind [dict get $t kind]
    set W [I $w "$name w"]
    set L [I $l "$name l"]
    if {$W < [R fet.wmin]} { fail "$name: w $w um is below the drawable [um [R fet.wmin]] um" }
    set c   [R licon.w]
    set gc  [R licon.gate.sp]
    set sd  [max [expr {$c + 2 * $gc}] [R poly.sp]]
    set ee  [max [expr {$gc + $c + [R diff.licon.enc1]}] [R diff.ext]]
    set X   [expr {2 * $ee + $m * $L + ($m - 1) * $sd}]
    set cy0 [R diff.licon.enc]
    set cy1 [expr {$W - $cy0}]
    set li  [R li.licon.enc1]
    set me  [R m1.mcon.enc]
    set me1 [R m1.mcon.enc1]
    set bw  [expr {[R via1.w] + 2 * [R m1.via1.enc1]}]
    set shapes {}
    lappend shapes [list [dict get $t diff] [list 0 0 $X $W]]
    # gate bar and the gate contact at its right end
    set bgap [max [R poly.endcap] [R poly.diff.sp]]
    set bh   [expr {$c + 2 * [R poly.licon.enc1]}]
    set by1  [expr {-$bgap}]
    set by0  [expr {$by1 - $bh}]
    set pcsp [expr {$kind eq "pmos" ? [R pc.pdiff.sp] : [R pc.ndiff.sp]}]
    set pcx0 [expr {$X + $pcsp}]
    set pcx1 [expr {$pcx0 + $c}]
    set pcy0 [expr {$by0 + [R poly.licon.enc1]}]
    set pcy1 [expr {$pcy0 + $c}]
    lappend shapes [list poly [list $ee $by0 [expr {$pcx1 + [R poly.licon.enc]}] $by1]]
    lappend shapes [list polycont [list $pcx0 $pcy0 $pcx1 $pcy1]]
    lappend shapes [list locali [grow [list $pcx0 $pcy0 $pcx1 $pcy1] $li]]
    lappend shapes [list viali [list $pcx0 $pcy0 $pcx1 $pcy1]]
    set gpin [grow [list $pcx0 $pcy0 $pcx1 $pcy1] $me1]
    lappend shapes [list metal1 $gpin]
    # buses
    set sy1 [expr {[lindex $gpin 1] - [R m1.sp]}]
    set sy0 [expr {$sy1 - $bw}]
    set dy0 [expr {$cy1 + $me1 + [R m1.sp]}]
    set dy1 [expr {$dy0 + $bw}]
    # gates
    for {set i 0} {$i < $m} {incr i} {
        set gx0 [expr {$ee + $i * ($L + $sd)}]
        set gx1 [expr {$gx0 + $L}]
        lappend shapes [list poly [list $gx0 $W $gx1 [expr {$W + [R poly.endcap]}]]]
        lappend shapes [list poly [list $gx0 $by1 $gx1 0]]
        lappend shapes [list [dict get $t fet] [list $gx0 0 $gx1 $W]]
    }
    # source/drain strips
    set sx {}
    set dx {}
    for {set j 0} {$j <= $m} {incr j} {
        if {$j == 0} {
            set cx0 [expr {$ee - $gc - $c}]
        } else {
            set cx0 [expr {$ee + ($j - 1) * ($L + $sd) + $L + $gc}]
        }
        set cx1 [expr {$cx0 + $c}]
        lappend shapes [list [dict get $t diffc] [list $cx0 $cy0 $cx1 $cy1]]
        lappend shapes [list locali [list $cx0 [expr {$cy0 - $li}] $cx1 [expr {$cy1 + $li}]]]
        lappend shapes [list viali [list $cx0 $cy0 $cx1 $cy1]]
        set mx0 [expr {$cx0 - $me}]
        set mx1 [expr {$cx1 + $me}]
        if {$j % 2 == 0} {
            lappend shapes [list metal1 [list $mx0 $sy0 $mx1 [expr {$cy1 + $me1}]]]
            lappend sx $mx0 $mx1
        } else {
            lappend shapes [list metal1 [list $mx0 [expr {$cy0 - $me1}] $mx1 $dy1]]
            lappend dx $mx0 $mx1
        }
    }
    set sbus [list [min {*}$sx] $sy0 [max {*}$sx] $sy1]
    set dbus [list [min {*}$dx] $dy0 [max {*}$dx] $dy1]
    lappend shapes [list metal1 $sbus] [list metal1 $dbus]
    set x1 [max [lindex $gpin 2] [expr {$pcx1 + $li}] [expr {$pcx1 + [R poly.licon.enc]}]]
    set bbox [list 0 $sy0 $x1 $dy1]
    set pins [list \
        [list [dict get $nets d] [lindex $dbus 0] $dy0 $dy1] \
        [list [dict get $nets g] [lindex $gpin 0] [lindex $gpin 1] [lindex $gpin 3]] \
        [list [dict get $nets s] [lindex $sbus 0] $sy0 $sy1]]
    dict create bbox $bbox shapes $shapes kind $kind diff [list 0 0 $X $W] pins $pins name $name
}

# A substrate or well tap: a p+ (psd) or n+ (nsd) strip from x0 to x1 with its contacts, local
# interconnect and metal1; origin at its lower edge. Returns bbox, shapes, pins.
proc ::hodal::layout::tap_row {type net x0 x1} {
    switch -- $type {
        psd { set d psubdiff; set dc psubdiffcont }
        nsd { set d nsubdiff; set dc nsubdiffcont }
        default { fail "no tap type '$type'" }
    }
    set e  [R tap.licon.enc]
    set c  [R licon.w]
    set h  [expr {$c + 2 * $e}]
    if {$x1 - $x0 < $h} { set x1 [expr {$x0 + $h}] }
    set bw [expr {[R via1.w] + 2 * [R m1.via1.enc1]}]
    set cr [list [expr {$x0 + $e}] $e [expr {$x1 - $e}] [expr {$e + $c}]]
    set li [R li.licon.enc1]
    set ym [expr {$e + $c / 2}]
    set m1 [list [expr {[lindex $cr 0] - [R m1.mcon.enc1]}] [expr {$ym - $bw / 2}] \
                 [expr {[lindex $cr 2] + [R m1.mcon.enc1]}] [expr {$ym + $bw / 2}]]
    set shapes [list \
        [list $d [list $x0 0 $x1 $h]] \
        [list $dc $cr] \
        [list locali [list [expr {[lindex $cr 0] - $li}] [lindex $cr 1] [expr {[lindex $cr 2] + $li}] [lindex $cr 3]]] \
        [list viali $cr] \
        [list metal1 $m1]]
    dict create bbox [list $x0 0 $x1 $h] shapes $shapes kind tap \
        pins [list [list $net [lindex $m1 0] [lindex $m1 1] [lindex $m1 3]]]
}

# Shift a row's dict (bbox, shapes, pins, diff) by dx dy.
proc ::hodal::layout::move_row {row dx dy} {
    dict set row bbox [shift [dict get $row bbox] $dx $dy]
    dict set row shapes [shift_shapes [dict get $row shapes] $dx $dy]
    if {[dict exists $row diff]} { dict set row diff [shift [dict get $row diff] $dx $dy] }
    set pins {}
    foreach p [dict get $row pins] {
        lassign $p net x0 y0 y1
        lappend pins [list $net [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$y1 + $dy}]]
    }
    dict set row pins $pins
    return $row
}

# The device's sizes and nets from the sizes dict and the topology (device {NAME d g s b}).
proc ::hodal::layout::device {sizes leaf name} {
    set devs [dict get $sizes devices]
    if {![dict exists $devs $name]} { fail "sizes: no device '$name' in leaf $leaf" }
    set spec [dict get $::hodal::topo::tbstal::leaves $leaf]
    foreach d [dict get $spec devices] {
        if {[lindex $d 0] eq $name} {
            set dev [dict get $devs $name]
            if {[::hodal::sizes::kind [dict get $dev model]] eq "mim"} {
                lassign $d - top bottom
                return [dict merge $dev [dict create top $top bottom $bottom]]
            }
            lassign $d - dn gn sn bn
            return [dict merge $dev [dict create d $dn g $gn s $sn b $bn]]
        }
    }
    fail "topology: leaf $leaf has no device '$name'"
}

# Whether a device is in the sizes dict (optional devices such as MCL may be left out).
proc ::hodal::layout::has {sizes name} {
    dict exists [dict get $sizes devices] $name
}

# A stack of groups, bottom to top. Each group is a dict: well (nwell or ""), body (its tap net),
# rows (a list of device names or the word tap). A pMOS group sits in one n-well on its body net;
# an nMOS group's body is the substrate or p-well (body net on a psd tap). Gaps follow the rules:
# rows of a group are a metal1 space apart; an n-well group keeps diff/tap.9 and the well
# enclosure from an nMOS group, and nwell.2a from another n-well group.
# Returns rows (placed row dicts), pins, bbox, nwells {{net rect}}, groups (each group's bbox).
proc ::hodal::layout::column {sizes leaf groups {x0 0} {y0 0}} {
    set enc [max [R nwell.pdiff.enc] [R nwell.nsd.enc]]
    set y $y0
    set prev ""
    set firstgroup 1
    set placed {}
    set pins {}
    set nwells {}
    set gboxes {}
    set bbox {}
    foreach g $groups {
        set well [dict get $g well]
        set body [dict get $g body]
        # draw the MOS rows first (in their own coordinates) to learn the group width
        set rows {}
        set gw 0
        foreach item [dict get $g rows] {
            if {$item eq "tap"} { lappend rows tap; continue }
            set dev [device $sizes $leaf $item]
            set k [::hodal::sizes::kind [dict get $dev model]]
            if {($well eq "nwell") != ($k eq "pmos")} {
                fail "$leaf: $item ($k) is in a group with well '$well'"
            }
            if {[dict get $dev b] ne $body} {
                fail "$leaf: $item has body [dict get $dev b], its group's tap is $body"
            }
            set row [mos_row $item [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev m] $dev]
            set gw [max $gw [lindex [dict get $row bbox] 2]]
            lappend rows $row
        }
        if {!$firstgroup} {
            if {$prev eq "nwell" && $well eq "nwell"} {
                set gap [expr {[R nwell.sp] + 2 * $enc}]
            } elseif {$prev eq "nwell" || $well eq "nwell"} {
                set gap [expr {$enc + [max [R ndiff.nwell.sp] [R psd.nwell.sp]]}]
            } else {
                set gap [R m1.sp]
            }
            set y [expr {$y + $gap}]
        }
        set gbox {}
        set first 1
        foreach row $rows {
            if {$row eq "tap"} {
                set row [tap_row [expr {$well eq "nwell" ? "nsd" : "psd"}] $body 0 $gw]
            }
            if {!$first} { set y [expr {$y + [R m1.sp]}] }
            set first 0
            set b [dict get $row bbox]
            set row [move_row $row [expr {$x0 - [lindex $b 0]}] [expr {$y - [lindex $b 1]}]]
            set y [lindex [dict get $row bbox] 3]
            set gbox [union $gbox [dict get $row bbox]]
            lappend placed $row
            lappend pins {*}[dict get $row pins]
        }
        if {$well eq "nwell"} {
            set nw [grow $gbox $enc]
            lappend nwells [list $body $nw]
            set bbox [union $bbox $nw]
        }
        set bbox [union $bbox $gbox]
        lappend gboxes $gbox
        set prev $well
        set firstgroup 0
    }
    dict create rows $placed pins $pins bbox $bbox nwells $nwells groups $gboxes
}

# Vertical metal2 spines right of xs, one a net in the order given (ports first), each met by its
# pins' metal1 lines through via1; a port's spine runs up to ytop and is labelled there (port index
# from the order of ports). Returns shapes, bbox, stubs {{net x0 x1}} (the spines that reach ytop).
proc ::hodal::layout::spines {pins ports xs ytop {internal {}}} {
    set sw    [max [R via1.w] [R via2.w]]
    set pitch [expr {$sw + [R m2.sp]}]
    set voff  [expr {($sw - [R via1.w]) / 2}]
    set nets $ports
    foreach p $pins {
        set n [lindex $p 0]
        if {$n ni $nets} { lappend nets $n }
    }
    set shapes {}
    set stubs {}
    set labels {}
    set k 0
    set x1 $xs
    set ymin $ytop
    foreach net $nets {
        set sx [expr {$xs + $k * $pitch}]
        incr k
        set lo {}
        set hi {}
        foreach p $pins {
            lassign $p n px0 py0 py1
            if {$n ne $net} continue
            set vx0 [expr {$sx + $voff}]
            set vx1 [expr {$vx0 + [R via1.w]}]
            set ym  [expr {($py0 + $py1) / 2}]
            set vy0 [expr {$ym - [R via1.w] / 2}]
            set vy1 [expr {$vy0 + [R via1.w]}]
            lappend shapes [list metal1 [list $px0 $py0 [expr {$vx1 + [R m1.via1.enc1]}] $py1]]
            lappend shapes [list via1 [list $vx0 $vy0 $vx1 $vy1]]
            lappend lo [expr {$vy0 - [R m2.via1.enc1]}]
            lappend hi [expr {$vy1 + [R m2.via1.enc1]}]
        }
        if {$lo eq ""} {
            if {$net in $ports} { fail "port $net has no device terminal in this leaf" }
            continue
        }
        set top [max {*}$hi]
        if {$net in $ports} { set top $ytop }
        set r [list $sx [min {*}$lo] [expr {$sx + $sw}] $top]
        lappend shapes [list metal2 $r]
        set ymin [min $ymin [lindex $r 1]]
        if {$net in $ports} {
            lappend stubs [list $net $sx [expr {$sx + $sw}]]
        }
        set x1 [expr {$sx + $sw}]
    }
    dict create shapes $shapes stubs $stubs bbox [list $xs $ymin $x1 $ytop]
}

# Label a leaf's ports at the tops of their spines, in the topology's port order.
proc ::hodal::layout::label_stubs {stubs ports ytop} {
    set sw [max [R via1.w] [R via2.w]]
    foreach s $stubs {
        lassign $s net sx0 sx1
        set idx [expr {[lsearch -exact $ports $net] + 1}]
        pin_label $net metal2 [list $sx0 [expr {$ytop - $sw}] $sx1 $ytop] $idx
    }
}

# Draw a leaf whose devices stack in groups (column) with the spines at the right; label the ports.
# Returns the leaf's dict: bbox, stubs {{net x0 x1 layer}} at the top edge (ytop), nwells, dnwells.
proc ::hodal::layout::stacked_leaf {sizes leaf groups} {
    set spec [dict get $::hodal::topo::tbstal::leaves $leaf]
    set ports [dict get $spec ports]
    newcell $leaf
    set col [column $sizes $leaf $groups]
    foreach row [dict get $col rows] { put [dict get $row shapes] }
    foreach nw [dict get $col nwells] { put [list [list nwell [lindex $nw 1]]] }
    set b [dict get $col bbox]
    set xs [expr {[lindex $b 2] + [R m1.sp]}]
    set ytop [expr {[lindex $b 3] + [R m2.sp]}]
    set sp [spines [dict get $col pins] $ports $xs $ytop]
    put [dict get $sp shapes]
    label_stubs [dict get $sp stubs] $ports $ytop
    leaf_result $leaf [union $b [dict get $sp bbox]] $ytop [dict get $sp stubs] metal2 \
        [lmap nw [dict get $col nwells] {lindex $nw 1}] {}
}

proc ::hodal::layout::leaf_result {leaf bbox ytop stubs layer nwells dnwells} {
    set st {}
    foreach s $stubs { lappend st [list {*}$s $layer] }
    dict create name $leaf bbox $bbox ytop $ytop stubs $st nwells $nwells dnwells $dnwells
}

# Mirror a row's dict about y = 0 (for the mirrored half of a pair).
proc ::hodal::layout::mirror_row {row} {
    set mr {r {lassign $r x0 y0 x1 y1; list $x0 [expr {-$y1}] $x1 [expr {-$y0}]}}
    dict set row bbox [apply $mr [dict get $row bbox]]
    set shapes {}
    foreach s [dict get $row shapes] {
        lassign $s layer r
        lappend shapes [list $layer [apply $mr $r]]
    }
    dict set row shapes $shapes
    if {[dict exists $row diff]} { dict set row diff [apply $mr [dict get $row diff]] }
    set pins {}
    foreach p [dict get $row pins] {
        lassign $p net x0 y0 y1
        lappend pins [list $net $x0 [expr {-$y1}] [expr {-$y0}]]
    }
    dict set row pins $pins
    return $row
}

# Whether the script that Magic was started with is this one (a leaf script run on its own).
proc ::hodal::layout::is_main {script} {
    global argv
    expr {[info exists argv] && [llength $argv] > 0
          && [file normalize [lindex $argv end]] eq [file normalize $script]}
}

# The sizes file: $HODAL_SIZES, or the project's design/tbstal.sizes.
proc ::hodal::layout::sizes_file {} {
    variable here
    if {[info exists ::env(HODAL_SIZES)] && $::env(HODAL_SIZES) ne ""} { return $::env(HODAL_SIZES) }
    file join [file dirname $here] design tbstal.sizes
}

# Run body (a script that draws and saves cells) in an empty work folder under the current one;
# on success move what it wrote into the current folder and exit 0; on an error print one line,
# remove the work folder (nothing half-written) and exit 1 ($HODAL_DEBUG set: the Tcl trace too).
proc ::hodal::layout::main {body} {
    set out [pwd]
    set work [file join $out .work[pid]]
    file delete -force $work
    file mkdir $work
    cd $work
    if {[catch {uplevel #0 $body} msg]} {
        cd $out
        file delete -force $work
        if {[string trim $msg] eq ""} { set msg [lindex [split $::errorInfo \n] 0] }
        if {[info exists ::env(HODAL_DEBUG)]} { puts stderr $::errorInfo }
        puts stderr "layout: [lindex [split $msg \n] 0]"
        exit 1
    }
    cd $out
    foreach f [glob -nocomplain -directory $work *] {
        file rename -force $f [file join $out [file tail $f]]
    }
    file delete -force $work
    exit 0
}
