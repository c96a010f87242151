# megro drawing

namespace eval megro::draw {
    variable bbox {}
}

proc megro::draw::um {value} {
    return [format %.3fum $value]
}

# Give every value with its unit, since Magic reads bare numbers in its current units.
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

# Paint LAYER over a rectangle in um, in either corner order, and keep the layer's extent.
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
    # Refuse a centre off the grid: its edges would round inward and the cut would be
    # written one grid step narrow, which Magic's GDS output leaves without a cut.
    foreach value [list $x $y] {
        set steps [expr {$value / $::megro::rules::grid}]
        if {abs($steps - round($steps)) > 1e-6} {
            error "megro::draw::square: $layer centred at $x, $y, off the $::megro::rules::grid um grid"
        }
    }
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
