# megro::guardring

namespace eval megro::ringgeom {}

proc megro::guardring {name args} {
    set command megro::guardring
    check_name $command $name
    set o [options $command {type "" width 0.5} $args]
    set type [dict get $o type]
    if {$type ni {ptap ntap}} {
        error "$command: -type '$type' is not ptap or ntap"
    }
    set width [dict get $o width]
    check_length $command width $width $rules::ring_min "a tap contact with its enclosure (licon.1, licon.5c)"
    set manifest [output::open_cell $command $name]
    if {[dict get $manifest ring] ne "null" && [dict get $manifest ring] ne ""} {
        error "$command: cell '$name' has a ring already"
    }
    # match the ring to the devices' body, but for devices tapped inside the cell
    dict for {letter device} [dict get $manifest devices] {
        if {[dict exists $device tap]} continue
        set model [dict get $device model]
        set want [expr {[dict get [devices::get $command $model] pol] eq "n" ? "ptap" : "ntap"}]
        if {$type ne $want} {
            error "$command: cell '$name' holds $model devices, whose body takes a $want ring, not $type"
        }
    }
    if {![dict exists $manifest diffusion]} {
        error "$command: the manifest of '$name' lists no diffusion; make the cell again with this megro"
    }
    ringgeom::reach_check $command $name [dict get $manifest diffusion] [dict get $manifest box] $width $type
    set port B
    if {[dict exists $manifest ring_port]} {
        set port [dict get $manifest ring_port]
    }
    set ring [ringgeom::draw $type $width [dict get $manifest box] $port]

    # rewrite the manifest with the ring and the new box
    set text [file join $megro::build mag $name.json]
    set chan [open $text]; set json [read $chan]; close $chan
    set box [json::write array {*}[output::numbers [megro::draw::extent]]]
    json::write indented true
    set ringjson [json::write object type [json::write string $type] width $width \
                      inner [json::write array {*}[output::numbers [dict get $ring inner]]] \
                      outer [json::write array {*}[output::numbers [dict get $ring outer]]]]
    regsub {"ring"\s*:\s*null} $json "\"ring\" : $ringjson" json
    regsub {"box"\s*:\s*\[[^\]]*\]} $json "\"box\" : $box" json
    set spicefile [file join $megro::build spice $name.spice]
    set chan [open $spicefile]; set spice [read $chan]; close $chan
    output::finish $command $name $spice [string trimright $json]
    return $name
}

# Where a ring side's contact strip starts, from the side's inner edge or its outer edge,
# whichever is nearer: the strip is centred, rounded down onto the grid.
proc megro::ringgeom::contact_margin {width} {
    set grid $::megro::rules::grid
    return [expr {floor(($width - $::megro::rules::licon_1) / 2.0 / $grid + 1e-9) * $grid}]
}

# Refuse a ring of WIDTH around BOX whose tap contacts would not reach every rectangle of
# DIFFUSION (rules LU.2, LU.3). A point inside the ring is reached from the contact strip
# straight across from it, so each rectangle is judged by its point farthest from them.
proc megro::ringgeom::reach_check {command name diffusion box width type} {
    set reach $::megro::rules::lu_2
    set inset [expr {$::megro::rules::ring_gap + $width - $::megro::rules::licon_1 - [contact_margin $width]}]
    lassign $box bx0 by0 bx1 by1
    set cx0 [expr {$bx0 - $inset}]; set cx1 [expr {$bx1 + $inset}]
    set cy0 [expr {$by0 - $inset}]; set cy1 [expr {$by1 + $inset}]
    foreach rect $diffusion {
        lassign $rect x0 y0 x1 y1
        set xm [expr {min(max(($cx0 + $cx1) / 2.0, $x0), $x1)}]
        set ym [expr {min(max(($cy0 + $cy1) / 2.0, $y0), $y1)}]
        set far [expr {min($xm - $cx0, $cx1 - $xm, $ym - $cy0, $cy1 - $ym)}]
        if {$far > $reach + 1e-9} {
            set rule [expr {$type eq "ptap" ? "LU.2" : "LU.3"}]
            error [format "%s: diffusion of '%s' at (%.3f, %.3f) would lie %.4f um from the contacts of a %g um %s ring, over the %g um of rule %s; narrow the fingers, or shorten the rows" \
                       $command $name $xm $ym $far $width $type $reach $rule]
        }
    }
}

# Draw the ring around BOX (x1 y1 x2 y2), its port named PORT and numbered INDEX; returns
# its inner and outer edges.
proc megro::ringgeom::draw {type width box {port B} {index 6}} {
    namespace upvar ::megro::rules licon_1 licon_1 licon_2 licon_2 licon_7 licon_7 ct_2 ct_2 \
        difftap_10 difftap_10
    # Start the extent from the manifest's box: a cell read from disk has no shapes
    # recorded in this session.
    megro::draw::reset
    lassign $box bx0 by0 bx1 by1
    dict set ::megro::draw::bbox cell $box
    set gap $::megro::rules::ring_gap
    set ix0 [expr {$bx0 - $gap}]; set iy0 [expr {$by0 - $gap}]
    set ix1 [expr {$bx1 + $gap}]; set iy1 [expr {$by1 + $gap}]
    set ox0 [expr {$ix0 - $width}]; set oy0 [expr {$iy0 - $width}]
    set ox1 [expr {$ix1 + $width}]; set oy1 [expr {$iy1 + $width}]
    set tap [expr {$type eq "ptap" ? "psd" : "nsd"}]
    set cont [expr {$type eq "ptap" ? "psc" : "nsc"}]
    set sides [list \
        [list $ox0 $iy1 $ox1 $oy1] [list $ox0 $oy0 $ox1 $iy0] \
        [list $ox0 $oy0 $ix0 $oy1] [list $ix1 $oy0 $ox1 $oy1]]
    foreach layer [list $tap li m1] {
        foreach side $sides {
            megro::draw::rect $layer {*}$side
        }
    }
    # Run the top and bottom contact strips the ring's length, inset by licon.7, and stop
    # the side strips a contact spacing short of them, so no corner leaves a notch.
    set mid_lo [contact_margin $width]
    set gap [expr {max($licon_2, $ct_2)}]
    set xa [expr {$ox0 + $licon_7}]
    set xb [expr {$ox1 - $licon_7}]
    set ya [expr {$oy0 + $mid_lo + $licon_1 + $gap}]
    set yb [expr {$iy1 + $mid_lo - $gap}]
    set strips [list \
        [list $xa [expr {$iy1 + $mid_lo}] $xb [expr {$iy1 + $mid_lo + $licon_1}]] \
        [list $xa [expr {$oy0 + $mid_lo}] $xb [expr {$oy0 + $mid_lo + $licon_1}]] \
        [list [expr {$ox0 + $mid_lo}] $ya [expr {$ox0 + $mid_lo + $licon_1}] $yb] \
        [list [expr {$ix1 + $mid_lo}] $ya [expr {$ix1 + $mid_lo + $licon_1}] $yb]]
    foreach strip $strips {
        megro::draw::rect $cont {*}$strip
        megro::draw::rect mcon {*}$strip
    }
    if {$type eq "ntap"} {
        megro::draw::rect nwell [expr {$ox0 - $difftap_10}] [expr {$oy0 - $difftap_10}] \
                                [expr {$ox1 + $difftap_10}] [expr {$oy1 + $difftap_10}]
    }
    megro::draw::port $port m1 $index {*}[lindex $sides 2]
    return [dict create inner [list $ix0 $iy0 $ix1 $iy1] outer [list $ox0 $oy0 $ox1 $oy1]]
}
