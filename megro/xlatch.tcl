# megro::xlatch

namespace eval megro::xlatchgeom {}

# Give a default size: the sizing study's latch devices, one unit of two fingers each
proc megro::xlatchgeom::study_size {command key} {
    switch -- $key {
        wn {return [expr {[megro::sizes::number $command sizes xn_w] / 2.0}]}
        wp {return [expr {[megro::sizes::number $command sizes xp_w] / 2.0}]}
        ln {return [megro::sizes::number $command sizes xn_l]}
        lp {return [megro::sizes::number $command sizes xp_l]}
    }
}

proc megro::xlatch {name args} {
    set command megro::xlatch
    check_name $command $name
    set o [options $command {n "" p "" wn study wp study l study ln study lp study dummies 1} $args]
    if {[dict get $o l] ne "study"} {
        foreach key {ln lp} {
            if {[dict get $o $key] ne "study"} {
                error "$command: give -l or -$key, not both"
            }
            dict set o $key [dict get $o l]
        }
    }

    # Take each size not given from the study
    set sizes {}
    foreach key {wn wp ln lp} {
        if {[dict get $o $key] eq "study"} {
            dict set sizes $key [xlatchgeom::study_size $command $key]
        } else {
            dict set sizes $key [dict get $o $key]
        }
    }
    set devn [devices::get $command [dict get $o n]]
    set devp [devices::get $command [dict get $o p]]
    if {[dict get $devn pol] ne "n"} {
        error "$command: -n '[dict get $o n]' is not an n device"
    }
    if {[dict get $devp pol] ne "p"} {
        error "$command: -p '[dict get $o p]' is not a p device"
    }
    foreach {key dev what} [list wn $devn wmin ln $devn lmin wp $devp wmin lp $devp lmin] {
        set kind [string index $what 0]
        check_length $command $key [dict get $sizes $key] \
            [dict get $dev ${kind}min] [dict get $dev why_${kind}min] \
            [dict get $dev ${kind}max] [dict get $dev why_${kind}max]
    }
    set dummies [dict get $o dummies]
    if {![string is integer -strict $dummies] || $dummies < 0} {
        error "$command: -dummies '$dummies' is not a whole number of 0 or more"
    }

    output::begin $name
    if {[catch {xlatchgeom::draw $command $name $devn $devp $sizes $dummies} drawn]} {
        output::abandon $name
        error $drawn
    }
    set spice [xlatchgeom::spice $name $devn $devp [dict get $o n] [dict get $o p] $sizes]
    set manifest [xlatchgeom::manifest $name [dict get $o n] [dict get $o p] $sizes $dummies $drawn]
    output::finish $command $name $spice $manifest
    return $name
}

# Draw the latch about x = 0: the p row on top, one diffusion with the sources shared on
# VDD, and below it the n devices on two islands, since their sources SQ and SQB are apart.
# The gates face each other across a channel between the rows, and the drains and sources
# face out, so that the channel holds nothing but Q and QB. Each bus is split at x = 0
# into the left (P1, N1, drain Q) and the right (P2, N2, drain QB) half. Two cross-coupling
# lines in the channel, X1 (Q) and X2 (QB), are joined by metal 3 tracks in mirror pairs to
# their drains, over the whole cell. Each line lies beside one of its own gate buses and is
# joined to it in metal 2, and a short metal 3 track takes it across the other line to its
# far gate bus. The two lines are as long as each other and each crosses one track of the
# other net.
proc megro::xlatchgeom::draw {command name devn devp sizes dummies} {
    namespace upvar ::megro::rules difftap_3 gap difftap_8 well_p difftap_10 well_tap \
        licon_1 licon_1 licon_5c licon_5c licon_7 licon_7 ring_min tap_w lu_2 reach
    set gn [megro::rows::geometry $devn [dict get $sizes wn] [dict get $sizes ln]]
    set gp [megro::rows::geometry $devp [dict get $sizes wp] [dict get $sizes lp]]
    set wn [dict get $sizes wn]
    set wp [dict get $sizes wp]
    set bus_h [dict get $gn bus_h]
    set bus_pitch [expr {$bus_h + $::megro::rules::m2_2}]
    set end [dict get $gn bus_end]
    set m3_pitch [dict get $gn m3_pitch]

    # rows and levels
    set island_w [megro::rows::width $gn [expr {2 + 2 * $dummies}]]
    set row_w [megro::rows::width $gp [expr {4 + 2 * $dummies}]]
    set xl [expr {-$gap / 2.0 - $island_w}]
    set xr [expr {$gap / 2.0}]
    set xp [expr {-$row_w / 2.0}]
    set n_top $wn
    set n_g [expr {$n_top + [dict get $gn g_c]}]
    set x2_y [expr {$n_g + $bus_pitch}]
    set x1_y [expr {$n_g + 2 * $bus_pitch}]
    set p_g [expr {$n_g + 3 * $bus_pitch}]
    set p_bot [expr {$p_g + [dict get $gp g_c]}]
    set p_top [expr {$p_bot + $wp}]
    set levels [dict create \
        n_out [expr {-[dict get $gn s_c]}] n_d [expr {-[dict get $gn d_c]}] \
        n_g $n_g x2 $x2_y x1 $x1_y p_g $p_g \
        p_d [expr {$p_top + [dict get $gp d_c]}] p_out [expr {$p_top + [dict get $gp s_c]}]]

    # n islands
    set diffusion {}
    foreach {x0 letter} [list $xl A $xr B] {
        lassign [megro::rows::items $letter $dummies] gates regions
        set sides [dict create $letter above D above]
        megro::draw::rect [dict get $devn diff] $x0 0 [expr {$x0 + $island_w}] $wn
        lappend diffusion [list $x0 0 [expr {$x0 + $island_w}] $wn]
        megro::rows::fingers $gn $devn 0 $wn $gates $sides $x0
        megro::rows::unit_gates $gn 0 $wn $gates $dummies $sides $x0
        megro::rows::dummy_bars $gn $wn $dummies $island_w $x0
        megro::rows::strips $gn $devn 0 $wn $regions [dict create D$letter below] $x0 below
    }

    # p row
    lassign [megro::rows::items AB $dummies] gates regions
    set sides {A below B below D above}
    megro::draw::rect [dict get $devp diff] $xp $p_bot [expr {-$xp}] $p_top
    megro::rows::fingers $gp $devp $p_bot $p_top $gates $sides $xp
    megro::rows::unit_gates $gp $p_bot $p_top $gates $dummies $sides $xp
    megro::rows::dummy_bars $gp $p_top $dummies $row_w $xp
    megro::rows::strips $gp $devp $p_bot $p_top $regions {DA above DB above} $xp above

    # p row's own n-tap above its outer source bus, joined to the sources by metal 1
    set sd [dict get $gp sd]
    set tap_y0 [expr {[dict get $levels p_out] + [dict get $gp via_end] + $::megro::rules::m1_2}]
    set tap_y1 [expr {$tap_y0 + $tap_w}]
    if {$tap_y0 + $licon_5c - $p_bot > $reach + 1e-9} {
        error [format "%s: the p diffusion of '%s' would lie %.3f um from the latch's n-tap, over the %g um of rule LU.3; narrow -wp" \
                   $command $name [expr {$tap_y0 + $licon_5c - $p_bot}] $reach]
    }
    foreach layer {nsd li} {
        megro::draw::rect $layer $xp $tap_y0 [expr {-$xp}] $tap_y1
    }
    megro::draw::rect m1 $xp [dict get $levels p_out] [expr {-$xp}] $tap_y1
    foreach layer {nsc mcon} {
        megro::draw::rect $layer [expr {$xp + $licon_7}] [expr {$tap_y0 + $licon_5c}] \
            [expr {-$xp - $licon_7}] [expr {$tap_y0 + $licon_5c + $licon_1}]
    }
    megro::draw::rect nwell [expr {$xp - max($well_p, $well_tap)}] [expr {$p_bot - $well_p}] \
        [expr {-$xp + max($well_p, $well_tap)}] [expr {$tap_y1 + $well_tap}]

    # via places: each half's unit gate and drain share an x
    set pitch_p [dict get $gp pitch]
    set a_p [expr {$xp + ($dummies + 1) * $pitch_p + $sd / 2.0}]
    set a_n [expr {$xl + ($dummies + 1) * [dict get $gn pitch] + [dict get $gn sd] / 2.0}]
    # Put each drain track over its n drain strip, so that the drain buses cross no source
    # strip, unless that is too near the gate tracks.
    set inner [expr {$m3_pitch / 2.0}]
    set outer [expr {max(-$a_n, 3 * $m3_pitch / 2.0)}]
    set n_strips [list [expr {$xl + [dict get $gn sd] / 2.0}] [expr {$xl + $island_w - [dict get $gn sd] / 2.0}]]
    set p_strips [list [expr {$xp + $sd / 2.0}] [expr {-$xp - $sd / 2.0}]]

    # metal 2: left-half segments, mirrored to the right for the other net
    set segments [list \
        p_g [list $a_p -$inner] QB Q  p_d [list $a_p -$outer] Q QB \
        n_g [list $a_n -$inner] QB Q  n_d [list $a_n -$outer] Q QB \
        n_out $n_strips SQ SQB]
    foreach {level xs left right} $segments {
        set a [expr {[tcl::mathfunc::min {*}$xs] - $end}]
        set b [expr {[tcl::mathfunc::max {*}$xs] + $end}]
        set y [dict get $levels $level]
        megro::draw::rect m2 $a [expr {$y - $bus_h / 2.0}] $b [expr {$y + $bus_h / 2.0}]
        megro::draw::rect m2 [expr {-$b}] [expr {$y - $bus_h / 2.0}] [expr {-$a}] [expr {$y + $bus_h / 2.0}]
    }
    set y [dict get $levels p_out]
    megro::draw::rect m2 [expr {[lindex $p_strips 0] - $end}] [expr {$y - $bus_h / 2.0}] \
        [expr {[lindex $p_strips 1] + $end}] [expr {$y + $bus_h / 2.0}]
    foreach {level a b} [list x1 -$outer $inner x2 -$inner $outer] {
        set y [dict get $levels $level]
        megro::draw::rect m2 [expr {$a - $end}] [expr {$y - $bus_h / 2.0}] [expr {$b + $end}] [expr {$y + $bus_h / 2.0}]
    }

    # metal 3 tracks: a drain's from the n drains' bus to the p drains' bus, a gate's from
    # its line across the other line to the far gate bus
    set v2 [dict get $gn v2]
    set m3_w [dict get $gn m3_w]
    set encl [expr {$v2 / 2.0 + $::megro::rules::v2_m3_encl}]
    foreach {net drain_x gate_x line near far} [list Q -$outer $inner x1 p_g n_g QB $outer -$inner x2 n_g p_g] {
        megro::draw::rect m3 [expr {$drain_x - $m3_w / 2.0}] [expr {[dict get $levels n_d] - $encl}] \
            [expr {$drain_x + $m3_w / 2.0}] [expr {[dict get $levels p_d] + $encl}]
        set y0 [expr {min([dict get $levels $line], [dict get $levels $far])}]
        set y1 [expr {max([dict get $levels $line], [dict get $levels $far])}]
        megro::draw::rect m3 [expr {$gate_x - $m3_w / 2.0}] [expr {$y0 - $encl}] \
            [expr {$gate_x + $m3_w / 2.0}] [expr {$y1 + $encl}]
        foreach level [list p_d $line n_d] {
            megro::draw::square v2 $drain_x [dict get $levels $level] $v2
        }
        foreach level [list $line $far] {
            megro::draw::square v2 $gate_x [dict get $levels $level] $v2
        }

        # Join the line to the gate bus beside it in metal 2. A gate track over the whole
        # channel would lie beside the other one there and add 0.12 fF between Q and QB.
        set y0 [expr {min([dict get $levels $line], [dict get $levels $near])}]
        set y1 [expr {max([dict get $levels $line], [dict get $levels $near])}]
        megro::draw::rect m2 [expr {$gate_x - $end}] $y0 [expr {$gate_x + $end}] $y1
    }

    # ports
    set ports [list Q -$inner x1 QB $inner x2 \
                   SQ [expr {$xl + $island_w / 2.0}] n_out SQB [expr {-$xl - $island_w / 2.0}] n_out \
                   VDD 0 p_out]
    set index 1
    foreach {net x level} $ports {
        set y [dict get $levels $level]
        megro::draw::port $net m2 $index [expr {$x - $bus_h / 2.0}] [expr {$y - $bus_h / 2.0}] \
            [expr {$x + $bus_h / 2.0}] [expr {$y + $bus_h / 2.0}]
        incr index
    }
    return [dict create box [megro::draw::extent] diffusion $diffusion \
                p_diffusion [list $xp $p_bot [expr {-$xp}] $p_top]]
}

# One line per drawn finger, as the pair writes it; the shorted dummies are left out.
proc megro::xlatchgeom::spice {name devn devp nname pname sizes} {
    dict with sizes {}
    set mn [dict get $devn model]
    set mp [dict get $devp model]
    set lines [list "* $name: cross-coupled latch written by megro::xlatch ($nname W=$wn L=$ln, $pname W=$wp L=$lp per finger," \
                    "* two fingers a device; the shorted dummies are left out)" \
                    ".subckt $name Q QB SQ SQB VDD VSS"]
    foreach {device drain gate source body model w l} [list \
            N1 Q QB SQ VSS $mn $wn $ln N2 QB Q SQB VSS $mn $wn $ln \
            P1 Q QB VDD VDD $mp $wp $lp P2 QB Q VDD VDD $mp $wp $lp] {
        foreach finger {1 2} {
            lappend lines "X${device}_$finger $drain $gate $source $body $model W=$w L=$l"
        }
    }
    lappend lines ".ends $name" ""
    return [join $lines \n]
}

# The manifest lists only the n diffusion, which the ring must reach; the p devices are
# tapped by the latch's own n-tap.
proc megro::xlatchgeom::manifest {name nname pname sizes dummies drawn} {
    dict with sizes {}
    set n [json::write object model [json::write string $nname] w $wn l $ln fingers 2]
    set p [json::write object model [json::write string $pname] w $wp l $lp fingers 2 tap [json::write string own]]
    json::write indented true
    return [json::write object \
        kind [json::write string xlatch] \
        name [json::write string $name] \
        devices [json::write object N1 $n N2 $n P1 $p P2 $p] \
        rows [json::write array \
            [json::write object pattern [json::write string A|B] dummies_left $dummies dummies_right $dummies] \
            [json::write object pattern [json::write string AB] dummies_left $dummies dummies_right $dummies]] \
        dummies $dummies \
        box [json::write array {*}[megro::output::numbers [dict get $drawn box]]] \
        diffusion [json::write array {*}[lmap rect [dict get $drawn diffusion] {
            json::write array {*}[megro::output::numbers $rect]}]] \
        p_diffusion [json::write array {*}[megro::output::numbers [dict get $drawn p_diffusion]]] \
        ring_port [json::write string VSS] \
        ring null]
}
