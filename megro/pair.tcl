# megro::pair NAME -dev DEV -w W -l L -pattern P -dummies N
#
# A matched pair, A and B, on common-centroid rows. A pattern letter is a unit of two
# fingers around its drain (source, gate, drain, gate, source), so every row begins and
# ends on the common source and each device's drains are interior and equal in number.
# -w is one finger's width. Dummy fingers at each row end have gate and both diffusions
# on the common source: off (Vgs = 0) and shorted, so LVS drops them.
#
# Floorplan of one row (diffusion from y0 to y1, fingers vertical):
#   above: GB bar (m2), DA bus (m2), S bus (m2)      B units' gates join above,
#   below: GA bar (m2), DB bus (m2), S bus (m2)      A units' gates join below;
# A drains rise to DA, B drains fall to DB, sources reach both S buses, on metal 1
# strips over each source/drain. Rows stack so that neighbours share an S bus; the
# pieces of a net on several buses are joined by metal 3 tracks in mirror pairs about the
# pair's centre line, placed so that A's and B's drains see them alike (track_places).
# Ports: DA DB GA GB S, and B once megro::guardring has drawn the ring.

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

# The gates and source/drain regions of one row, left to right:
# gates: list of A, B or D (dummy); regions: list of S, DA or DB (one more than gates).
proc megro::pairgeom::row_items {row dummies} {
    set gates {}
    set regions {S}
    for {set i 0} {$i < $dummies} {incr i} {lappend gates D; lappend regions S}
    foreach letter [split $row ""] {
        lappend gates $letter $letter
        lappend regions D$letter S
    }
    for {set i 0} {$i < $dummies} {incr i} {lappend gates D; lappend regions S}
    return [list $gates $regions]
}

proc megro::pair {name args} {
    set command megro::pair
    check_name $command $name
    set o [options $command {dev "" w "" l "" pattern ABBA dummies 1} $args]
    set dev [devices::get $command [dict get $o dev]]
    set w [dict get $o w]
    set l [dict get $o l]
    check_length $command w $w [dict get $dev wmin] [dict get $dev why_wmin]
    check_length $command l $l [dict get $dev lmin] "rule [string map {_ .} [dict get $dev rule_lmin]] for [dict get $o dev]"
    set rows [pairgeom::rows $command [dict get $o pattern]]
    set dummies [dict get $o dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "$command: -dummies '$dummies' is not a whole number of 0 or more"
    }

    output::begin $name
    set drawn [pairgeom::draw $dev $w $l $rows $dummies]
    set spice [pairgeom::spice $name $dev [dict get $o dev] $w $l $rows $dummies]
    set manifest [pairgeom::manifest $name [dict get $o dev] $w $l [dict get $o pattern] $rows $dummies $drawn]
    output::finish $command $name $spice $manifest
    return $name
}

# Where the metal 3 tracks go: net -> list of x, mirror images about the centre line.
# Every track runs the whole height of the buses, so it crosses every row and every bus.
# S maps onto itself when A and B swap, so its pair goes over the rows: over the source
# columns nearest the centre whose drain neighbours, counted over all rows, are as many A
# as B (the centre line alone when it is such a column), so that both drains see it alike;
# beyond the row ends when there is none. The vertical flip that swaps A and B maps a
# track onto itself, so no place over the rows is alike for DA and DB (or GA and GB): on
# two rows or more their tracks go beyond the row ends, from the row outward GA DA DB GB,
# DA and DB each beside one gate track. This costs each drain some fF of crossings and the
# cell some width, and balances the drains.
proc megro::pairgeom::track_places {rows dummies width pitch sd m3_pitch} {
    set regions_of {}
    foreach row $rows {
        lappend regions_of [lindex [row_items $row $dummies] 1]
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
    namespace upvar ::megro::rules \
        sd_width sd licon_1 pc licon_14 licon_14 licon_9_psdm_5a licon_9_psdm_5a licon_8 licon_8 licon_8a licon_8a licon_5c licon_5c li_5 li_5 \
        v1_size v1 v2_size v2 m2_2 m2_2 m1_2 m1_2 m1_5 m1_5 poly_8 poly_8 grid grid \
        m3_1 m3_1 m3_2 m3_2 m1_6 m1_6 difftap_8 difftap_8 \
        v1_m1_extra v1_m1_extra v2_m2_extra v2_m2_extra v2_m3_encl v2_m3_encl
    set pitch [expr {$l + $sd}]
    # across a gate zone, measured outward from the diffusion edge
    set pc_gap [expr {[dict get $dev pol] eq "p" ? $licon_9_psdm_5a : $licon_14}]
    set g_c [expr {$pc_gap + $pc / 2.0}]                ;# poly contact centre
    set bus_h $v2                                      ;# m2 bar and bus height
    set bus_pitch [expr {$bus_h + $m2_2}]
    set d_c [expr {$g_c + $bus_pitch}]                  ;# drain bus centre
    set s_c [expr {$d_c + $bus_pitch}]                  ;# source bus centre
    set bar_in [expr {$g_c - $pc / 2.0 - $licon_8}]    ;# poly bar, inner edge
    set bar_out [expr {$g_c + $pc / 2.0 + $licon_8}]   ;# poly bar, outer edge
    set lipad_w [expr {$pc + 2 * $li_5 + 2 * $grid}]   ;# li over a poly contact
    # metal 1 pad under a gate's via1: the via's one-direction enclosure and met1.6's
    # area, in whole pairs of grid steps so that the pad's edges stay on the grid
    set m1pad_h [expr {max($m1_6 / $v1, $v1 + 2 * $v1_m1_extra)}]
    set m1pad_h [expr {ceil($m1pad_h / (2 * $grid) + 1e-9) * 2 * $grid}]
    # a drain strip stops short of its own gate's metal 1 pad
    set short [expr {$m1_2 - ($g_c - $m1pad_h / 2.0)}]
    set mcon_in [expr {$short + $m1_5}]
    set via_end [expr {$v1 / 2.0 + $v1_m1_extra}]              ;# metal 1 past a via1 centre
    set m3_w [expr {max($m3_1, $v2 + 2 * $v2_m3_encl)}]
    set m3_pitch [expr {$m3_w + $m3_2}]
    set bus_end [expr {$v2 / 2.0 + $v2_m2_extra}]             ;# metal 2 past a via2 centre

    set diff [dict get $dev diff]
    set gatetype [dict get $dev gate]
    set contact [dict get $dev contact]

    set ngates [expr {[string length [lindex $rows 0]] * 2 + 2 * $dummies}]
    set width [expr {$ngates * $l + ($ngates + 1) * $sd}]
    set cx [expr {$width / 2.0}]
    set row_pitch [expr {$w + 2 * $s_c}]
    set nrows [llength $rows]

    set tracks [track_places $rows $dummies $width $pitch $sd $m3_pitch]
    set xs [list [expr {$sd / 2.0}] [expr {$width - $sd / 2.0}]]
    dict for {net list} $tracks {lappend xs {*}$list}
    set X0 [expr {[tcl::mathfunc::min {*}$xs] - $bus_end}]
    set X1 [expr {[tcl::mathfunc::max {*}$xs] + $bus_end}]

    set buses {}    ;# net -> list of bus centre y
    set labelled {}
    for {set r 0} {$r < $nrows} {incr r} {
        set y0 [expr {-$r * $row_pitch}]
        set y1 [expr {$y0 + $w}]
        lassign [row_items [lindex $rows $r] $dummies] gates regions
        megro::draw::rect $diff 0 $y0 $width $y1

        # gates: fingers, then bars joining each unit's two fingers
        set g 0
        foreach kind $gates {
            set gx0 [expr {$sd + $g * $pitch}]
            set gx1 [expr {$gx0 + $l}]
            switch $kind {
                A {set bot [expr {$y0 - $bar_out}]; set top [expr {$y1 + $poly_8}]}
                B {set bot [expr {$y0 - $poly_8}]; set top [expr {$y1 + $bar_out}]}
                D {set bot [expr {$y0 - $poly_8}]; set top [expr {$y1 + $bar_out}]}
            }
            megro::draw::rect poly $gx0 $bot $gx1 $top
            megro::draw::rect $gatetype $gx0 $y0 $gx1 $y1
            incr g
        }
        # unit bars, poly contacts, li and metal 1 pads, via1 to the m2 gate bar
        for {set g $dummies} {$g < $ngates - $dummies} {incr g 2} {
            set kind [lindex $gates $g]
            set ux0 [expr {$sd + $g * $pitch}]
            set ux1 [expr {$ux0 + 2 * $l + $sd}]
            set xc [expr {($ux0 + $ux1) / 2.0}]
            if {$kind eq "A"} {
                set yc [expr {$y0 - $g_c}]
                megro::draw::rect poly $ux0 [expr {$y0 - $bar_out}] $ux1 [expr {$y0 - $bar_in}]
            } else {
                set yc [expr {$y1 + $g_c}]
                megro::draw::rect poly $ux0 [expr {$y1 + $bar_in}] $ux1 [expr {$y1 + $bar_out}]
            }
            megro::draw::rect li [expr {$xc - $lipad_w / 2.0}] [expr {$yc - $pc / 2.0}] [expr {$xc + $lipad_w / 2.0}] [expr {$yc + $pc / 2.0}]
            megro::draw::square pc $xc $yc $pc
            megro::draw::square mcon $xc $yc $pc
            megro::draw::rect m1 [expr {$xc - $v1 / 2.0}] [expr {$yc - $m1pad_h / 2.0}] [expr {$xc + $v1 / 2.0}] [expr {$yc + $m1pad_h / 2.0}]
            megro::draw::square v1 $xc $yc $v1
        }
        # dummies: one bar a row end above the row, a poly contact, li to the row end's
        # source strip: gate, source and drain all on S, so the dummy is off and shorted
        if {$dummies > 0} {
            foreach side {left right} {
                if {$side eq "left"} {
                    set fx0 $sd
                    set fx1 [expr {$sd + ($dummies - 1) * $pitch + $l}]
                    set xs [expr {$sd / 2.0}]
                } else {
                    set fx1 [expr {$width - $sd}]
                    set fx0 [expr {$fx1 - ($dummies - 1) * $pitch - $l}]
                    set xs [expr {$width - $sd / 2.0}]
                }
                # the bar holds its contact with licon.8a across; it grows outward only,
                # so its inner edge keeps the fingers' spacing to the first unit
                set least [expr {$pc + 2 * $licon_8a}]
                if {$side eq "left"} {
                    set fx0 [expr {min($fx0, $fx1 - $least)}]
                } else {
                    set fx1 [expr {max($fx1, $fx0 + $least)}]
                }
                set xc [expr {($fx0 + $fx1) / 2.0}]
                set yc [expr {$y1 + $g_c}]
                megro::draw::rect poly $fx0 [expr {$y1 + $bar_in}] $fx1 [expr {$y1 + $bar_out}]
                megro::draw::square pc $xc $yc $pc
                set lx [expr {$side eq "left" ? $xc + $lipad_w / 2.0 : $xc - $lipad_w / 2.0}]
                megro::draw::rect li [expr {$xs - $pc / 2.0}] [expr {$yc - $pc / 2.0}] $lx [expr {$yc + $pc / 2.0}]
                megro::draw::rect li [expr {$xs - $pc / 2.0}] $y1 [expr {$xs + $pc / 2.0}] [expr {$yc + $pc / 2.0}]
            }
        }
        # source/drain strips: contact, li, mcon, metal 1 to the buses, via1 on them
        set i 0
        foreach net $regions {
            set xc [expr {$i * $pitch + $sd / 2.0}]
            set hx [expr {$pc / 2.0}]
            megro::draw::rect li [expr {$xc - $hx}] [expr {$y0 + $licon_5c - $li_5}] [expr {$xc + $hx}] [expr {$y1 - $licon_5c + $li_5}]
            megro::draw::rect $contact [expr {$xc - $hx}] [expr {$y0 + $licon_5c}] [expr {$xc + $hx}] [expr {$y1 - $licon_5c}]
            megro::draw::rect mcon [expr {$xc - $hx}] [expr {$y0 + $mcon_in}] [expr {$xc + $hx}] [expr {$y1 - $mcon_in}]
            switch $net {
                S  {set vias [list [expr {$y1 + $s_c}] [expr {$y0 - $s_c}]]
                    set top [expr {$y1 + $s_c + $via_end}]; set bot [expr {$y0 - $s_c - $via_end}]}
                DA {set vias [list [expr {$y1 + $d_c}]]
                    set top [expr {$y1 + $d_c + $via_end}]; set bot [expr {$y0 + $short}]}
                DB {set vias [list [expr {$y0 - $d_c}]]
                    set top [expr {$y1 - $short}]; set bot [expr {$y0 - $d_c - $via_end}]}
            }
            megro::draw::rect m1 [expr {$xc - $v1 / 2.0}] $bot [expr {$xc + $v1 / 2.0}] $top
            foreach yv $vias {
                megro::draw::square v1 $xc $yv $v1
            }
            incr i
        }
        # the row's metal 2: gate bars and buses, each spanning X0 .. X1
        foreach {net yc} [list GB [expr {$y1 + $g_c}] DA [expr {$y1 + $d_c}] S [expr {$y1 + $s_c}] \
                               GA [expr {$y0 - $g_c}] DB [expr {$y0 - $d_c}] S [expr {$y0 - $s_c}]] {
            megro::draw::rect m2 $X0 [expr {$yc - $bus_h / 2.0}] $X1 [expr {$yc + $bus_h / 2.0}]
            if {![dict exists $buses $net] || [lsearch -exact [dict get $buses $net] $yc] < 0} {
                dict lappend buses $net $yc
            }
            if {![dict exists $labelled $net]} {
                # the port at the centre line, where a block's wiring should feed it
                dict set labelled $net [list [expr {$cx - $bus_h / 2.0}] [expr {$yc - $bus_h / 2.0}] \
                                             [expr {$cx + $bus_h / 2.0}] [expr {$yc + $bus_h / 2.0}]]
            }
        }
    }
    # metal 3 tracks, each over the whole height of the buses, so that every track crosses
    # every row and every bus; vias only on its own net's buses
    set allys {}
    dict for {net ys} $buses {lappend allys {*}$ys}
    set ylo [expr {[tcl::mathfunc::min {*}$allys] - $v2 / 2.0 - $v2_m3_encl}]
    set yhi [expr {[tcl::mathfunc::max {*}$allys] + $v2 / 2.0 + $v2_m3_encl}]
    dict for {net list} $tracks {
        foreach xt $list {
            megro::draw::rect m3 [expr {$xt - $m3_w / 2.0}] $ylo [expr {$xt + $m3_w / 2.0}] $yhi
            foreach yv [dict get $buses $net] {
                megro::draw::square v2 $xt $yv $v2
            }
        }
    }
    if {[dict get $dev pol] eq "p"} {
        set box [megro::draw::extent [list $diff $gatetype]]
        lassign $box a b c d
        megro::draw::rect nwell [expr {$a - $difftap_8}] [expr {$b - $difftap_8}] [expr {$c + $difftap_8}] [expr {$d + $difftap_8}]
    }
    # ports
    set index 1
    foreach net {DA DB GA GB S} {
        megro::draw::port $net m2 $index {*}[dict get $labelled $net]
        incr index
    }
    return [dict create box [megro::draw::extent] width $width row_pitch $row_pitch]
}

# The pair as SPICE: one line per drawn finger; the dummies, shorted, are left out.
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
    # half the letters are A's, each a unit of two fingers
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
        ring null]
}
