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
# Returns bbox, shapes, kind, diff (rect), terms (the d and s buses and the gate pin g, as rects),
# strips {{s|d rect} ...} and pins {{net x0 y0 y1} ...} (each bus's left end and its y span).
# strap (nMOS only) lowers the gate bar's resistance: li, one poly contact and local interconnect along
# the whole bar (beside the poly, under the source strips' metal1); m2, the bar contacted under every
# drain strip between two source strips and strapped in metal2 to the gate contact, so a finger's gate
# charges through metal2 and a short piece of poly; none, the bar alone.
proc ::hodal::layout::mos_row {name model w l m nets {strap none}} {
    if {$strap ni {none li m2}} { fail "$name: no gate strap '$strap' (none, li or m2)" }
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
        # one local-interconnect contact at the strip's bus end, so the metal1 of the source strips
        # (down to the source bus) and of the drain strips (up to the drain bus) do not run side by side
        set mx0 [expr {$cx0 - $me}]
        set mx1 [expr {$cx1 + $me}]
        if {$j % 2 == 0} {
            lappend shapes [list viali [list $cx0 $cy0 $cx1 [expr {$cy0 + $c}]]]
            lappend shapes [list metal1 [list $mx0 $sy0 $mx1 [expr {$cy0 + $c + $me1}]]]
            lappend sx $mx0 $mx1
        } else {
            lappend shapes [list viali [list $cx0 [expr {$cy1 - $c}] $cx1 $cy1]]
            lappend shapes [list metal1 [list $mx0 [expr {$cy1 - $c - $me1}] $mx1 $dy1]]
            lappend dx $mx0 $mx1
        }
    }
    set sbus [list [min {*}$sx] $sy0 [max {*}$sx] $sy1]
    set dbus [list [min {*}$dx] $dy0 [max {*}$dx] $dy1]
    lappend shapes [list metal1 $sbus] [list metal1 $dbus]
    if {$strap eq "li"} {
        if {$kind ne "nmos"} { fail "$name: only an nMOS row has room for a gate strap" }
        if {$pcy1 + [R li.sp] > $cy0 - $li} { fail "$name: no room for the gate strap's local interconnect under the strips" }
        set lx0 [expr {$ee + [R poly.licon.enc]}]
        lappend shapes [list polycont [list $lx0 $pcy0 $pcx1 $pcy1]]
        lappend shapes [list locali [list [expr {$lx0 - $li}] $pcy0 $pcx1 $pcy1]]
    } elseif {$strap eq "m2"} {
        if {$kind ne "nmos"} { fail "$name: only an nMOS row has room for a gate strap" }
        # a contact on the bar at each drain strip's x, between the metal1 of the two source strips
        # beside it: poly contact, li, li contact, metal1 pad (a via1 and its extra enclosure across
        # the row), via1, joined by one metal2 line to a via1 on the gate contact
        set v1 [R via1.w]
        set pw [expr {$v1 + 2 * [R m1.via1.enc1]}]
        set hx [expr {$pw / 2}]
        set hy [expr {$v1 / 2}]
        set py [expr {($pcy0 + $pcy1) / 2}]
        if {[lindex $gpin 1] - $sy1 < [R m1.sp] || $py - $hy - $sy1 < [R m1.sp]} { fail "$name: no room for the gate strap over the source bus" }
        if {$pcy1 + [R li.sp] > $cy0 - $li} { fail "$name: no room for the gate strap's local interconnect under the strips" }
        set xs {}
        for {set j 1} {$j < $m} {incr j 2} {
            set cx [expr {$ee + ($j - 1) * ($L + $sd) + $L + $gc + $c / 2}]
            # the source strips' metal1 on either side
            set left [expr {$cx - ($L + $sd) + $c / 2 + $me}]
            set right [expr {$cx + ($L + $sd) - $c / 2 - $me}]
            if {$cx - $hx - $left < [R m1.sp] || $right - ($cx + $hx) < [R m1.sp]} continue
            set pc [list [expr {$cx - $c / 2}] $pcy0 [expr {$cx + $c / 2}] $pcy1]
            lappend shapes [list polycont $pc] [list viali $pc]
            lappend shapes [list locali [list [expr {[lindex $pc 0] - $li}] $pcy0 [expr {[lindex $pc 2] + $li}] $pcy1]]
            lappend shapes [list metal1 [list [expr {$cx - $hx}] [expr {$py - $hy}] [expr {$cx + $hx}] [expr {$py + $hy}]]]
            lappend shapes [list via1 [list [expr {$cx - $hy}] [expr {$py - $hy}] [expr {$cx + $hy}] [expr {$py + $hy}]]]
            lappend xs $cx
        }
        if {[llength $xs] > 0} {
            set gx [cx $gpin]
            lappend shapes {*}[via1 $gx $py]
            lappend shapes [list metal2 [list [expr {[lindex $xs 0] - $hx}] [expr {$py - $hy}] $gx [expr {$py + $hy}]]]
        }
    }
    set x1 [max [lindex $gpin 2] [expr {$pcx1 + $li}] [expr {$pcx1 + [R poly.licon.enc]}]]
    set bbox [list 0 $sy0 $x1 $dy1]
    set pins [list \
        [list [dict get $nets d] [lindex $dbus 0] $dy0 $dy1] \
        [list [dict get $nets g] [lindex $gpin 0] [lindex $gpin 1] [lindex $gpin 3]] \
        [list [dict get $nets s] [lindex $sbus 0] $sy0 $sy1]]
    set strips {}
    foreach {a b} $sx { lappend strips [list s [list $a $sy0 $b [expr {$cy0 + $c + $me1}]]] }
    foreach {a b} $dx { lappend strips [list d [list $a [expr {$cy1 - $c - $me1}] $b $dy1]] }
    dict create bbox $bbox shapes $shapes kind $kind diff [list 0 0 $X $W] pins $pins name $name \
        terms [dict create d $dbus s $sbus g $gpin] strips $strips nets $nets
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

# ---------------------------------------------------------------------------------------------------
# The compact slice (architecture, section 6): every leaf draws its devices at the places of one
# floorplan (`plan`), computed from the sizes, and the slice places every leaf at the origin, so the
# leaves interleave: the latch sits over the pair's drains, the reset pMOS beside the latch, the
# boosted-supply devices in one n-well above. The slice adds the short joints between the leaves.
# Coordinates are internal units; x = 0 is the slice's axis, the M1 side at the left.

# A rectangle transformed: mirrored about x = 0 (fx) and/or y = 0 (fy), then moved by dx dy.
proc ::hodal::layout::xf {r fx fy dx dy} {
    lassign $r x0 y0 x1 y1
    if {$fx} { lassign [list [expr {-$x1}] [expr {-$x0}]] x0 x1 }
    if {$fy} { lassign [list [expr {-$y1}] [expr {-$y0}]] y0 y1 }
    list [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}]
}

# A MOS row placed with its diffusion's lower-left corner at x0 y0: fx puts the gate contact at the
# left, fy puts the drain bus at the bottom and the gate bar and source bus at the top.
proc ::hodal::layout::place_row {row fx fy x0 y0} {
    lassign [dict get $row diff] - - X W
    set dx [expr {$fx ? $x0 + $X : $x0}]
    set dy [expr {$fy ? $y0 + $W : $y0}]
    set out $row
    dict set out bbox [xf [dict get $row bbox] $fx $fy $dx $dy]
    dict set out diff [xf [dict get $row diff] $fx $fy $dx $dy]
    set shapes {}
    foreach s [dict get $row shapes] {
        lassign $s layer r
        lappend shapes [list $layer [xf $r $fx $fy $dx $dy]]
    }
    dict set out shapes $shapes
    set terms {}
    dict for {k r} [dict get $row terms] { dict set terms $k [xf $r $fx $fy $dx $dy] }
    dict set out terms $terms
    set strips {}
    foreach s [dict get $row strips] {
        lassign $s k r
        lappend strips [list $k [xf $r $fx $fy $dx $dy]]
    }
    dict set out strips $strips
    dict unset out pins
    return $out
}

# A tap square (or strip) placed at x0 y0; returns the tap dict with its metal1 as term m.
proc ::hodal::layout::tap_at {type net x0 y0 {len 0}} {
    set h [expr {[R licon.w] + 2 * [R tap.licon.enc]}]
    set t [tap_row $type $net 0 [max $h $len]]
    set t [move_row $t $x0 $y0]
    dict set t terms [dict create m [lindex [lindex [dict get $t shapes] end] 1]]
    return $t
}

# Via pads centred at cx cy. via1: metal1 and metal2 pads a via1 plus its extra enclosure on every
# side; via2: metal2 pad, metal3 pad of the metal3 minimum area; via3: metal3 and metal4 pads.
proc ::hodal::layout::pad {cx cy w {h ""}} {
    if {$h eq ""} { set h $w }
    set x0 [expr {$cx - $w / 2}]
    set y0 [expr {$cy - $h / 2}]
    list $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $h}]
}
proc ::hodal::layout::area_side {key} {
    expr {int(ceil(sqrt([dict get $::hodal::layout::rules $key]) / [dict get $::hodal::layout::rules grid])) + 1}
}
proc ::hodal::layout::via1 {cx cy} {
    set v [R via1.w]
    set p [expr {$v + 2 * [max [R m1.via1.enc1] [R m2.via1.enc1]]}]
    list [list via1 [pad $cx $cy $v]] [list metal1 [pad $cx $cy $p]] [list metal2 [pad $cx $cy $p]]
}
proc ::hodal::layout::via2 {cx cy} {
    set v [R via2.w]
    set p2 [expr {$v + 2 * [R m2.via2.enc1]}]
    set p3 [max [expr {$v + 2 * [R m3.via2.enc]}] [area_side m3.area]]
    list [list via2 [pad $cx $cy $v]] [list metal2 [pad $cx $cy $p2]] [list metal3 [pad $cx $cy $p3]]
}
proc ::hodal::layout::via3 {cx cy} {
    set v [R via3.w]
    set p [max [expr {$v + 2 * [R m3.via3.enc1]}] [area_side m3.area]]
    list [list via3 [pad $cx $cy $v]] [list metal3 [pad $cx $cy $p]] [list metal4 [pad $cx $cy $p]]
}
proc ::hodal::layout::cx {r} { expr {([lindex $r 0] + [lindex $r 2]) / 2} }
proc ::hodal::layout::cy {r} { expr {([lindex $r 1] + [lindex $r 3]) / 2} }

proc ::hodal::layout::T {row k} { dict get $row terms $k }
proc ::hodal::layout::D {row} { dict get $row diff }
proc ::hodal::layout::B {row} { dict get $row bbox }

# The gate strap of a device's row (mos_row): the first stage's gate bars are long (16 fingers) and
# their poly resistance delayed the first stage in R+C extraction (tt: tpd_amp 93 ps against 58 ps
# with C alone, about 30 ps of it in the CK and INP/INN poly). MT's bar, under the AVSS source strips,
# takes the metal2 strap (TAIL +0.2 fF); the pair's, whose source strips are TAIL, the local
# interconnect strap (TAIL +0.6 fF, against +2.1 fF for the metal2 strap).
proc ::hodal::layout::gate_strap {name} {
    switch -- $name {
        M1 - M2 { return li }
        MT      { return m2 }
        default { return none }
    }
}

# The floorplan of the slice's core from the sizes: a dict with `items` {{leaf layer rect} ...}
# (every shape a leaf draws), `ports` {{leaf net layer rect} ...} (each leaf's port labels, in no
# order), `joints` {{layer rect} ...} (the slice's own wires between leaves), `nets` (slice-level
# anchors {net layer rect}) and `nwells`/`dnwells` {{leaf rect} ...}.
proc ::hodal::layout::plan {sizes} {
    # the VDDB band's height is raised and the plan drawn again where MSGN under it meets the reset band
    set y6min 0
    for {set pass 0} {$pass < 4} {incr pass} {
        if {![catch {plan_at $sizes $y6min} P opts]} { return $P }
        if {[dict get $opts -errorcode] ne "HODAL_Y6"} { return -options $opts $P }
        set y6min $P
    }
    fail "plan: MSGN finds no place between the reset band and the VDDB band"
}
proc ::hodal::layout::plan_at {sizes y6min} {
    set P [dict create items {} ports {} joints {} nets {} nwells {} dnwells {} pdiffs {}]
    set sp1  [R m1.sp]
    set ndn  [R ndiff.nwell.sp]
    set pnw  [R psd.nwell.sp]
    set enc  [max [R nwell.pdiff.enc] [R nwell.nsd.enc]]
    set din  [R nwell.dnwell.in]
    set dout [R nwell.dnwell.out]
    set nww  [R nwell.w]
    set dsp  [R diff.sp]
    set g    [I [dict get $::hodal::layout::rules grid]]
    set tapH [expr {[R licon.w] + 2 * [R tap.licon.enc]}]
    set vp1  [expr {[R via1.w] + 2 * [max [R m1.via1.enc1] [R m2.via1.enc1]]}]
    set h1   [expr {$vp1 / 2}]
    # adders
    set add  {{leaf layer r} { upvar P P; dict lappend P items [list $leaf $layer $r] }}
    set addS {{leaf shapes} { upvar P P; foreach s $shapes { dict lappend P items [list $leaf {*}$s] } }}
    set port {{leaf net layer r} { upvar P P; dict lappend P ports [list $leaf $net $layer $r] }}
    set joint {{layer r} { upvar P P; dict lappend P joints [list $layer $r] }}
    set jointS {{shapes} { upvar P P; foreach s $shapes { dict lappend P joints $s } }}
    set row {{leaf r} {
        upvar P P
        foreach s [dict get $r shapes] { dict lappend P items [list $leaf {*}$s] }
        if {[dict get $r kind] eq "pmos"} { dict lappend P pdiffs [list $leaf [dict get $r name] [dict get $r diff]] }
    }}
    # a mirrored pair of rows: the right one placed (fx fy x0 y0), the left one its mirror image
    set mk {{sizes leaf name} {
        set dev [::hodal::layout::device $sizes $leaf $name]
        set r [::hodal::layout::mos_row $name [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev m] $dev \
            [::hodal::layout::gate_strap $name]]
        dict set r body [dict get $dev b]
        return $r
    }}
    set pair {{rrow lrow fx fy x0 y0} {
        if {[dict get $rrow diff] ne [dict get $lrow diff]} {
            ::hodal::layout::fail "plan: [dict get $lrow name] is not sized like [dict get $rrow name], its mirror image in the floorplan"
        }
        set X [lindex [dict get $lrow diff] 2]
        list [::hodal::layout::place_row $rrow $fx $fy $x0 $y0] \
             [::hodal::layout::place_row $lrow [expr {!$fx}] $fy [expr {-$x0 - $X}] $y0]
    }}
    set mirror {{r} { lassign $r x0 y0 x1 y1; list [expr {-$x1}] $y0 [expr {-$x0}] $y1 }}
    set mirS {{shapes} { set out {}; foreach s $shapes { lassign $s l r; lappend out [list $l [apply $::hodal::layout::mirror_ $r]] }; return $out }}
    set ::hodal::layout::mirror_ $mirror

    # the optional devices of the topology that the floorplan places (MSWN under MSW, left of MSGN)
    foreach opt $::hodal::topo::tbstal::optional {
        if {$opt in {MSWN}} continue
        if {[has $sizes $opt]} { fail "plan: the sizes have the optional device $opt, which the floorplan has no place for yet" }
    }
    # ---- inpair: M2 right of the axis (gate contact outside), M1 its mirror image
    set rM2 [apply $mk $sizes inpair M2]
    set rM1 [apply $mk $sizes inpair M1]
    set W  [lindex [dict get $rM2 diff] 3]
    set xa [expr {$nww / 2 + $ndn}]
    lassign [apply $pair $rM2 $rM1 0 0 $xa 0] M2 M1
    foreach r [list $M1 $M2] { apply $row inpair $r }
    set ty0 [expr {($W - $tapH) / 2}]
    set tx0 [expr {[lindex [B $M2] 2] + $dsp}]
    set tN [tap_at psd VCALN $tx0 $ty0]
    set tP [tap_at psd VCALP [expr {-$tx0 - $tapH}] $ty0]
    apply $addS inpair [dict get $tN shapes]
    apply $addS inpair [dict get $tP shapes]
    set ix1 [expr {$tx0 + $tapH + $pnw}]
    set iy0 [expr {-$ndn}]
    set iy1 [expr {$W + $ndn}]
    set dn [list [expr {-$ix1 - $din}] [expr {$iy0 - $din}] [expr {$ix1 + $din}] [expr {$iy1 + $din}]]
    if {[height $dn] < [R dnwell.w]} { lset dn 3 [expr {[lindex $dn 1] + [R dnwell.w]}]; set iy1 [expr {[lindex $dn 3] - $din}] }
    apply $add inpair dnwell $dn
    dict lappend P dnwells [list inpair $dn]
    set ring [grow $dn $dout]
    lassign $ring rx0 ry0 rx1 ry1
    foreach r [list [list $rx0 $ry0 $rx1 $iy0] [list $rx0 $iy1 $rx1 $ry1] [list $rx0 $iy0 [expr {-$ix1}] $iy1] \
                    [list $ix1 $iy0 $rx1 $iy1] [list [expr {-$nww / 2}] $iy0 [expr {$nww / 2}] $iy1]] {
        apply $add inpair nwell $r
    }
    dict lappend P nwells [list inpair $ring]
    set aR [tap_at nsd AVDD [expr {$ix1 + $enc}] $ty0]
    set aL [tap_at nsd AVDD [expr {-$ix1 - $enc - $tapH}] $ty0]
    apply $addS inpair [dict get $aR shapes]
    apply $addS inpair [dict get $aL shapes]
    # TAIL: one source bus across the axis
    set s1 [T $M1 s]; set s2 [T $M2 s]
    apply $add inpair metal1 [list [lindex $s1 2] [lindex $s1 1] [lindex $s2 0] [lindex $s1 3]]
    apply $port inpair AON metal1 [T $M1 d]
    apply $port inpair AOP metal1 [T $M2 d]
    apply $port inpair INP metal1 [T $M1 g]
    apply $port inpair INN metal1 [T $M2 g]
    apply $port inpair TAIL metal1 $s2
    apply $port inpair VCALP metal1 [T $tP m]
    apply $port inpair VCALN metal1 [T $tN m]
    apply $port inpair AVDD metal1 [T $aR m]
    dict set P pair [dict create M1 $M1 M2 $M2 ring $ring dn $dn tapP $tP tapN $tN avddR $aR avddL $aL]

    # ---- tail: MT under the pair's sources, its drain bus facing them
    set rMT [apply $mk $sizes tail MT]
    lassign [dict get $rMT diff] - - XT WT
    set MT [place_row $rMT 0 0 [expr {-$XT / 2}] [expr {$ry0 - $ndn - $WT}]]
    apply $row tail $MT
    set sT [T $MT s]
    set tT [tap_at psd AVSS [lindex [D $MT] 0] [expr {[lindex $sT 1] - $tapH / 2}] $XT]
    apply $addS tail [dict get $tT shapes]
    apply $port tail TAIL metal1 [T $MT d]
    apply $port tail CK metal1 [T $MT g]
    apply $port tail AVSS metal1 [T $tT m]
    set dT [T $MT d]
    set jw [expr {$XT / 4}]
    set jx0 [max [expr {-$jw}] [lindex $dT 0]]
    set jx1 [min $jw [lindex $dT 2]]
    if {$jx1 - $jx0 < $vp1} { set jx0 [lindex $dT 0]; set jx1 [lindex $dT 2] }
    apply $joint metal1 [list $jx0 [lindex $dT 3] $jx1 [lindex $s2 1]]
    dict set P tail [dict create MT $MT tap $tT]

    # ---- latch: M3/M4 over the pair's drains (gate contacts at the axis), M5/M6 in the VDDB n-well
    set rM4 [apply $mk $sizes latch M4]; set rM3 [apply $mk $sizes latch M3]
    set rM6 [apply $mk $sizes latch M6]; set rM5 [apply $mk $sizes latch M5]
    set a 0
    foreach r [list $rM4 $rM6] {
        set a [max $a [expr {[lindex [dict get $r bbox] 2] - [lindex [dict get $r diff] 2] + [R li.sp] / 2}]]
    }
    set y4 [expr {$ry1 + $ndn}]
    lassign [apply $pair $rM4 $rM3 1 0 $a $y4] M4 M3
    # the VDDB band clear of the deep n-well (nwell.7) and of the reset bands' AVDD n-well (nwell.2a)
    set y6 [expr {[lindex $dn 3] + [R dnwell.nwell.sp] + $enc + 10 * $g}]
    set rMR3 [apply $mk $sizes reset MR3]; set rMR1 [apply $mk $sizes reset MR1]
    set yr [max [expr {[lindex [T $M2 d] 3] + $sp1 - [lindex [dict get $rMR3 terms s] 1]}] [expr {[lindex $dn 3] + 10 * $g}]]
    set Wr [max [lindex [dict get $rMR3 diff] 3] [lindex [dict get $rMR1 diff] 3]]
    # the reset band's n-well: its devices' diffusion and the enclosure, at least nwell.1 tall (a reset
    # pMOS of the drawable minimum width, 0.42 um, leaves less)
    set Hr [max [expr {$Wr + 2 * $enc}] $nww]
    set y6 [max $y6 [expr {$yr - $enc + $Hr + $enc + [R nwell.sp]}] $y6min]
    lassign [apply $pair $rM6 $rM5 1 0 $a $y6] M6 M5
    foreach r [list $M3 $M4 $M5 $M6] { apply $row latch $r }
    set W4 [height [D $M4]]
    # AOP: the pair's drain bus up to M4's source bus (slice joints)
    set d2 [T $M2 d]; set s4 [T $M4 s]
    set jx0 [max [lindex $d2 0] [lindex $s4 0]]
    set jx1 [min [lindex $d2 2] [lindex $s4 2]]
    if {$jx1 - $jx0 < [R m1.w]} { fail "plan: M4's source bus does not meet M2's drain bus" }
    foreach j [list [list $jx0 [lindex $d2 3] $jx1 [lindex $s4 1]]] {
        apply $joint metal1 $j
        apply $joint metal1 [apply $mirror $j]
    }
    # gate lines: M4's and M6's gates (OUTN) on the right, M3's and M5's (OUTP) on the left
    set g4 [T $M4 g]; set g6 [T $M6 g]
    set gl [list [max [lindex $g4 0] [lindex $g6 0]] [lindex $g4 1] [min [lindex $g4 2] [lindex $g6 2]] [lindex $g6 3]]
    apply $add latch metal1 $gl
    apply $add latch metal1 [apply $mirror $gl]
    # drain lines (metal2): M4's drain bus up to M6's (OUTP), mirrored (OUTN)
    set d4 [T $M4 d]; set d6 [T $M6 d]
    set dlx [cx $d6]
    set v4 [via1 $dlx [cy $d4]]
    set v6 [via1 $dlx [cy $d6]]
    set dl [list [expr {$dlx - $h1}] [lindex $d4 1] [expr {$dlx + $h1}] [lindex $d6 3]]
    set shp [concat $v4 $v6 [list [list metal2 $dl]]]
    # crossings (metal2): the right drain line to the left gate line, and its mirror image above
    set glx [expr {-[cx $gl]}]
    set yb [expr {[lindex $d4 3] + [R m2.sp] + $h1}]
    set yb2 [expr {$yb + $vp1 + 2 * [R m2.sp]}]
    set s6 [T $M6 s]
    if {$yb2 + $h1 + [R m2.sp] > [lindex $s6 1]} { fail "plan: no room for the latch's crossings" }
    lappend shp {*}[via1 $glx $yb] [list metal2 [list [expr {$glx - $h1}] [expr {$yb - $h1}] [lindex $dl 2] [expr {$yb + $h1}]]]
    apply $addS latch $shp
    set shpm [apply $mirS $shp]
    # the mirror image's crossing sits at yb2
    set out {}
    foreach s $shpm {
        lassign $s l r
        lassign $r x0 y0 x1 y1
        if {$y0 >= $yb - $h1 && $y1 <= $yb + $h1} { set r [list $x0 [expr {$y0 + $yb2 - $yb}] $x1 [expr {$y1 + $yb2 - $yb}]] }
        lappend out [list $l $r]
    }
    apply $addS latch $out
    # VDDB: M5's and M6's source buses joined in metal2 across the axis; the n-well tap at the axis
    set vx [expr {[lindex $s6 0] + $h1}]
    set sv [concat [via1 $vx [cy $s6]] [via1 [expr {-$vx}] [cy $s6]] \
        [list [list metal2 [list [expr {-$vx - $h1}] [lindex $s6 1] [expr {$vx + $h1}] [lindex $s6 3]]]]]
    set tyv [max $y6 [expr {[lindex $g6 3] + $sp1}]]
    set tV [tap_at nsd VDDB [expr {-$tapH / 2}] $tyv]
    lappend sv {*}[dict get $tV shapes]
    set tvm [T $tV m]
    lappend sv {*}[via1 0 [cy $tvm]] [list metal2 [list [expr {-$h1}] [lindex $s6 1] $h1 [expr {[cy $tvm] + $h1}]]]
    apply $addS latch $sv
    set X6 [lindex [D $M6] 2]
    set nwL [list [expr {[lindex [D $M5] 0] - $enc}] [expr {$y6 - $enc}] [expr {[lindex [D $M6] 2] + $enc}] \
        [expr {[max [lindex [D $M6] 3] [lindex [B $tV] 3]] + $enc}]]
    apply $add latch nwell $nwL
    dict lappend P nwells [list latch $nwL]
    # AVSS taps between the crossings and the drain lines' lower vias, one each side
    set tA [tap_at psd AVSS [lindex [D $M4] 0] [expr {[lindex $d4 3] + $sp1}]]
    apply $addS latch [dict get $tA shapes]
    apply $addS latch [apply $mirS [dict get $tA shapes]]
    apply $port latch OUTP metal2 $dl
    apply $port latch OUTN metal2 [apply $mirror $dl]
    apply $port latch AOP metal1 $s4
    apply $port latch AON metal1 [T $M3 s]
    apply $port latch VDDB metal1 $s6
    apply $port latch AVSS metal1 [T $tA m]
    dict set P latch [dict create M3 $M3 M4 $M4 M5 $M5 M6 $M6 nwell $nwL drainline $dl]

    # ---- reset, right band: MR3 (OUTP) beside M4, MR1 (AOP) outside it, in an AVDD n-well on the ring
    # (rMR3, rMR1, yr, Wr and Hr were computed with the VDDB band's height above)
    set rMR4 [apply $mk $sizes reset MR4]; set rMR2 [apply $mk $sizes reset MR2]
    set x3 [expr {[lindex [D $M4] 2] + $ndn + $enc}]
    lassign [apply $pair $rMR3 $rMR4 0 0 $x3 $yr] MR3 MR4
    set x1 [expr {[lindex [B $MR3] 2] + $dsp}]
    lassign [apply $pair $rMR1 $rMR2 0 1 $x1 $yr] MR1 MR2
    foreach r [list $MR1 $MR2 $MR3 $MR4] { apply $row reset $r }
    # AOP: MR1's drain bus down to M2's over their common span; where MR1 reaches past M2's drain bus,
    # M2's drain bus goes on right (clear of the pair's taps below and of the band above) to MR1's
    set dr1 [T $MR1 d]
    if {[lindex $dr1 1] < [lindex $d2 3] + $sp1} { fail "plan: MR1's drain bus does not sit over M2's" }
    set jx0 [max [lindex $dr1 0] [lindex $d2 0]]
    set jx1 [min [lindex $dr1 2] [lindex $d2 2]]
    set js {}
    if {$jx1 - $jx0 < $vp1 && [lindex $dr1 2] > [lindex $d2 2]} {
        set jx0 [lindex $dr1 0]
        set jx1 [expr {$jx0 + $vp1}]
        lappend js [list [lindex $d2 2] [lindex $d2 1] $jx1 [lindex $d2 3]]
    }
    # (a drain bus of one or two fingers within M2's: the joint as wide as the bus)
    if {$jx1 - $jx0 < [R m1.w]} { fail "plan: MR1's drain bus and M2's share less than met1.1 for their AOP joint" }
    lappend js [list $jx0 [lindex $d2 3] $jx1 [lindex $dr1 1]]
    foreach j $js {
        apply $joint metal1 $j
        apply $joint metal1 [apply $mirror $j]
    }
    # OUTP: M4's drain-line via out to MR3's drain bus (slice joints)
    set dr3 [T $MR3 d]
    foreach j [list [list [lindex $dl 0] [lindex $d4 1] [lindex $dr3 2] [lindex $d4 3]] \
                    [list [lindex $dr3 0] [lindex $dr3 1] [lindex $dr3 2] [lindex $d4 3]]] {
        apply $joint metal1 $j
        apply $joint metal1 [apply $mirror $j]
    }
    # AVDD: MR1's source bus out to the band's tap, MR3's source bus to it in metal2
    set tR [tap_at nsd AVDD [expr {[lindex [B $MR1] 2] + $dsp}] [expr {$yr + ($Wr - $tapH) / 2}]]
    set sr1 [T $MR1 s]; set sr3 [T $MR3 s]; set trm [T $tR m]
    set shp [dict get $tR shapes]
    lappend shp [list metal1 [list [lindex $sr1 0] [lindex $sr1 1] [lindex $trm 2] [lindex $sr1 3]]]
    lappend shp [list metal1 [list [lindex $trm 0] [lindex $sr3 1] [lindex $trm 2] [lindex $sr1 3]]]
    set va [expr {[lindex $sr3 2] - $h1}]
    set vt [cx $trm]
    lappend shp {*}[via1 $va [cy $sr3]] {*}[via1 $vt [cy $sr3]]
    lappend shp [list metal2 [list [expr {$va - $h1}] [expr {[cy $sr3] - $h1}] [expr {$vt + $h1}] [expr {[cy $sr3] + $h1}]]]
    # CK: MR3's gate and MR1's gate in metal2
    set gr3 [T $MR3 g]; set gr1 [T $MR1 g]
    set c3x [cx $gr3]; set c3y [expr {[lindex $gr3 1] + $h1}]
    set c1x [cx $gr1]; set c1y [expr {[lindex $gr1 3] - $h1}]
    lappend shp {*}[via1 $c3x $c3y] {*}[via1 $c1x $c1y]
    lappend shp [list metal2 [list [expr {$c3x - $h1}] [expr {$c3y - $h1}] [expr {$c3x + $h1}] [expr {$c1y + $h1}]]]
    lappend shp [list metal2 [list [expr {$c3x - $h1}] [expr {$c1y - $h1}] [expr {$c1x + $h1}] [expr {$c1y + $h1}]]]
    apply $addS reset $shp
    apply $addS reset [apply $mirS $shp]
    set nwR [list [expr {[lindex [D $MR3] 0] - $enc}] [expr {$yr - $enc}] [expr {[lindex [B $tR] 2] + $enc}] [expr {$yr - $enc + $Hr}]]
    apply $add reset nwell $nwR
    apply $add reset nwell [apply $mirror $nwR]
    # AVDD and CK across the axis in metal3
    set cr {}
    foreach {x y} [list $va [cy $sr3] $c3x $c1y] {
        lappend cr {*}[via2 $x $y] {*}[via2 [expr {-$x}] $y]
        set hw [expr {[R m3.w] / 2}]
        lappend cr [list metal3 [list [expr {-$x}] [expr {$y - $hw}] $x [expr {$y + $hw}]]]
    }
    apply $addS reset $cr
    dict set P reset [dict create MR1 $MR1 MR3 $MR3 tapR $tR ck [list [expr {$c1x + $h1}] [expr {$c1y - $h1}] [expr {$c1x + $h1}] [expr {$c1y + $h1}]]]
    apply $port reset AOP metal1 $dr1
    apply $port reset AON metal1 [T $MR2 d]
    apply $port reset OUTP metal1 $dr3
    apply $port reset OUTN metal1 [T $MR4 d]
    apply $port reset CK metal1 $gr1
    apply $port reset AVDD metal1 $trm

    # ---- reset, VDDB band: MSW beside M6 (drain bus at the bottom), MSGP beside it, MSGN under MSGP;
    # MSWN (if sized) under MSW and left of MSGN, its drain bus on MSW's (VDDB) and its source bus over
    # MR1's (AVDD), one AVSS tap strip under MSWN and MSGN
    set rMSW [apply $mk $sizes reset MSW]
    set MSW [place_row $rMSW 0 1 [expr {[lindex [D $M6] 2] + $dsp}] $y6]
    set rMSGP [apply $mk $sizes reset MSGP]
    set MSGP [place_row $rMSGP 0 0 [expr {[lindex [B $MSW] 2] + $dsp}] $y6]
    set spg [T $MSGP s]; set dpg [T $MSGP d]
    set rMSGN [apply $mk $sizes reset MSGN]
    lassign [dict get $rMSGN diff] - - XN WN
    set dnrel [dict get $rMSGN terms d]
    set xn [expr {[cx $dpg] - [cx $dnrel]}]
    set yn [expr {[lindex $spg 1] - $sp1 - [lindex $dnrel 3]}]
    set MSGN [place_row $rMSGN 0 0 $xn $yn]
    if {$yn + $WN + $ndn > $y6 - $enc} { fail "plan: MSGN does not fit under the VDDB n-well" }
    set dw [T $MSW d]
    set sw [T $MSW s]
    set sn [T $MSGN s]
    set MSWN {}
    set low [B $MSGN]
    if {[has $sizes MSWN]} {
        set rMSWN [apply $mk $sizes reset MSWN]
        if {[dict get $rMSWN kind] ne "nmos"} { fail "plan: MSWN is no nMOS, and its place is on the AVSS substrate" }
        lassign [dict get $rMSWN diff] - - XW WW
        set xsw [expr {[lindex [D $MSGN] 0] - $dsp - [lindex [dict get $rMSWN bbox] 2]}]
        set ysw [expr {[lindex $dw 1] - [lindex [dict get $rMSWN terms d] 1]}]
        set MSWN [place_row $rMSWN 0 0 $xsw $ysw]
        if {$ysw + $WW + $ndn > $y6 - $enc} { fail "plan: MSWN does not fit under the VDDB n-well" }
        if {$xsw < [lindex [D $MSW] 0]} { fail "plan: MSWN does not fit under MSW, left of MSGN" }
        if {[lindex [T $MSWN d] 2] > [lindex [T $MSGP s] 0] + $vp1} { fail "plan: MSWN's drain bus reaches under MSGP" }
        if {[lindex [T $MSWN s] 1] - $sp1 < [lindex $sn 1] - $tapH / 2 + $tapH} { fail "plan: no room for the AVSS tap under MSWN" }
        set low [union $low [B $MSWN]]
    }
    # the AVSS tap strip under MSGN's source bus (and under MSWN)
    set txn [expr {$MSWN eq "" ? [lindex [D $MSGN] 0] : [lindex [D $MSWN] 0]}]
    set tN2 [tap_at psd AVSS $txn [expr {[lindex $sn 1] - $tapH / 2}] [expr {[lindex [D $MSGN] 2] - $txn}]]
    set low [union $low [B $tN2]]
    # MSGN, MSWN and the tap clear of the reset band's n-well, metal1 and metal2 where they sit over it
    set nb [lindex $low 1]
    set top [max [expr {[lindex $nwR 3] + $ndn}] [expr {[lindex [B $MR1] 3] + $sp1}] [expr {[lindex [B $MR3] 3] + $sp1}] \
                 [expr {[lindex $d4 3] + $sp1}] [expr {[lindex $gr1 3] + $sp1}] [expr {[lindex [B $tR] 3] + $sp1}]]
    if {[lindex $low 2] + $dsp > [lindex $nwR 0] && [lindex $low 0] - $dsp < [lindex $nwR 2] && $nb < $top} {
        return -code error -errorcode HODAL_Y6 [expr {$y6 + $top - $nb}]
    }
    foreach r [list $MSW $MSGP $MSGN] { apply $row reset $r }
    if {$MSWN ne ""} { apply $row reset $MSWN }
    set shp {}
    # SWG: MSW's gate to MSGP's drain bus (metal1), MSGN's drain up to it (metal2)
    set gw [T $MSW g]
    lappend shp [list metal1 [list [lindex $gw 0] [lindex $dpg 1] [expr {[lindex $dpg 0] + $vp1}] [lindex $gw 3]]]
    set dng [T $MSGN d]
    set sx [cx $dng]
    lappend shp {*}[via1 $sx [cy $dng]] {*}[via1 $sx [cy $dpg]]
    lappend shp [list metal2 [list [expr {$sx - $h1}] [expr {[cy $dng] - $h1}] [expr {$sx + $h1}] [expr {[cy $dpg] + $h1}]]]
    # VDDB: MSW's drain bus to MSGP's source bus (and to MSWN's drain bus, at the same height)
    lappend shp [list metal1 [list [expr {[lindex $dw 2] - $vp1}] [lindex $spg 1] [expr {[lindex $spg 0] + $vp1}] [lindex $dw 3]]]
    if {$MSWN ne ""} {
        set dnw [T $MSWN d]
        lappend shp [list metal1 [list [min [lindex $dw 0] [lindex $dnw 0]] [lindex $dw 1] [max [lindex $dw 2] [lindex $dnw 2]] [lindex $dw 3]]]
    }
    # CKB: MSGN's gate to MSGP's gate (metal2)
    set gn [T $MSGN g]; set gp [T $MSGP g]
    set kx [cx $gp]; set ky [expr {[lindex $gp 1] + $h1}]
    set nx [cx $gn]; set ny [cy $gn]; set ny2 $ny
    lappend shp {*}[via1 $kx $ky] {*}[via1 $nx $ny]
    lappend shp [list metal2 [list [expr {$nx - $h1}] [expr {$ny - $h1}] [expr {$kx + $h1}] [expr {$ny + $h1}]]]
    lappend shp [list metal2 [list [expr {$kx - $h1}] [expr {$ny - $h1}] [expr {$kx + $h1}] [expr {$ky + $h1}]]]
    # AVDD: one metal2 line from MR1's AVDD metal1 (its source bus and the run on to the band's tap, so
    # a narrow bus of one or two fingers still takes the via) up to MSW's source bus (and MSWN's on the
    # way), where they overlap
    set ar1 [list [lindex $sr1 0] [lindex $sr1 1] [lindex $trm 2] [lindex $sr1 3]]
    set xlo [max [lindex $ar1 0] [lindex $sw 0]]
    set xhi [min [lindex $ar1 2] [lindex $sw 2]]
    if {$MSWN ne ""} {
        set snw [T $MSWN s]
        set xlo [max $xlo [lindex $snw 0]]
        set xhi [min $xhi [lindex $snw 2]]
    }
    # (at the slice's AVDD via on MSW's source bus, xw, where it can be, else clear of it by a via pitch)
    set xw [expr {[lindex $sw 2] - $h1}]
    set xA [min [expr {$xhi - $h1}] [max [expr {$xlo + $h1}] $xw]]
    if {$xA - $h1 < $xlo} { fail "plan: MR1's and MSW's source buses do not overlap for their AVDD line" }
    if {$xA != $xw && abs($xw - $xA) < $vp1 + [R via1.sp]} { fail "plan: the AVDD line's via on MSW's source bus is within via.2 of the slice's" }
    lappend shp {*}[via1 $xA [cy $sr1]] {*}[via1 $xA [cy $sw]]
    lappend shp [list metal2 [list [expr {$xA - $h1}] [expr {[cy $sr1] - $h1}] [expr {$xA + $h1}] [expr {[cy $sw] + $h1}]]]
    if {$MSWN ne ""} {
        lappend shp {*}[via1 $xA [cy $snw]]
        # CKB: MSWN's gate down to MSGN's gate line (metal2)
        set gnw [T $MSWN g]
        set gxw [cx $gnw]; set gyw [cy $gnw]
        if {$gxw - $h1 - [R m2.sp] < $xA + $h1} { fail "plan: MSWN's gate line is within met2.2 of its AVDD line" }
        lappend shp {*}[via1 $gxw $gyw]
        lappend shp [list metal2 [list [expr {$gxw - $h1}] [expr {$ny - $h1}] [expr {$gxw + $h1}] [expr {$gyw + $h1}]]]
        lappend shp [list metal2 [list [expr {$gxw - $h1}] [expr {$ny - $h1}] $nx [expr {$ny + $h1}]]]
    }
    # the VDDB n-well tap right of MSGP, joined to its source bus in metal1
    set Wv [max [height [D $MSW]] [height [D $MSGP]]]
    set tW [tap_at nsd VDDB [expr {[lindex [B $MSGP] 2] + $dsp}] [expr {$y6 + ($Wv - $tapH) / 2}]]
    lappend shp {*}[dict get $tW shapes]
    set twm [T $tW m]
    lappend shp [list metal1 [list [lindex $twm 0] [lindex $spg 1] [lindex $twm 2] [lindex $twm 3]]]
    lappend shp [list metal1 [list [lindex $spg 0] [lindex $spg 1] [lindex $twm 2] [lindex $spg 3]]]
    # the AVSS tap strip, its metal1 carried on right to the slice's AVSS line (xd), clear of the reset
    # band's CK and AVDD metal2 and of the ring's AVDD via
    lappend shp {*}[dict get $tN2 shapes]
    set tn2 [T $tN2 m]
    set xd [max [cx $tn2] [expr {[max $vt [cx [T $aR m]] [expr {$c1x + $h1}]] + 2 * $h1 + [R m2.sp]}]]
    lappend shp [list metal1 [list [lindex $tn2 0] [lindex $tn2 1] [max [lindex $tn2 2] [expr {$xd + $h1}]] [lindex $tn2 3]]]
    apply $addS reset $shp
    set nwV [list [expr {[lindex [D $MSW] 0] - $enc}] [expr {$y6 - $enc}] [expr {[lindex [B $tW] 2] + $enc}] [expr {$y6 + $Wv + $enc}]]
    apply $add reset nwell $nwV
    dict lappend P nwells [list reset $nwV]
    apply $port reset VDDB metal1 $dw
    apply $port reset CKB metal1 $gn
    apply $port reset AVSS metal1 [T $tN2 m]
    # VDDB joint: M6's source bus to MSW's drain bus (slice)
    apply $joint metal1 [list [expr {[lindex $s6 2] - $vp1}] [lindex $s6 1] [expr {[lindex $dw 0] + $vp1}] [lindex $dw 3]]
    dict set P reset2 [dict create MSW $MSW MSGP $MSGP MSGN $MSGN MSWN $MSWN tapW $tW ckb [list $nx $ny] xd $xd]
    dict set P y6 $y6

    # ---- bstdrv: a column right of the VDDB n-well, gates at the left (towards the SWG inverter):
    # MB1N (drain CKB on top), MB1P (drain CKB at the bottom), MB2P (source AVDD shared), MB2N
    set xb [expr {[lindex $nwV 2] + [R nwell.sp] + $enc}]
    set rB1N [apply $mk $sizes bstdrv MB1N]; set rB1P [apply $mk $sizes bstdrv MB1P]
    set rB2P [apply $mk $sizes bstdrv MB2P]; set rB2N [apply $mk $sizes bstdrv MB2N]
    set yb1 [expr {$yr + [lindex [dict get $rB1N terms s] 3] - [lindex [dict get $rB1N terms s] 1]}]
    set B1N [place_row $rB1N 1 0 $xb $yb1]
    set W1N [height [D $B1N]]; set W1P [lindex [dict get $rB1P diff] 3]
    # (fy = 1: the drain bus sits below the diffusion by the row's drain offset)
    set doff [expr {[lindex [dict get $rB1P terms d] 1] - $W1P}]
    set yb2 [max [expr {$yb1 + $W1N + $ndn + $enc}] [expr {[lindex [T $B1N d] 3] + $sp1 + $doff + ([lindex [dict get $rB1P terms d] 3] - [lindex [dict get $rB1P terms d] 1])}]]
    # the driver's n-well (from MB1P's diffusion down by enc) clear of the pair's deep n-well (nwell.7):
    # the column goes right where the n-well is not above the deep n-well by the rule
    if {$yb2 - $enc < [lindex $dn 3] + [R dnwell.nwell.sp]} {
        set xdn [expr {[lindex $dn 2] + [R dnwell.nwell.sp] + $enc}]
        if {$xdn > $xb} {
            set xb $xdn
            set B1N [place_row $rB1N 1 0 $xb $yb1]
        }
    }
    set B1P [place_row $rB1P 1 1 $xb $yb2]
    set sB1P [T $B1P s]
    set so2 [expr {-[lindex [dict get $rB2P terms s] 1]}]
    set yb3 [expr {[lindex $sB1P 1] + $so2}]
    set B2P [place_row $rB2P 1 0 $xb $yb3]
    set dB2P [T $B2P d]
    set W2N [lindex [dict get $rB2N diff] 3]
    set dh [expr {[lindex [dict get $rB2N terms d] 3] - [lindex [dict get $rB2N terms d] 1]}]
    set doffN [expr {[lindex [dict get $rB2N terms d] 1] - $W2N}]
    set yb4 [max [expr {[lindex [D $B2P] 3] + $enc + $ndn}] [expr {[lindex $dB2P 3] + $sp1 + $doffN + $dh}]]
    set B2N [place_row $rB2N 1 1 $xb $yb4]
    foreach r [list $B1N $B1P $B2P $B2N] { apply $row bstdrv $r }
    set shp {}
    # CKB: MB1N's and MB1P's drain buses joined; MB2P's and MB2N's gates on a metal2 line at the left
    set d1n [T $B1N d]; set d1p [T $B1P d]
    lappend shp [list metal1 [list [lindex $d1n 0] [lindex $d1n 1] [min [lindex $d1n 2] [lindex $d1p 2]] [lindex $d1p 3]]]
    set g1n [T $B1N g]; set g1p [T $B1P g]; set g2p [T $B2P g]; set g2n [T $B2N g]
    set xck [expr {[min [lindex $g1n 2] [lindex $g1p 2]] - $h1}]
    set xkb [expr {$xck - $vp1 - [R m2.sp] - 14 * $g}]
    set kb0 [expr {$xkb - $h1}]
    lappend shp [list metal1 [list $kb0 [lindex $d1n 1] [lindex $d1n 0] [lindex $d1n 3]]]
    lappend shp [list metal1 [list $kb0 [lindex $g2p 1] [lindex $g2p 0] [lindex $g2p 3]]]
    lappend shp [list metal1 [list $kb0 [lindex $g2n 1] [lindex $g2n 0] [lindex $g2n 3]]]
    foreach y [list [cy $d1n] [cy $g2p] [cy $g2n]] { lappend shp {*}[via1 $xkb $y] }
    set ckb_line [list $kb0 [expr {[cy $d1n] - $h1}] [expr {$xkb + $h1}] [expr {[cy $g2n] + $h1}]]
    lappend shp [list metal2 $ckb_line]
    # CK: MB1N's and MB1P's gates on a metal2 line
    set ck1 [expr {[lindex $g1n 1] + $h1}]; set ck2 [expr {[lindex $g1p 3] - $h1}]
    lappend shp {*}[via1 $xck $ck1] {*}[via1 $xck $ck2]
    set ck_line [list [expr {$xck - $h1}] [expr {$ck1 - $h1}] [expr {$xck + $h1}] [expr {$ck2 + $h1}]]
    lappend shp [list metal2 $ck_line]
    # BST: MB2P's and MB2N's drain buses joined
    set d2n [T $B2N d]
    lappend shp [list metal1 [list [max [lindex $dB2P 0] [lindex $d2n 0]] [lindex $dB2P 1] [min [lindex $dB2P 2] [lindex $d2n 2]] [lindex $d2n 3]]]
    # AVDD: MB1P's and MB2P's source buses (they overlap), the n-well tap at their right
    set s2p [T $B2P s]
    lappend shp [list metal1 [list [lindex $sB1P 0] [lindex $sB1P 1] [lindex $s2p 2] [lindex $s2p 3]]]
    set xr [max [lindex [D $B2P] 2] [lindex [D $B1P] 2]]
    set tAV [tap_at nsd AVDD [expr {$xr + $dsp}] [expr {[cy $sB1P] - $tapH / 2}]]
    lappend shp {*}[dict get $tAV shapes]
    lappend shp [list metal1 [list [lindex $s2p 2] [lindex $sB1P 1] [lindex [T $tAV m] 2] [lindex $sB1P 3]]]
    # AVSS: taps under MB1N's and over MB2N's source buses
    set s1n [T $B1N s]; set s2n [T $B2N s]
    set X1N [lindex [dict get $rB1N diff] 2]; set X2N [lindex [dict get $rB2N diff] 2]
    set tS1 [tap_at psd AVSS [lindex [D $B1N] 0] [expr {[lindex $s1n 1] - $tapH / 2}] $X1N]
    set tS2 [tap_at psd AVSS [lindex [D $B2N] 0] [expr {[lindex $s2n 3] - $tapH / 2}] $X2N]
    lappend shp {*}[dict get $tS1 shapes] {*}[dict get $tS2 shapes]
    # MB1N's and MB2N's AVSS taps joined in metal2
    set tm1 [T $tS1 m]; set tm2 [T $tS2 m]
    set xav [expr {[lindex $tm1 2] - $h1}]
    lappend shp {*}[via1 $xav [cy $tm1]] {*}[via1 $xav [cy $tm2]]
    lappend shp [list metal2 [list [expr {$xav - $h1}] [expr {[cy $tm1] - $h1}] [expr {$xav + $h1}] [expr {[cy $tm2] + $h1}]]]
    apply $addS bstdrv $shp
    set nwB [list [expr {$xb - $enc}] [expr {[lindex [D $B1P] 1] - $enc}] [expr {[lindex [B $tAV] 2] + $enc}] [expr {[lindex [D $B2P] 3] + $enc}]]
    apply $add bstdrv nwell $nwB
    dict lappend P nwells [list bstdrv $nwB]
    apply $port bstdrv CK metal2 $ck_line
    apply $port bstdrv CKB metal2 $ckb_line
    apply $port bstdrv BST metal1 $dB2P
    apply $port bstdrv AVDD metal1 [T $tAV m]
    apply $port bstdrv AVSS metal1 [T $tS1 m]
    dict set P bstdrv [dict create ck $ck_line ckb $ckb_line bst $dB2P d2n $d2n avdd [T $tAV m] B2N $B2N B2P $B2P nwell $nwB]

    # ---- cb: CB over the driver's pMOS (BST via2 beside its right edge), CDN right of the ring and
    # CDP its mirror image, their AVSS plates joined under the tail; every top plate leaves on metal4
    # clear of its capm by capm.11 and drops to its net's metal1 there.
    set ce [R m3.capm.enc]
    set caps {}
    foreach name {CB CDP CDN} {
        set dev [device $sizes cb $name]
        if {[::hodal::sizes::kind [dict get $dev model]] ne "mim"} { fail "cb: $name is no MIM" }
        set Wc [expr {round(double([dict get $dev w]) / [dict get $::hodal::layout::rules grid])}]
        set Lc [expr {round(double([dict get $dev l]) / [dict get $::hodal::layout::rules grid])}]
        if {[min $Wc $Lc] - 2 * [R capm.mimcc.enc] < [R mimcc.w]} {
            fail "cb: $name w [dict get $dev w] l [dict get $dev l] um leaves no room for its top-plate contact"
        }
        dict set caps $name [dict create dev $dev W $Wc L $Lc]
    }
    set bB [B $B2P]
    set twc [T $tW m]
    set cbx0 [expr {$xb + [R capm.m3.sp] + 2 * $vp1}]
    set cby0 [expr {[cy $dB2P] - [dict get $caps CB L] / 2}]
    dict set caps CB capm [list $cbx0 $cby0 [expr {$cbx0 + [dict get $caps CB W]}] [expr {$cby0 + [dict get $caps CB L]}]]
    set cnx0 [expr {$rx1 + [R capm.m3.sp]}]
    set cny0 [expr {[cy [T $tN m]] - [dict get $caps CDN L] / 2}]
    set cntop [expr {$c1y - [area_side m3.area] / 2 - [R capm.m3.sp]}]
    if {$cny0 + [dict get $caps CDN L] > $cntop} { set cny0 [expr {$cntop - [dict get $caps CDN L]}] }
    dict set caps CDN capm [list $cnx0 $cny0 [expr {$cnx0 + [dict get $caps CDN W]}] [expr {$cny0 + [dict get $caps CDN L]}]]
    set cpx1 [expr {-$cnx0}]
    dict set caps CDP capm [list [expr {$cpx1 - [dict get $caps CDP W]}] $cny0 $cpx1 [expr {$cny0 + [dict get $caps CDP L]}]]
    set shp {}
    set sw4 [max [R m4.w] [expr {[R via3.w] + 2 * [R m4.via3.enc]}]]
    foreach name {CB CDP CDN} {
        set c [dict get $caps $name capm]
        lappend shp [list mimcap $c]
        set cc [grow $c [expr {-[R capm.mimcc.enc]}]]
        lappend shp [list mimcc $cc]
        lappend shp [list metal4 [grow $cc [R m4.mimcc.enc]]]
    }
    # top plates out on metal4 to a via stack on their nets' metal1
    set hw4 [expr {$sw4 / 2}]
    set stack {{x y} { concat [::hodal::layout::via1 $x $y] [::hodal::layout::via2 $x $y] [::hodal::layout::via3 $x $y] }}
    set vx [cx $twc]; set vy [cy $twc]
    lappend shp {*}[apply $stack $vx $vy]
    set cbc [dict get $caps CB capm]
    set xt [expr {[lindex $cbc 0] + [R capm.mimcc.enc] + $hw4}]
    lappend shp [list metal4 [list [expr {$vx - $hw4}] [expr {$vy - $hw4}] [expr {$xt + $hw4}] [expr {$vy + $hw4}]]]
    lappend shp [list metal4 [list [expr {$xt - $hw4}] [min [expr {$vy - $hw4}] [cy $cbc]] [expr {$xt + $hw4}] [max [expr {$vy + $hw4}] [cy $cbc]]]]
    set tnm [T $tN m]
    set nx [cx $tnm]; set ny [cy $tnm]
    set cnm [dict get $caps CDN capm]
    if {[lindex $cnm 0] - ($nx + [area_side m3.area] / 2) < [R capm.m3.sp]} { fail "cb: CDN's via stack is within capm.11 of its capm" }
    lappend shp {*}[apply $stack $nx $ny]
    lappend shp [list metal4 [list [expr {$nx - $hw4}] [expr {$ny - $hw4}] [expr {[lindex $cnm 0] + [R capm.mimcc.enc]}] [expr {$ny + $hw4}]]]
    lappend shp {*}[apply $stack [expr {-$nx}] $ny]
    lappend shp [list metal4 [list [expr {[lindex [dict get $caps CDP capm] 2] - [R capm.mimcc.enc]}] [expr {$ny - $hw4}] [expr {-$nx + $hw4}] [expr {$ny + $hw4}]]]
    # bottom plates: BST with a via2 (and via1 down to MB2P's drain bus) beside CB's right edge
    set c [dict get $caps CB capm]
    set v2 [R via2.w]
    set bx [expr {[lindex $c 2] + [R capm.via2.sp] + $v2 / 2}]
    set by [cy $dB2P]
    if {$by < [lindex $c 1] + $v2 || $by > [lindex $c 3] - $v2} { fail "cb: MB2P's drain bus does not pass beside CB" }
    if {$bx + $h1 > [lindex $dB2P 2]} { fail "cb: CB's BST via is past MB2P's drain bus" }
    set bstv [concat [via1 $bx $by] [via2 $bx $by]]
    lappend shp {*}$bstv
    lappend shp [list metal3 [grow $c $ce]]
    # AVSS: CDP's and CDN's plates, joined by metal3 down to the tail's tap and across under it
    set tm [T $tT m]
    set ay [cy $tm]
    set hw3 [expr {[R m3.w] / 2}]
    foreach name {CDP CDN} { lappend shp [list metal3 [grow [dict get $caps $name capm] $ce]] }
    set ax [expr {[cx $cnm]}]
    lappend shp [list metal3 [list [expr {-$ax - $hw3}] [expr {$ay - $hw3}] [expr {$ax + $hw3}] [expr {$ay + $hw3}]]]
    lappend shp [list metal3 [list [expr {$ax - $hw3}] [expr {$ay - $hw3}] [expr {$ax + $hw3}] [lindex $cnm 1]]]
    lappend shp [list metal3 [list [expr {-$ax - $hw3}] [expr {$ay - $hw3}] [expr {-$ax + $hw3}] [lindex $cnm 1]]]
    apply $addS cb $shp
    dict set P cb [dict create caps $caps]
    apply $port cb VDDB metal1 [pad $vx $vy $vp1]
    apply $port cb BST metal1 [pad $bx $by $vp1]
    apply $port cb VCALP metal1 [pad [expr {-$nx}] $ny $vp1]
    apply $port cb VCALN metal1 [pad $nx $ny $vp1]
    apply $port cb AVSS metal3 [list [expr {-$hw3}] [expr {$ay - $hw3}] $hw3 [expr {$ay + $hw3}]]
    # AVSS down to the tail's tap (slice)
    apply $jointS [concat [via1 0 $ay] [via2 0 $ay]]

    # ---- the slice's other joints
    # CK: the tail's gate out to the driver's CK line (metal1, via1); the reset's metal3 CK over to it
    set gT [T $MT g]
    set ckl [dict get $P bstdrv ck]
    set xckc [cx $ckl]
    apply $joint metal1 [list [lindex $gT 0] [lindex $gT 1] [expr {$xckc + $h1}] [lindex $gT 3]]
    apply $jointS [via1 $xckc [cy $gT]]
    apply $joint metal2 [list [expr {$xckc - $h1}] [expr {[cy $gT] - $h1}] [expr {$xckc + $h1}] [lindex $ckl 1]]
    apply $jointS [via2 $xckc $c1y]
    apply $joint metal3 [list $c3x [expr {$c1y - $hw3}] $xckc [expr {$c1y + $hw3}]]
    # CKB: the SWG inverter's gate line over to the driver's CKB line (metal2)
    set kbl [dict get $P bstdrv ckb]
    apply $joint metal2 [list [expr {$kx - $h1}] [expr {$ny2 - $h1}] [lindex $kbl 2] [expr {$ny2 + $h1}]]
    # AVDD: the ring's taps to the reset bands' metal2; the driver's source bus to MSW's over metal3
    set am [T $aR m]
    set ax2 [cx $am]
    set j [concat [via1 $ax2 [cy $am]] [list [list metal2 [list [expr {$ax2 - $h1}] [expr {[cy $am] - $h1}] [expr {$ax2 + $h1}] [expr {[cy $sr3] + $h1}]]] \
                                      [list metal2 [list [expr {$vt - $h1}] [expr {[cy $sr3] - $h1}] [expr {$ax2 + $h1}] [expr {[cy $sr3] + $h1}]]]]]
    apply $jointS $j
    apply $jointS [apply $mirS $j]
    set sb1 $sB1P
    set xa2 [expr {[lindex $sb1 0] + $h1}]
    set yh [expr {[lindex $sw 3] + [R m3.sp] + [area_side m3.area]}]
    set xw [expr {[lindex $sw 2] - $h1}]
    apply $jointS [concat [via1 $xa2 [cy $sb1]] [via2 $xa2 $yh] [via2 $xw $yh] [via1 $xw [cy $sw]]]
    apply $joint metal2 [list [expr {$xa2 - $h1}] [expr {[cy $sb1] - $h1}] [expr {$xa2 + $h1}] $yh]
    apply $joint metal2 [list [expr {$xw - $h1}] [expr {[cy $sw] - $h1}] [expr {$xw + $h1}] $yh]
    apply $joint metal3 [list $xw [expr {$yh - $hw3}] $xa2 [expr {$yh + $hw3}]]
    if {[lindex [dict get $caps CB capm] 0] - ($xa2 + [area_side m3.area] / 2) < [R capm.m3.sp]} { fail "plan: the AVDD via is within capm.11 of CB" }
    # AVSS: the driver's tap and the reset's AVSS tap strip (its metal1 carried on to xd) down to the AVSS
    # metal3 under the tail
    set tm1 [T $tS1 m]
    set xav [expr {[lindex $tm1 2] - $h1}]
    set tn2 [T $tN2 m]
    set xsn $xd
    apply $jointS [concat [via2 $xav $ay] [via2 $xsn $ay] [via1 $xsn [cy $tn2]]]
    apply $joint metal2 [list [expr {$xav - $h1}] [expr {$ay - $h1}] [expr {$xav + $h1}] [cy $tm1]]
    apply $joint metal2 [list [expr {$xsn - $h1}] [expr {$ay - $h1}] [expr {$xsn + $h1}] [cy $tn2]]
    apply $joint metal3 [list $ax [expr {$ay - $hw3}] $xav [expr {$ay + $hw3}]]
    # slice labels: ports then probes
    set lab {}
    foreach {net layer r} [list \
        INP metal1 [T $M1 g] INN metal1 [T $M2 g] CK metal1 $gT VCALP metal1 [T $tP m] VCALN metal1 [T $tN m] \
        OUTP metal2 $dl OUTN metal2 [apply $mirror $dl] AVDD metal1 [T $aR m] AVSS metal1 $tm \
        AOP metal1 $d2 AON metal1 [T $M1 d] VDDB metal1 $s6 BST metal1 $dB2P] {
        dict set lab $net [list $layer $r]
    }
    dict set P labels $lab
    # latch-up (LU.3, checked in every leaf on its own): every corner of every pMOS diffusion within
    # reach of an n-well tap in the same n-well (the leaf's n-well pieces that touch it, and so on)
    set taps {}
    set wells {}
    foreach it [dict get $P items] {
        lassign $it l layer r
        if {$layer eq "nsubdiff"} { dict lappend taps $l $r }
        if {$layer eq "nwell"} { dict lappend wells $l $r }
    }
    set inside {{r p} { lassign $r x0 y0 x1 y1; lassign $p x y; expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} }}
    set touch {{a b} { lassign $a a0 b0 a1 b1; lassign $b x0 y0 x1 y1; expr {$a0 <= $x1 && $x0 <= $a1 && $b0 <= $y1 && $y0 <= $b1} }}
    set reach [R lu.ntap.dist]
    foreach pd [dict get $P pdiffs] {
        lassign $pd leaf name r
        set lw [expr {[dict exists $wells $leaf] ? [dict get $wells $leaf] : {}}]
        set region {}
        foreach w $lw { if {[apply $inside $w [list [cx $r] [cy $r]]]} { lappend region $w } }
        set grown 1
        while {$grown} {
            set grown 0
            foreach w $lw {
                if {$w in $region} continue
                foreach v $region { if {[apply $touch $w $v]} { lappend region $w; set grown 1; break } }
            }
        }
        set lt {}
        foreach t [expr {[dict exists $taps $leaf] ? [dict get $taps $leaf] : {}}] {
            foreach w $region { if {[apply $inside $w [list [cx $t] [cy $t]]]} { lappend lt $t; break } }
        }
        lassign $r x0 y0 x1 y1
        foreach {x y} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
            set best {}
            foreach t $lt {
                lassign $t a0 b0 a1 b1
                set d [max [expr {$a0 - $x}] [expr {$x - $a1}] [expr {$b0 - $y}] [expr {$y - $b1}] 0]
                if {$best eq "" || $d < $best} { set best $d }
            }
            if {$best eq "" || $best >= $reach} {
                fail "plan: $name reaches [expr {$best eq "" ? "no" : "[um $best] um from its"}] n-well tap in leaf $leaf, past the [um $reach] um of LU.3 (too many fingers for one tap)"
            }
        }
    }
    return $P
}

# Draw a leaf's part of the plan and label its ports in the topology's order.
proc ::hodal::layout::plan_leaf {P leaf} {
    set ports [dict get $::hodal::topo::tbstal::leaves $leaf ports]
    newcell $leaf
    set shapes {}
    foreach it [dict get $P items] {
        lassign $it l layer r
        if {$l eq $leaf} { lappend shapes [list $layer $r] }
    }
    put $shapes
    set seen {}
    foreach p [dict get $P ports] {
        lassign $p l net layer r
        if {$l ne $leaf} continue
        if {$net in $seen} { fail "plan: $leaf labels $net twice" }
        lappend seen $net
        set idx [lsearch -exact $ports $net]
        if {$idx < 0} { fail "plan: $net is no port of $leaf" }
        pin_label $net $layer $r [expr {$idx + 1}]
    }
    foreach net $ports {
        if {$net ni $seen} { fail "plan: $leaf has no label for its port $net" }
    }
    set bb {}
    foreach s $shapes { set bb [union $bb [lindex $s 1]] }
    return $bb
}
