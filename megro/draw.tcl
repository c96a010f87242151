# megro: drawing in um on the current edit cell. Every shape megro draws goes through
# megro::draw::rect, which also keeps the cell's bounding box by layer.

namespace eval megro::draw {
    variable bbox {}   ;# layer -> {x1 y1 x2 y2}
}

proc megro::draw::um {value} {
    return [format %.3fum $value]
}

# Set the box to a rectangle in um, quietly; each value rounded to the 5 nm grid and
# given with its unit, since the units of bare numbers follow Magic's settings.
proc megro::draw::setbox {x1 y1 x2 y2} {
    box values [um [grid $x1]] [um [grid $y1]] [um [grid $x2]] [um [grid $y2]]
}

proc megro::draw::grid {value} {
    return [expr {round($value / $::megro::rules::grid) * $::megro::rules::grid}]
}

proc megro::draw::reset {} {
    variable bbox
    set bbox {}
}

# Paint LAYER over the rectangle (x1, y1)-(x2, y2), in um, in either corner order.
proc megro::draw::rect {layer x1 y1 x2 y2} {
    variable bbox
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    setbox $x1 $y1 $x2 $y2
    paint $layer
    if {[dict exists $bbox $layer]} {
        lassign [dict get $bbox $layer] a b c d
        set x1 [expr {min($a, $x1)}]; set y1 [expr {min($b, $y1)}]
        set x2 [expr {max($c, $x2)}]; set y2 [expr {max($d, $y2)}]
    }
    dict set bbox $layer [list $x1 $y1 $x2 $y2]
}

# A square contact or via of SIZE centred on (x, y).
proc megro::draw::square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# The bounding box of the named layers (all layers when none are named), or {}.
proc megro::draw::extent {{layers {}}} {
    variable bbox
    set out {}
    dict for {layer box} $bbox {
        if {[llength $layers] && $layer ni $layers} continue
        if {$out eq {}} {set out $box; continue}
        lassign $out a b c d
        lassign $box x1 y1 x2 y2
        set out [list [expr {min($a, $x1)}] [expr {min($b, $y1)}] [expr {max($c, $x2)}] [expr {max($d, $y2)}]]
    }
    return $out
}

# A port: label TEXT on LAYER over the rectangle, made port number INDEX.
proc megro::draw::port {text layer index x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    label $text c $layer
    ::magic::port make $index
}
