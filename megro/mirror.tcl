# megro::mirror

namespace eval megro::mirrorgeom {}

proc megro::mirrorgeom::ratio {command text} {
    if {![regexp {^([0-9]+):([0-9]+)$} $text -> reference output]} {
        error "$command: -ratio '$text' is not R1:R2 in whole numbers"
    }
    set reference [scan $reference %d]
    set output [scan $output %d]
    if {$reference < 1 || $output < 1} {
        error "$command: -ratio '$text' needs at least one unit a device"
    }
    return [list $reference $output]
}

# One row of R and O units laid out as a palindrome, so that both centroids fall on the
# middle; a count may be odd only where its last unit can take the middle.
proc megro::mirrorgeom::row {command reference output} {
    if {$reference % 2 && $output % 2} {
        error "$command: -ratio $reference:$output cannot be centred, since both counts are odd; use [expr {2 * $reference}]:[expr {2 * $output}]"
    }
    set half {}
    set r [expr {$reference / 2}]
    set o [expr {$output / 2}]
    set placed_r 0
    for {set i 1} {$i <= $r + $o} {incr i} {
        if {$placed_r < round(double($i) * $r / ($r + $o))} {
            append half R
            incr placed_r
        } else {
            append half O
        }
    }
    set middle [expr {$reference % 2 ? "R" : ($output % 2 ? "O" : "")}]
    return $half$middle[string reverse $half]
}

proc megro::mirror {name args} {
    set command megro::mirror
    check_name $command $name
    set o [options $command {dev "" l "" ratio "" pattern common-centroid w 1.0 dummies 1} $args]
    set dev [devices::get $command [dict get $o dev]]
    foreach option {w l} {
        check_length $command $option [dict get $o $option] \
            [dict get $dev ${option}min] [dict get $dev why_${option}min] \
            [dict get $dev ${option}max] [dict get $dev why_${option}max]
    }
    if {[dict get $o pattern] ne "common-centroid"} {
        error "$command: -pattern '[dict get $o pattern]' is not common-centroid, the one pattern megro::mirror draws"
    }
    lassign [mirrorgeom::ratio $command [dict get $o ratio]] reference output
    set row [mirrorgeom::row $command $reference $output]
    set dummies [dict get $o dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "$command: -dummies '$dummies' is not a whole number of 0 or more"
    }

    output::begin $name
    set drawn [mirrorgeom::draw $dev [dict get $o w] [dict get $o l] $row $dummies]
    set ring_type [expr {[dict get $dev pol] eq "n" ? "ptap" : "ntap"}]
    if {[catch {ringgeom::reach_check $command $name [dict get $drawn diffusion] [dict get $drawn box] \
                    $rules::ring_min $ring_type} why]} {
        output::abandon $name
        error $why
    }
    set spice [mirrorgeom::spice $name $dev [dict get $o dev] [dict get $o w] [dict get $o l] $row]
    set manifest [mirrorgeom::manifest $name [dict get $o dev] [dict get $o w] [dict get $o l] \
                      $reference $output $row $dummies $drawn]
    output::finish $command $name $spice $manifest
    return $name
}

# The reference is diode-connected: its drain bus and every gate bar are one net, DREF,
# joined by a pair of metal 3 tracks beyond the row ends.
proc megro::mirrorgeom::draw {dev w l row dummies} {
    set geo [megro::rows::geometry $dev $w $l]
    set ngates [expr {[string length $row] * 2 + 2 * $dummies}]
    set width [megro::rows::width $geo $ngates]
    set m3_pitch [dict get $geo m3_pitch]
    set tracks [dict create DREF [list [expr {-$m3_pitch}] [expr {$width + $m3_pitch}]]]
    set x0 [expr {-$m3_pitch - [dict get $geo bus_end]}]
    set x1 [expr {$width + $m3_pitch + [dict get $geo bus_end]}]

    # row
    set y0 0.0
    set y1 $w
    lassign [megro::rows::items $row $dummies] gates regions
    set sides {R below O above D above}
    megro::draw::rect [dict get $dev diff] 0 $y0 $width $y1
    megro::rows::fingers $geo $dev $y0 $y1 $gates $sides
    megro::rows::unit_gates $geo $y0 $y1 $gates $dummies $sides
    megro::rows::dummy_bars $geo $y1 $dummies $width
    megro::rows::strips $geo $dev $y0 $y1 $regions {DR above DO below}
    set buses {}
    foreach {net yc} [megro::rows::buses $geo $y0 $y1 $x0 $x1 DREF DREF DREF DOUT] {
        dict lappend buses $net $yc
    }

    # tracks, well and ports
    megro::rows::tracks $geo $tracks $buses
    megro::rows::well $dev
    megro::rows::ports $geo {DREF first DOUT first S first} $buses [expr {$width / 2.0}]
    return [dict create box [megro::draw::extent] width $width diffusion [list [list 0 $y0 $width $y1]]]
}

# One line per drawn finger, as the pair writes it.
proc megro::mirrorgeom::spice {name dev devname w l row} {
    set model [dict get $dev model]
    set lines [list "* $name: current mirror written by megro::mirror ($devname, W=$w L=$l per finger, row $row)" \
                    ".subckt $name DREF DOUT S B"]
    set n(R) 0; set n(O) 0
    foreach letter [split $row ""] {
        foreach finger {1 2} {
            incr n($letter)
            set drain [expr {$letter eq "R" ? "DREF" : "DOUT"}]
            lappend lines "X$letter$n($letter) $drain DREF S B $model W=$w L=$l"
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc megro::mirrorgeom::device {devname w l fingers} {
    return [json::write object model [json::write string $devname] w $w l $l fingers $fingers]
}

proc megro::mirrorgeom::manifest {name devname w l reference output row dummies drawn} {
    json::write indented true
    return [json::write object \
        kind [json::write string mirror] \
        name [json::write string $name] \
        devices [json::write object R [device $devname $w $l [expr {2 * $reference}]] \
                                    O [device $devname $w $l [expr {2 * $output}]]] \
        ratio [json::write string $reference:$output] \
        pattern [json::write string $row] \
        rows [json::write array [json::write object pattern [json::write string $row] \
                                     dummies_left $dummies dummies_right $dummies]] \
        dummies $dummies \
        box [json::write array {*}[megro::output::numbers [dict get $drawn box]]] \
        diffusion [json::write array {*}[lmap rect [dict get $drawn diffusion] {
            json::write array {*}[megro::output::numbers $rect]}]] \
        ring null]
}
