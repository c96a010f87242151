# megro::guardring NAME -type ptap|ntap -width W
#
# A closed ring of tap around all that cell NAME holds, on its body net B: tap (with an
# n-well for ntap), contacts along all four sides, li, mcon and metal 1 over the whole ring.
# B is labelled as a port on the ring's metal 1 (the pair itself has no B label).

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
    # the ring taps the devices' body: ptap the substrate of n devices, ntap the n-well of
    # p devices (an ntap ring's well around n devices would put them in the well)
    dict for {letter device} [dict get $manifest devices] {
        set model [dict get $device model]
        set want [expr {[dict get [devices::get $command $model] pol] eq "n" ? "ptap" : "ntap"}]
        if {$type ne $want} {
            error "$command: cell '$name' holds $model devices, whose body takes a $want ring, not $type"
        }
    }
    set ring [ringgeom::draw $type $width [dict get $manifest box]]

    # the manifest again, with the ring and the new box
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

# Draw the ring around BOX (x1 y1 x2 y2); returns its inner and outer edges.
proc megro::ringgeom::draw {type width box} {
    namespace upvar ::megro::rules difftap_3 difftap_3 li_3 li_3 m1_2 m1_2 licon_1 licon_1 \
        licon_2 licon_2 licon_7 licon_7 ct_2 ct_2 difftap_10 difftap_10
    # the box record starts from the manifest's box, which also holds for a cell read
    # from disk, whose shapes megro::draw did not record in this session
    megro::draw::reset
    lassign $box bx0 by0 bx1 by1
    dict set ::megro::draw::bbox cell $box
    set gap [expr {max($difftap_3, $li_3, $m1_2)}]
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
    # contact and mcon strips down the middle of each side: the top and bottom ones run
    # the ring's length, inset by licon.7 at their ends; the side ones stop a contact
    # spacing short of them, so no corner leaves a notch or a thin enclosure
    set mid_lo [expr {($width - $licon_1) / 2.0}]
    set gap [expr {max($licon_2, $ct_2)}]
    set xa [expr {$ox0 + $licon_7}]
    set xb [expr {$ox1 - $licon_7}]
    set ya [expr {$oy0 + $mid_lo + $licon_1 + $gap}]
    set yb [expr {$oy1 - $mid_lo - $licon_1 - $gap}]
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
    megro::draw::port B m1 6 {*}[lindex $sides 2]
    return [dict create inner [list $ix0 $iy0 $ix1 $iy1] outer [list $ox0 $oy0 $ox1 $oy1]]
}
