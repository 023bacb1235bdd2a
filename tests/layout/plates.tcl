# The MIM plates of a Magic cell file, one "WxL" line in um each, left to right: Magic stores a plate as
# mimcap around its contact mimcc, so each plate is the bounding box of a group of touching mimcap and
# mimcc rectangles. Used by tests/layout/cb_size.sh.
#     tclsh tests/layout/plates.tcl CELL.mag
if {[llength $argv] != 1} { puts stderr "usage: tclsh tests/layout/plates.tcl CELL.mag"; exit 2 }
set path [lindex $argv 0]
if {[catch {open $path} f]} { puts stderr "plates: cannot read $path"; exit 2 }
set text [read $f]
close $f
# .mag units: lambda (0.01 um), or half of it under "magscale 1 2"
set unit 0.01
set rects {}
set layer ""
foreach line [split $text \n] {
    if {[regexp {^magscale 1 2} $line]} { set unit 0.005 }
    if {[regexp {^<< (\S+) >>} $line -> layer]} continue
    if {$layer in {mimcap mimcc} && [lindex $line 0] eq "rect"} { lappend rects [lrange $line 1 4] }
}
set groups {}
foreach r $rects {
    set merged 1
    while {$merged} {
        set merged 0
        set keep {}
        foreach g $groups {
            lassign $g a0 b0 a1 b1
            lassign $r x0 y0 x1 y1
            if {$x0 <= $a1 && $a0 <= $x1 && $y0 <= $b1 && $b0 <= $y1} {
                set r [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
                set merged 1
            } else {
                lappend keep $g
            }
        }
        set groups $keep
    }
    lappend groups $r
}
foreach g [lsort -integer -index 0 [lsort -integer -index 1 $groups]] {
    lassign $g x0 y0 x1 y1
    puts [format %.3fx%.3f [expr {($x1 - $x0) * $unit}] [expr {($y1 - $y0) * $unit}]]
}
