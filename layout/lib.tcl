# Drawing primitives of the HODAL leaves, in Magic's internal units, with rule values from rules.tcl.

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

# Gate straps. A 16-finger poly bar alone delayed the first stage in R+C extraction (tpd_amp 93 ps
# against 58 ps with C alone at tt), so MT takes a metal2 strap and the pair, whose source strips
# are TAIL, a local-interconnect strap that adds less to TAIL.
proc ::hodal::layout::gate_strap {name} {
    switch -- $name {
        M1 - M2 { return li }
        MT      { return m2 }
        default { return none }
    }
}

# A device's row with its bounding box's lower-left corner at x y (fx, fy as in place_row).
proc ::hodal::layout::row_at {sizes leaf name fx fy x y} {
    set dev [device $sizes $leaf $name]
    if {[::hodal::sizes::kind [dict get $dev model]] eq "mim"} { fail "$leaf: $name is a MIM, not a MOS row" }
    set r [mos_row $name [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev m] $dev [gate_strap $name]]
    lassign [dict get [place_row $r $fx $fy 0 0] bbox] bx by
    set p [place_row $r $fx $fy [expr {$x - $bx}] [expr {$y - $by}]]
    dict set p body [dict get $dev b]
    return $p
}

# The x centre of a row's first strip of kind k (s or d), and of its gate contact.
proc ::hodal::layout::strip_x {row k {which 0}} {
    set xs {}
    foreach s [dict get $row strips] {
        lassign $s kind r
        if {$kind eq $k} { lappend xs [cx $r] }
    }
    set xs [lsort -integer $xs]
    if {$which eq "end"} { return [lindex $xs end] }
    lindex $xs $which
}

# Via stacks from metal1 up to metal2, metal3 or metal4 at one point.
proc ::hodal::layout::stack {cx cy top} {
    set s [via1 $cx $cy]
    if {$top in {metal3 metal4}} { lappend s {*}[via2 $cx $cy] }
    if {$top eq "metal4"} { lappend s {*}[via3 $cx $cy] }
    return $s
}

# A wire of width w from x0 y0 to x1 y1 (horizontal or vertical), its ends square and w/2 past each point.
proc ::hodal::layout::wire {layer x0 y0 x1 y1 w} {
    set h [expr {$w / 2}]
    if {$x0 != $x1 && $y0 != $y1} { fail "wire on $layer from $x0 $y0 to $x1 $y1 is neither horizontal nor vertical" }
    list $layer [list [expr {[min $x0 $x1] - $h}] [expr {[min $y0 $y1] - $h}] [expr {[max $x0 $x1] + $h}] [expr {[max $y0 $y1] + $h}]]
}

# ---- leaf drawing: collect shapes and ports, then `finish` draws the cell inside its box.

namespace eval ::hodal::layout { variable acc {} }

proc ::hodal::layout::begin {leaf} {
    variable acc
    set acc [dict create leaf $leaf shapes {} ports {} pdiffs {} ndiffs {}]
}
proc ::hodal::layout::add {layer r} {
    variable acc
    dict lappend acc shapes [list $layer $r]
}
proc ::hodal::layout::adds {shapes} {
    foreach s $shapes { add {*}$s }
}
proc ::hodal::layout::addrow {row} {
    variable acc
    adds [dict get $row shapes]
    set kind [expr {[dict get $row kind] eq "pmos" ? "pdiffs" : "ndiffs"}]
    dict lappend acc $kind [list [dict get $row name] [dict get $row diff]]
}

# A port: a rectangle on metal that `finish` runs on to the box's edge on side (top, bottom, left, right).
proc ::hodal::layout::leafport {net side layer r} {
    variable acc
    if {$side ni {top bottom left right over}} { fail "port $net: no side '$side'" }
    dict lappend acc ports [list $net $side $layer $r]
}

# Ports run on to the box's side named; a port "over" stays where it is drawn, for the slice to reach
# from above or below.
# A side port: a via stack from metal1 at cx cy up to metal3 (or metal2), and that metal from there to
# the box's side.
proc ::hodal::layout::side_port {net side cx cy {layer metal3}} {
    if {$layer ni {metal2 metal3}} { fail "port $net: a side port on $layer, not metal2 or metal3" }
    adds [stack $cx $cy $layer]
    set h [expr {[R m3.w] / 2}]
    leafport $net $side $layer [list [expr {$cx - $h}] [expr {$cy - $h}] [expr {$cx + $h}] [expr {$cy + $h}]]
}

# The shapes' bounding box, grown by the margins {left bottom right top} (internal units), is the leaf's
# box. Ports run on to its edges; the cell is drawn and its ports labelled in the topology's order.
# Returns the box and the ports {net side layer rect}.
proc ::hodal::layout::finish {margins} {
    variable acc
    set leaf [dict get $acc leaf]
    set bb {}
    foreach s [dict get $acc shapes] { set bb [union $bb [lindex $s 1]] }
    foreach p [dict get $acc ports] { set bb [union $bb [lindex $p 3]] }
    lassign $margins ml mb mr mt
    lassign $bb x0 y0 x1 y1
    set box [list [expr {$x0 - $ml}] [expr {$y0 - $mb}] [expr {$x1 + $mr}] [expr {$y1 + $mt}]]
    set ports {}
    foreach p [dict get $acc ports] {
        lassign $p net side layer r
        switch -- $side {
            left   { lset r 0 [lindex $box 0] }
            bottom { lset r 1 [lindex $box 1] }
            right  { lset r 2 [lindex $box 2] }
            top    { lset r 3 [lindex $box 3] }
        }
        lappend ports [list $net $side $layer $r]
    }
    lu_check $leaf
    set layers {metal3 {} mimcap {}}
    foreach s [concat [dict get $acc shapes] [lmap p $ports { lrange $p 2 3 }]] {
        lassign $s layer r
        if {[dict exists $layers $layer]} { dict lappend layers $layer $r }
    }
    newcell $leaf
    put [dict get $acc shapes]
    foreach p $ports { put [list [lrange $p 2 3]] }
    set order [dict get $::hodal::topo::tbstal::leaves $leaf ports]
    set seen {}
    foreach p $ports {
        lassign $p net side layer r
        set idx [lsearch -exact $order $net]
        if {$idx < 0} { fail "$leaf: $net is no port of the leaf" }
        if {$net in $seen} continue
        lappend seen $net
        pin_label $net $layer $r [expr {$idx + 1}]
    }
    foreach net $order {
        if {$net ni $seen} { fail "$leaf: no label for its port $net" }
    }
    dict create box $box ports $ports metal3 [dict get $layers metal3] mimcap [dict get $layers mimcap]
}

# Latch-up: every corner of every pMOS diffusion within reach of an n-well tap in the same n-well
# (the leaf's n-well pieces that touch it, and so on), LU.3; every corner of every nMOS diffusion in a
# deep n-well within reach of a p-well tap in the same deep n-well, LU.2.1.
proc ::hodal::layout::lu_check {leaf} {
    variable acc
    set taps {}
    set ptaps {}
    set wells {}
    set deep {}
    foreach s [dict get $acc shapes] {
        lassign $s layer r
        switch -- $layer {
            nsubdiff { lappend taps $r }
            psubdiff { lappend ptaps $r }
            nwell { lappend wells $r }
            dnwell { lappend deep $r }
        }
    }
    set touch {{a b} { lassign $a a0 b0 a1 b1; lassign $b x0 y0 x1 y1; expr {$a0 <= $x1 && $x0 <= $a1 && $b0 <= $y1 && $y0 <= $b1} }}
    foreach pd [dict get $acc pdiffs] {
        lassign $pd name r
        set region {}
        foreach w $wells { if {[inside $w [list [cx $r] [cy $r]]]} { lappend region $w } }
        set grown 1
        while {$grown} {
            set grown 0
            foreach w $wells {
                if {$w in $region} continue
                foreach v $region { if {[apply $touch $w $v]} { lappend region $w; set grown 1; break } }
            }
        }
        lu_reach $leaf $name $r [taps_in $taps $region] [R lu.ntap.dist] n-well LU.3
    }
    foreach nd [dict get $acc ndiffs] {
        lassign $nd name r
        set region {}
        foreach d $deep { if {[inside $d [list [cx $r] [cy $r]]]} { lappend region $d } }
        if {![llength $region]} continue
        lu_reach $leaf $name $r [taps_in $ptaps $region] [R lu.ptap.dist] p-well LU.2.1
    }
}
proc ::hodal::layout::inside {r p} {
    lassign $r x0 y0 x1 y1
    lassign $p x y
    expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}
}
proc ::hodal::layout::taps_in {taps region} {
    set near {}
    foreach t $taps {
        foreach w $region { if {[inside $w [list [cx $t] [cy $t]]]} { lappend near $t; break } }
    }
    return $near
}

# Fails unless each corner of diffusion r lies less than reach from one of taps.
proc ::hodal::layout::lu_reach {leaf name r taps reach well rule} {
    lassign $r x0 y0 x1 y1
    foreach {x y} [list $x0 $y0 $x0 $y1 $x1 $y0 $x1 $y1] {
        set best {}
        foreach t $taps {
            lassign $t a0 b0 a1 b1
            set d [max [expr {$a0 - $x}] [expr {$x - $a1}] [expr {$b0 - $y}] [expr {$y - $b1}] 0]
            if {$best eq "" || $d < $best} { set best $d }
        }
        if {$best eq "" || $best >= $reach} {
            fail "$leaf: $name reaches [expr {$best eq "" ? "no" : "[um $best] um from its"}] $well tap, past the [um $reach] um of $rule (too many fingers for one tap)"
        }
    }
}

# The ports of a finished leaf on one side, as {net layer x0 x1} (top and bottom) or {net layer y0 y1}.
proc ::hodal::layout::edge {leafdict side} {
    set out {}
    foreach p [dict get $leafdict ports] {
        lassign $p net s layer r
        if {$s ne $side} continue
        if {$side in {top bottom}} {
            lappend out [list $net $layer [lindex $r 0] [lindex $r 2]]
        } else {
            lappend out [list $net $layer [lindex $r 1] [lindex $r 3]]
        }
    }
    return $out
}

# The x span of the port of net on layer in an edge list, or fail.
proc ::hodal::layout::span {edgelist net layer what} {
    foreach e $edgelist {
        lassign $e n l a b
        if {$n eq $net && $l eq $layer} { return [list $a $b] }
    }
    fail "$what: the leaf below brings no $net on $layer to its top edge"
}

# A placed row (or tap) moved by dx dy.
proc ::hodal::layout::move {row dx dy} {
    dict set row shapes [shift_shapes [dict get $row shapes] $dx $dy]
    foreach k {bbox diff} {
        if {[dict exists $row $k]} { dict set row $k [shift [dict get $row $k] $dx $dy] }
    }
    if {[dict exists $row terms]} {
        set terms {}
        dict for {k r} [dict get $row terms] { dict set terms $k [shift $r $dx $dy] }
        dict set row terms $terms
    }
    if {[dict exists $row strips]} {
        set strips {}
        foreach s [dict get $row strips] { lappend strips [list [lindex $s 0] [shift [lindex $s 1] $dx $dy]] }
        dict set row strips $strips
    }
    dict unset row pins
    return $row
}

# ---- bands of rows and their track channel

# Rows of the named devices left to right from x, gap apart; fy as in place_row (0: drain buses up,
# bounding boxes' bottoms at y; 1: drain buses down, tops at the tallest row's, so that the source buses
# are level for the tap strip over them).
proc ::hodal::layout::band {sizes leaf names fy x y gap} {
    set rows {}
    set tall 0
    foreach name $names {
        set r [row_at $sizes $leaf $name 0 $fy 0 0]
        set tall [max $tall [height [B $r]]]
    }
    foreach name $names {
        set r [row_at $sizes $leaf $name 0 $fy 0 0]
        set dy [expr {$fy ? $y + $tall - [height [B $r]] : $y}]
        set r [row_at $sizes $leaf $name 0 $fy $x $dy]
        lappend rows $r
        set x [expr {[lindex [B $r] 2] + $gap}]
    }
    return $rows
}

# The n-well over rows and taps: their diffusion and tap boxes with the enclosure, at least nwell.1 tall.
proc ::hodal::layout::well_over {rows taps} {
    set enc [max [R nwell.pdiff.enc] [R nwell.nsd.enc]]
    set bb {}
    foreach r $rows { set bb [union $bb [D $r]] }
    foreach t $taps { set bb [union $bb [B $t]] }
    set w [grow $bb $enc]
    if {[height $w] < [R nwell.w]} { lset w 3 [expr {[lindex $w 1] + [R nwell.w]}] }
    return $w
}

# A tap strip of type (psd or nsd) on net under the source buses of rows (fy 0) or over them (fy 1),
# centred on the buses' outer edge so that its metal1 joins every bus it crosses.
proc ::hodal::layout::band_tap {type net rows fy {x0 ""} {x1 ""}} {
    set tapH [expr {[R licon.w] + 2 * [R tap.licon.enc]}]
    set xs {}
    foreach r $rows { lappend xs {*}[lrange [D $r] 0 0] {*}[lrange [D $r] 2 2] }
    if {$x0 eq ""} { set x0 [min {*}$xs] }
    if {$x1 eq ""} { set x1 [max {*}$xs] }
    set s [T [lindex $rows 0] s]
    set y [expr {$fy ? [lindex $s 3] - $tapH / 2 : [lindex $s 1] - $tapH / 2}]
    set t [tap_at $type $net $x0 $y [expr {$x1 - $x0}]]
    foreach r $rows {
        set rs [T $r s]
        if {[lindex $rs 1] != [lindex $s 1]} { fail "band_tap: [dict get $r name]'s source bus is not level with [dict get [lindex $rows 0] name]'s, so one tap strip cannot join both (tap.licon.enc)" }
    }
    return $t
}

# The terminal points {net kind x y bus ext} of a row that join tracks: the drain and (unless skip
# names it) the source anywhere along their buses, the gate at its contact, run on along the contact's
# metal1 (ext) where it is too close to the first drain strip.
proc ::hodal::layout::terminals {row skip} {
    set nets [dict get $row nets]
    set vp1 [expr {[R via1.w] + 2 * [max [R m1.via1.enc1] [R m2.via1.enc1]]}]
    set need [expr {[line_pitch] + 8}]
    set out {}
    set xd [strip_x $row d]
    lappend out [list [dict get $nets d] d $xd [cy [T $row d]] [T $row d] {} [dict get $row name]]
    set g [T $row g]
    set xg [cx $g]
    set ext {}
    if {abs($xg - $xd) < $need} {
        set xg [expr {$xd + ($xg > $xd ? 1 : -1) * $need}]
        set ext [list metal1 [list [min [lindex $g 0] [expr {$xg - $vp1 / 2}]] [lindex $g 1] [max [lindex $g 2] [expr {$xg + $vp1 / 2}]] [lindex $g 3]]]
    }
    # a gate line may also move out past the row's end, on the contact's metal1 run on
    set reach [expr {$xg + ($xg > $xd ? 1 : -1) * [I 0.40]}]
    lappend out [list [dict get $nets g] g $xg [gate_y $row] [list gate [lindex $g 1] [lindex $g 3] $reach] $ext [dict get $row name]]
    if {[dict get $nets s] ni $skip} {
        set s [T $row s]
        lappend out [list [dict get $nets s] s [strip_x $row s] [cy $s] $s {} [dict get $row name]]
    }
    return $out
}

# The y of a via1 on a row's gate contact: the via's metal1 pad is taller than the contact's, so it
# sits off centre, away from the source bus, to keep the metal1 spacing to the bus.
proc ::hodal::layout::gate_y {row} {
    set g [T $row g]
    set s [T $row s]
    set vp1 [expr {[R via1.w] + 2 * [max [R m1.via1.enc1] [R m2.via1.enc1]]}]
    set off [expr {($vp1 - [height $g] + 1) / 2}]
    expr {[cy $s] > [cy $g] ? [cy $g] - $off : [cy $g] + $off}
}

# The least distance between two lines to the tracks: a via2's metal2 pad and the metal2 spacing.
proc ::hodal::layout::line_pitch {} {
    expr {[R via2.w] + 2 * [R m2.via2.enc1] + [R m2.sp] + 2}
}

# Tracks: nets on metal3 rows at y0, y0 + pitch, ... (in the order given); each terminal point joins its
# net's track by via1, a metal2 line and via2; a point of kind m2 is on metal2 already, and m2 and fix
# points do not move. A gate line may move out past its row's end and a bus line along its bus, to the
# first place that keeps the metal2 spacing to every line placed before it.
# Returns {net {layer rect}} for each track, its ends at the outermost via2.
proc ::hodal::layout::tracks {nets y0 points} {
    set pitch [R track.pitch]
    set w2 [R track.m2w]
    set vp1 [expr {[R via1.w] + 2 * [max [R m1.via1.enc1] [R m2.via1.enc1]]}]
    set h1 [expr {$vp1 / 2}]
    set need [line_pitch]
    set ys {}
    set i 0
    foreach n $nets { dict set ys $n [expr {$y0 + $i * $pitch}]; incr i }
    set lines {}
    set xs {}
    # fixed points first, then gates, then buses from the shortest (fewest places) up
    set buses {}
    foreach p [lsearch -all -inline -not -regexp -index 1 $points {^(g|m2|fix)$}] {
        lappend buses [list [width [lindex $p 4]] $p]
    }
    set ordered [concat [lsearch -all -inline -regexp -index 1 $points {^(m2|fix)$}] [lsearch -all -inline -index 1 $points g] \
        [lmap b [lsort -integer -index 0 $buses] { lindex $b 1 }]]
    foreach p $ordered {
        lassign $p net kind x y bus ext
        if {![dict exists $ys $net]} { fail "tracks: no track for net $net" }
        set yt [dict get $ys $net]
        set lo [min $y $yt]
        set hi [max $y $yt]
        set cands [list $x]
        if {[lindex $bus 0] eq "gate"} {
            lassign $bus - gy0 gy1 reach
            set step [expr {$reach > $x ? 10 : -10}]
            for {set c [expr {$x + $step}]} {($step > 0 && $c <= $reach) || ($step < 0 && $c >= $reach)} {incr c $step} { lappend cands $c }
        } elseif {$bus ne ""} {
            set a [expr {[lindex $bus 0] + $h1}]
            set b [expr {[lindex $bus 2] - $h1}]
            for {set k 10} {$x - $k >= $a || $x + $k <= $b} {incr k 10} {
                if {$x + $k <= $b} { lappend cands [expr {$x + $k}] }
                if {$x - $k >= $a} { lappend cands [expr {$x - $k}] }
            }
        }
        set at {}
        foreach c $cands {
            set ok 1
            foreach l $lines {
                lassign $l lx llo lhi lnet
                if {!($lnet eq $net && $lx == $c) && abs($lx - $c) < $need && $lo <= $lhi + $need && $llo <= $hi + $need} { set ok 0; break }
            }
            if {$ok} { set at $c; break }
        }
        if {$at eq ""} { fail "tracks: no room for [lindex $p 6]'s $net line at [um $x] [um $y] um, within met2.2 of the lines beside it" }
        lappend lines [list $at $lo $hi $net]
        if {$ext ne ""} { add {*}$ext }
        if {[lindex $bus 0] eq "gate" && $at != $x} {
            add metal1 [list [expr {[min $x $at] - $h1}] [lindex $bus 1] [expr {[max $x $at] + $h1}] [lindex $bus 2]]
        }
        if {$kind ne "m2"} { adds [via1 $at $y] }
        adds [via2 $at $yt]
        add {*}[wire metal2 $at $y $at $yt $w2]
        dict lappend xs $net $at
    }
    # each track is as tall as a via2's metal3 pad, so pads close together leave no notch
    set out {}
    set h3 [expr {([area_side m3.area] + 1) / 2}]
    foreach n $nets {
        set yt [dict get $ys $n]
        if {![dict exists $xs $n]} { fail "tracks: net $n has no terminal" }
        set x0 [min {*}[dict get $xs $n]]
        set x1 [max {*}[dict get $xs $n]]
        set r [list [expr {$x0 - $h3}] [expr {$yt - $h3}] [expr {$x1 + $h3}] [expr {$yt + $h3}]]
        add metal3 $r
        dict set out $n [list metal3 $r]
    }
    return $out
}

# A device's row, not placed, with its body net.
proc ::hodal::layout::mkrow {sizes leaf name} {
    set dev [device $sizes $leaf $name]
    set r [mos_row $name [dict get $dev model] [dict get $dev w] [dict get $dev l] [dict get $dev m] $dev [gate_strap $name]]
    dict set r body [dict get $dev b]
    return $r
}

# Two rows as mirror images about x = 0: the right one placed (fx fy, diffusion at x0 y0), the left one
# its mirror image. The two must be sized alike.
proc ::hodal::layout::mirrored {rright rleft fx fy x0 y0} {
    if {[dict get $rright diff] ne [dict get $rleft diff]} {
        fail "[dict get $rleft name] is not sized like [dict get $rright name], its mirror image in the layout"
    }
    set X [lindex [dict get $rleft diff] 2]
    list [place_row $rright $fx $fy $x0 $y0] [place_row $rleft [expr {!$fx}] $fy [expr {-$x0 - $X}] $y0]
}
proc ::hodal::layout::mirror {r} {
    lassign $r x0 y0 x1 y1
    list [expr {-$x1}] $y0 [expr {-$x0}] $y1
}
proc ::hodal::layout::mirror_shapes {shapes} {
    set out {}
    foreach s $shapes { lappend out [list [lindex $s 0] [mirror [lindex $s 1]]] }
    return $out
}

# A net arriving on metal2 at the bottom edge (span b0 b1 of the leaf below) landed on a metal1 bus:
# via1 over the span if the bus is there, else a metal2 jog along the bus to its nearer end.
proc ::hodal::layout::land {net span bus} {
    set vp1 [expr {[R via1.w] + 2 * [max [R m1.via1.enc1] [R m2.via1.enc1]]}]
    set h1 [expr {$vp1 / 2}]
    lassign $span b0 b1
    set xb [expr {($b0 + $b1) / 2}]
    set y [cy $bus]
    set xv [max [expr {[lindex $bus 0] + $h1}] [min $xb [expr {[lindex $bus 2] - $h1}]]]
    adds [via1 $xv $y]
    if {$xv != $xb} { add {*}[wire metal2 $xb $y $xv $y $vp1] }
    leafport $net bottom metal2 [list [min $b0 [expr {$xb - $h1}]] [expr {$y - $h1}] [max $b1 [expr {$xb + $h1}]] [expr {$y + $h1}]]
}

# The first two names of a dict name -> box whose boxes overlap (touching edges do not), or {}.
proc ::hodal::layout::overlap_pair {boxes} {
    dict for {n b} $boxes {
        if {[llength $b] != 4 || [llength [lsearch -all -not -regexp $b {^-?[0-9]+$}]]} { fail "slice: the box of $n is not four whole numbers: $b" }
    }
    set names [dict keys $boxes]
    foreach a $names {
        foreach b $names {
            if {[string compare $a $b] >= 0} continue
            lassign [dict get $boxes $a] a0 b0 a1 b1
            lassign [dict get $boxes $b] x0 y0 x1 y1
            if {$a0 < $x1 && $x0 < $a1 && $b0 < $y1 && $y0 < $b1} { return [lsort [list $a $b]] }
        }
    }
    return {}
}

# Whether rectangles a and b come closer than gap (boxes grown by it overlap; at gap exactly they do not).
proc ::hodal::layout::near {a b gap} {
    lassign $a a0 b0 a1 b1
    lassign $b x0 y0 x1 y1
    expr {$a0 < $x1 + $gap && $x0 - $gap < $a1 && $b0 < $y1 + $gap && $y0 - $gap < $b1}
}

# The y offset of a leaf laid over others: as low as start, and lower where a shape {gap rect} of its
# own would come within its gap of a rect {leaf rect} of a leaf above it. Returns {dy {}}, or {{} why}
# when at that offset one of its shapes still comes near a rect.
proc ::hodal::layout::overlay_dy {name shapes others start} {
    set dy $start
    foreach o $others {
        lassign $o leaf r
        foreach s $shapes {
            lassign $s gap q
            if {[lindex $r 1] < [lindex $q 1] + $start} continue
            if {[lindex $r 0] < [lindex $q 2] + $gap && [lindex $q 0] - $gap < [lindex $r 2]} {
                set dy [min $dy [expr {[lindex $r 1] - $gap - [lindex $q 3]}]]
            }
        }
    }
    foreach o $others {
        lassign $o leaf r
        foreach s $shapes {
            lassign $s gap q
            if {[near $r [shift $q 0 $dy] $gap]} {
                return [list {} "$name would come within [um $gap] um of metal3 of $leaf at [lmap v $r {um $v}] um"]
            }
        }
    }
    return [list $dy {}]
}
