# megro::pair

namespace eval megro::pairgeom {}

# Rows of the pattern as a list of strings, or an error saying what is wrong with it.
proc megro::pairgeom::rows {command pattern} {
    if {$pattern eq ""} {
        error "$command: -pattern is empty"
    }
    set rows [split $pattern /]
    set length [string length [lindex $rows 0]]
    set sum(A) {0 0}; set sum(B) {0 0}; set count(A) 0; set count(B) 0
    set y 0
    foreach row $rows {
        if {![regexp {^[A-Za-z]+$} $row]} {
            error "$command: -pattern '$pattern': each row is letters A and B, rows separated by /"
        }
        if {![regexp {^[AB]+$} $row]} {
            error "$command: -pattern '$pattern' names a letter other than A and B"
        }
        if {[string length $row] != $length} {
            error "$command: -pattern '$pattern': rows of unequal length"
        }
        set x 0
        foreach letter [split $row ""] {
            incr count($letter)
            lassign $sum($letter) sx sy
            set sum($letter) [list [expr {$sx + $x}] [expr {$sy + $y}]]
            incr x
        }
        incr y
    }
    if {$count(A) != $count(B) || $sum(A) ne $sum(B)} {
        error "$command: -pattern '$pattern' is not common-centroid (A and B need equal counts and the same centroid)"
    }
    return $rows
}

proc megro::pair {name args} {
    set command megro::pair
    check_name $command $name
    set o [options $command {dev "" w "" l "" pattern ABBA dummies 1} $args]
    set dev [devices::get $command [dict get $o dev]]
    set w [dict get $o w]
    set l [dict get $o l]
    foreach option {w l} {
        check_length $command $option [dict get $o $option] \
            [dict get $dev ${option}min] [dict get $dev why_${option}min] \
            [dict get $dev ${option}max] [dict get $dev why_${option}max]
    }
    set rows [pairgeom::rows $command [dict get $o pattern]]
    set dummies [dict get $o dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "$command: -dummies '$dummies' is not a whole number of 0 or more"
    }

    output::begin $name
    set drawn [pairgeom::draw $dev $w $l $rows $dummies]
    set ring_type [expr {[dict get $dev pol] eq "n" ? "ptap" : "ntap"}]
    if {[catch {ringgeom::reach_check $command $name [dict get $drawn diffusion] [dict get $drawn box] \
                    $rules::ring_min $ring_type} why]} {
        output::abandon $name
        error $why
    }
    set spice [pairgeom::spice $name $dev [dict get $o dev] $w $l $rows $dummies]
    set manifest [pairgeom::manifest $name [dict get $o dev] $w $l [dict get $o pattern] $rows $dummies $drawn]
    output::finish $command $name $spice $manifest
    return $name
}

# Metal 3 track places, net -> x list, in mirror pairs about the centre line. Every track
# crosses every row, so a track must see A's and B's drains alike. S goes over the source
# columns nearest the centre whose drain neighbours are as many A as B. No place over the
# rows is alike for DA and DB (or GA and GB) on two rows, since the flip that swaps A and B
# maps a track onto itself, so those go beyond the row ends, from the row out GA DA DB GB.
proc megro::pairgeom::track_places {rows dummies width pitch sd m3_pitch} {
    set regions_of {}
    foreach row $rows {
        lappend regions_of [lindex [megro::rows::items $row $dummies] 1]
    }
    set count [llength [lindex $regions_of 0]]
    set places {}
    for {set i [expr {($count - 1) / 2}]} {$i > 0 && $places eq {}} {incr i -1} {
        set a 0; set b 0; set all_s 1
        foreach regions $regions_of {
            if {[lindex $regions $i] ne "S"} {set all_s 0}
            foreach side {-1 1} {
                switch -- [lindex $regions [expr {$i + $side}]] {
                    DA {incr a}
                    DB {incr b}
                }
            }
        }
        if {$all_s && $a == $b && $a > 0} {
            set x [expr {$i * $pitch + $sd / 2.0}]
            dict set places S [expr {2 * $i + 1 == $count ? [list $x] : [list $x [expr {$width - $x}]]}]
        }
    }
    set k 0
    if {$places eq {}} {
        incr k
        dict set places S [list [expr {-$k * $m3_pitch}] [expr {$width + $k * $m3_pitch}]]
    }
    if {[llength $rows] > 1} {
        foreach net {GA DA DB GB} {
            incr k
            dict set places $net [list [expr {-$k * $m3_pitch}] [expr {$width + $k * $m3_pitch}]]
        }
    }
    return $places
}

# Draw the rows; returns a dict with the bounding box.
proc megro::pairgeom::draw {dev w l rows dummies} {
    set geo [megro::rows::geometry $dev $w $l]
    set ngates [expr {[string length [lindex $rows 0]] * 2 + 2 * $dummies}]
    set width [megro::rows::width $geo $ngates]
    set row_pitch [dict get $geo row_pitch]
    set sides {A below B above D above}
    set drains {DA above DB below}

    # metal 2 spans the end strips and every track
    set tracks [track_places $rows $dummies $width [dict get $geo pitch] [dict get $geo sd] [dict get $geo m3_pitch]]
    set xs [list [expr {[dict get $geo sd] / 2.0}] [expr {$width - [dict get $geo sd] / 2.0}]]
    dict for {net places} $tracks {lappend xs {*}$places}
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - [dict get $geo bus_end]}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + [dict get $geo bus_end]}]

    # rows
    set buses {}
    set diffusion {}
    set r 0
    foreach row $rows {
        set y0 [expr {-$r * $row_pitch}]
        set y1 [expr {$y0 + $w}]
        lassign [megro::rows::items $row $dummies] gates regions
        megro::draw::rect [dict get $dev diff] 0 $y0 $width $y1
        lappend diffusion [list 0 $y0 $width $y1]
        megro::rows::fingers $geo $dev $y0 $y1 $gates $sides
        megro::rows::unit_gates $geo $y0 $y1 $gates $dummies $sides
        megro::rows::dummy_bars $geo $y1 $dummies $width
        megro::rows::strips $geo $dev $y0 $y1 $regions $drains
        foreach {net yc} [megro::rows::buses $geo $y0 $y1 $x0 $x1 GB DA GA DB] {
            if {![dict exists $buses $net] || $yc ni [dict get $buses $net]} {
                dict lappend buses $net $yc
            }
        }
        incr r
    }

    # tracks, well and ports
    megro::rows::tracks $geo $tracks $buses
    megro::rows::well $dev
    # Label each net where the flip that swaps A and B puts its partner's label, so that
    # the wiring's resistance from the ports reaches both devices alike.
    megro::rows::ports $geo {DA first DB last GA last GB first S middle} $buses [expr {$width / 2.0}]
    return [dict create box [megro::draw::extent] width $width row_pitch $row_pitch diffusion $diffusion]
}

# One line per drawn finger, since the kit's mismatch does not shrink with m; the shorted
# dummies are left out.
proc megro::pairgeom::spice {name dev devname w l rows dummies} {
    set model [dict get $dev model]
    set lines [list "* $name: matched pair written by megro::pair ($devname, W=$w L=$l per finger," \
                    "* pattern [join $rows /], $dummies dummies a row end; the dummies are shorted and left out)" \
                    ".subckt $name DA DB GA GB S B"]
    set n(A) 0; set n(B) 0
    foreach row $rows {
        foreach letter [split $row ""] {
            foreach finger {1 2} {
                incr n($letter)
                lappend lines "X$letter$n($letter) D$letter G$letter S B $model W=$w L=$l"
            }
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

proc megro::pairgeom::manifest {name devname w l pattern rows dummies drawn} {
    set rowlist {}
    foreach row $rows {
        lappend rowlist [json::write object pattern [json::write string $row] dummies_left $dummies dummies_right $dummies]
    }
    # half the letters, two fingers each
    set fingers [string length [join $rows ""]]
    set device [json::write object model [json::write string $devname] w $w l $l fingers $fingers]
    json::write indented true
    return [json::write object \
        kind [json::write string pair] \
        name [json::write string $name] \
        devices [json::write object A $device B $device] \
        pattern [json::write string $pattern] \
        rows [json::write array {*}$rowlist] \
        dummies $dummies \
        box [json::write array {*}[megro::output::numbers [dict get $drawn box]]] \
        diffusion [json::write array {*}[lmap rect [dict get $drawn diffusion] {
            json::write array {*}[megro::output::numbers $rect]}]] \
        ring null]
}
