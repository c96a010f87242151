# megro::block

namespace eval megro::blockgeom {
    variable blocks {dtcomp {limited dtcomp conventional dtcomp_conv}}
    variable ring_width $::megro::rules::ring_min
    variable row_gap 0.45
    # m4 lanes and the pads of the via stacks that land them on m2 buses
    variable lane_w 0.34
    variable pad 0.5
    # lanes, by their distance from the axis
    variable lane_in 2.3
    variable lane_o1 3.2
    variable lane_t 4.1
    variable lane_sq 2.35
    variable placed {}
}

proc megro::block {name args} {
    set command megro::block
    check_name $command $name
    set o [options $command {tail ""} $args]
    set blocks $blockgeom::blocks
    if {![dict exists $blocks $name]} {
        error "$command: unknown block '$name'; megro builds [join [dict keys $blocks] {, }]"
    }
    set tails [dict get $blocks $name]
    set tail [dict get $o tail]
    if {![dict exists $tails $tail]} {
        error "$command: -tail '$tail' is not [join [dict keys $tails] { or }]"
    }
    set cell [dict get $tails $tail]

    # Work out every part before a cell is drawn, so that a bad size leaves no file
    set parts [blockgeom::parts $command $cell $tail]
    dict for {part spec} $parts {
        megro::[dict get $spec kind] [dict get $spec cell] {*}[dict get $spec options]
    }
    output::begin $cell
    set drawn [blockgeom::draw $cell $tail $parts]
    output::finish $command $cell [blockgeom::spice $cell $tail $parts] \
        [blockgeom::manifest $cell $tail $parts $drawn]
    return $cell
}

# Check that SIZE / SHARE is a finger megro can draw of DEV; KEY names the size for an error
proc megro::blockgeom::finger {command dev key size share} {
    set finger [expr {$size * $share}]
    set steps [expr {$finger / $::megro::rules::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error [format "%s: sizes.%s of %g um gives fingers of %g um, off the %g um grid" \
                   $command $key $size $finger $::megro::rules::grid]
    }
    set entry [megro::devices::get $command $dev]
    if {$finger < [dict get $entry wmin] - 1e-9} {
        error [format "%s: sizes.%s of %g um gives fingers of %g um, under the least %g um of %s" \
                   $command $key $size $finger [dict get $entry wmin] $dev]
    }
    return [megro::output::number $finger]
}

# The subcells of the block, by part: kind, cell name, options, and for a pair its pattern
proc megro::blockgeom::parts {command cell tail} {
    set s {}
    foreach key {in_l tail_x tail_l lim_l rst_w rst_l lin_w lin_l xn_w xn_l xp_w xp_l
                 lrst_w lrst_l inv_n_w inv_p_w inv_l clk1_n_w clk1_p_w clk2_n_w clk2_p_w} {
        dict set s $key [megro::sizes::number $command sizes $key]
    }
    set input [megro::sizes::input_row $command]
    dict with s {}
    set tail_finger [finger $command pfet_01v8_lvt tail_x $tail_x 0.125]
    set parts {}
    dict set parts input [dict create kind pair cell dtcomp_input options \
        [list -dev [dict get $input dev] -w [dict get $input w] -l $in_l \
             -pattern [dict get $input pattern] -dummies [dict get $input dummies]]]
    if {$tail eq "limited"} {
        dict set parts tail [dict create kind pair cell ${cell}_tail options \
            [list -dev pfet_01v8_lvt -w $tail_finger -l $tail_l -pattern ABBAABBA -dummies 1]]
        dict set parts limiters [dict create kind pair cell ${cell}_limiters options \
            [list -dev pfet_01v8_lvt -w $tail_finger -l $lim_l -pattern ABBAABBA -dummies 1]]
    } else {
        dict set parts tail [dict create kind pair cell ${cell}_tail options \
            [list -dev pfet_01v8_lvt -w $tail_finger -l $tail_l -pattern ABBA -dummies 1]]
    }
    dict set parts latch_inputs [dict create kind pair cell dtcomp_latch_inputs options \
        [list -dev nfet_01v8_lvt -w [finger $command nfet_01v8_lvt lin_w $lin_w 0.25] -l $lin_l \
             -pattern ABBA -dummies 1]]
    dict set parts latch [dict create kind xlatch cell dtcomp_latch options \
        [list -n nfet_01v8_lvt -p pfet_01v8_lvt -wn [finger $command nfet_01v8_lvt xn_w $xn_w 0.5] \
             -wp [finger $command pfet_01v8_lvt xp_w $xp_w 0.5] -ln $xn_l -lp $xp_l]]
    foreach {part dev w l} [list reset_n nfet_01v8 $rst_w $rst_l reset_p pfet_01v8 $lrst_w $lrst_l \
                                clock1_n nfet_01v8 $clk1_n_w $inv_l clock1_p pfet_01v8 $clk1_p_w $inv_l \
                                clock2_n nfet_01v8 $clk2_n_w $inv_l clock2_p pfet_01v8 $clk2_p_w $inv_l \
                                output_n nfet_01v8 $inv_n_w $inv_l output_p pfet_01v8 $inv_p_w $inv_l] {
        dict set parts $part [dict create kind device cell dtcomp_$part options [list -dev $dev -w $w -l $l]]
    }
    return $parts
}

proc megro::blockgeom::manifest_of {cell} {
    set chan [open [file join $megro::build mag $cell.json]]
    set data [json::json2dict [read $chan]]
    close $chan
    return $data
}

# Bus centres of a part in its own frame, net -> {y x0 x1}, and its box
proc megro::blockgeom::frame {part spec} {
    set cell [dict get $spec cell]
    set data [manifest_of $cell]
    set box [dict get $data box]
    set o [dict get $spec options]
    set buses {}
    switch [dict get $spec kind] {
        pair {
            set dev [megro::devices::get megro::block [dict get $o -dev]]
            set w [dict get $o -w]
            set geo [megro::rows::geometry $dev $w [dict get $o -l]]
            dict with geo {}
            set ngates [expr {2 * [string length [dict get $o -pattern]] + 2 * [dict get $o -dummies]}]
            set width [megro::rows::width $geo $ngates]
            set x0 [expr {$sd / 2.0 - $bus_end}]
            set x1 [expr {$width - $sd / 2.0 + $bus_end}]
            foreach {net y} [list GB [expr {$w + $g_c}] DA [expr {$w + $d_c}] S_top [expr {$w + $s_c}] \
                                 GA [expr {-$g_c}] DB [expr {-$d_c}] S_bottom [expr {-$s_c}]] {
                dict set buses $net [list $y $x0 $x1]
            }
        }
        device {
            set dev [megro::devices::get megro::block [dict get $o -dev]]
            set device [dict get [dict get $data devices] M]
            set b [megro::devicegeom::buses $dev [dict get $device w] [dict get $device l] [dict get $device fingers]]
            foreach net {G D S} {
                dict set buses $net [list [dict get $b $net] [dict get $b x0] [dict get $b x1]]
            }
        }
        xlatch {
            set devn [megro::devices::get megro::block [dict get $o -n]]
            set devp [megro::devices::get megro::block [dict get $o -p]]
            set wn [dict get $o -wn]
            set wp [dict get $o -wp]
            set gn [megro::rows::geometry $devn $wn [dict get $o -ln]]
            set gp [megro::rows::geometry $devp $wp [dict get $o -lp]]
            set bus_pitch [expr {[dict get $gn bus_h] + $::megro::rules::m2_2}]
            set end [dict get $gn bus_end]
            set island_w [megro::rows::width $gn 4]
            set row_w [megro::rows::width $gp 6]
            set xl [expr {-$::megro::rules::difftap_3 / 2.0 - $island_w}]
            set xp [expr {-$row_w / 2.0}]
            set sdn [dict get $gn sd]
            set sdp [dict get $gp sd]
            set n_g [expr {$wn + [dict get $gn g_c]}]
            set p_top [expr {$n_g + 3 * $bus_pitch + [dict get $gp g_c] + $wp}]
            set a_n [expr {$xl + 2 * [dict get $gn pitch] + $sdn / 2.0}]
            set outer [expr {max(-$a_n, 3 * [dict get $gn m3_pitch] / 2.0)}]
            dict set buses SQ [list [expr {-[dict get $gn s_c]}] [expr {$xl + $sdn / 2.0 - $end}] \
                                   [expr {$xl + $island_w - $sdn / 2.0 + $end}]]
            dict set buses VDD [list [expr {$p_top + [dict get $gp s_c]}] [expr {$xp + $sdp / 2.0 - $end}] \
                                    [expr {-$xp - $sdp / 2.0 + $end}]]
            # the drain tracks, metal 3, as x and their y span
            dict set buses Q_track [list [expr {-$outer}] [expr {-[dict get $gn d_c]}] [expr {$p_top + [dict get $gp d_c]}]]
        }
    }
    return [dict create box $box buses $buses]
}

# Place PART's cell with its origin at X, Y, flipped by ORIENT (h about x = X, v about y = Y)
proc megro::blockgeom::place {inst part spec x y {orient {}}} {
    variable placed
    set x [megro::draw::grid $x]
    set y [megro::draw::grid $y]
    set frame [frame $part $spec]
    box values 0 0 0 0
    set turn [dict get {{} {} h h v v hv 180} $orient]
    if {$turn eq ""} {
        getcell [dict get $spec cell] child 0 0 parent [megro::draw::um $x] [megro::draw::um $y]
    } else {
        getcell [dict get $spec cell] $turn child 0 0 parent [megro::draw::um $x] [megro::draw::um $y]
    }
    dict set placed $inst [dict create x $x y $y orient $orient frame $frame]
}

# Give a point of INST's frame in the block
proc megro::blockgeom::at {inst px py} {
    variable placed
    set p [dict get $placed $inst]
    set sx [expr {[string match *h* [dict get $p orient]] ? -1 : 1}]
    set sy [expr {[string match *v* [dict get $p orient]] ? -1 : 1}]
    return [list [expr {[dict get $p x] + $sx * $px}] [expr {[dict get $p y] + $sy * $py}]]
}

# INST's box in the block
proc megro::blockgeom::box_of {inst} {
    variable placed
    lassign [dict get $placed $inst frame box] x0 y0 x1 y1
    lassign [at $inst $x0 $y0] a b
    lassign [at $inst $x1 $y1] c d
    return [list [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# INST's bus NET in the block: y, x0, x1
proc megro::blockgeom::bus {inst net} {
    variable placed
    lassign [dict get $placed $inst frame buses $net] y x0 x1
    lassign [at $inst $x0 $y] a yb
    lassign [at $inst $x1 $y] c
    return [list $yb [expr {min($a, $c)}] [expr {max($a, $c)}]]
}

# Wires and vias
proc megro::blockgeom::m4 {x y0 y1} {
    variable lane_w
    set h [expr {$lane_w / 2.0}]
    megro::draw::rect m4 [expr {$x - $h}] [expr {min($y0, $y1) - $h}] [expr {$x + $h}] [expr {max($y0, $y1) + $h}]
}

proc megro::blockgeom::m3 {y x0 x1} {
    variable lane_w
    set h [expr {$lane_w / 2.0}]
    megro::draw::rect m3 [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

# A via2 onto a metal 2 bus at X, Y with its metal 3 pad
proc megro::blockgeom::down {x y} {
    variable pad
    set h [expr {$pad / 2.0}]
    megro::draw::square v2 $x $y $::megro::rules::v2_size
    megro::draw::rect m3 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# A via3 from metal 3 to metal 4 at X, Y with a metal 4 pad
proc megro::blockgeom::up {x y} {
    variable lane_w
    set h [expr {$lane_w / 2.0}]
    # metal 3 reaches past the via along x (via3.5)
    set v3 $::megro::rules::v3_size
    set wide [expr {$v3 / 2.0 + $::megro::rules::v3_m3_extra}]
    megro::draw::square v3 $x $y $v3
    megro::draw::rect m4 [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    megro::draw::rect m3 [expr {$x - $wide}] [expr {$y - $h}] [expr {$x + $wide}] [expr {$y + $h}]
}

# A metal 2 bus at X, Y up to metal 4
proc megro::blockgeom::stack {x y} {
    down $x $y
    up $x $y
}

# A via1 from a metal 1 ring side to metal 2 at X, Y, with its metal 2 pad
proc megro::blockgeom::ring_via {x y} {
    set v1 $::megro::rules::v1_size
    megro::draw::square v1 $x $y $v1
    set h [expr {$v1 / 2.0 + $::megro::rules::v1_m1_extra}]
    megro::draw::rect m2 [expr {$x - $h}] [expr {$y - $v1 / 2.0}] [expr {$x + $h}] [expr {$y + $v1 / 2.0}]
    megro::draw::rect m1 [expr {$x - $h}] [expr {$y - $v1 / 2.0}] [expr {$x + $h}] [expr {$y + $v1 / 2.0}]
}

# A metal 2 line of a bus's height at Y from X0 to X1
proc megro::blockgeom::m2 {y x0 x1} {
    set h [expr {$::megro::rules::v2_size / 2.0}]
    megro::draw::rect m2 [expr {min($x0, $x1)}] [expr {$y - $h}] [expr {max($x0, $x1)}] [expr {$y + $h}]
}

# A metal 2 strap of a bus's width at X from Y0 to Y1
proc megro::blockgeom::m2v {x y0 y1} {
    set h [expr {$::megro::rules::v2_size / 2.0}]
    megro::draw::rect m2 [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

# Extend INST's bus NET on metal 2 to reach X, if it does not
proc megro::blockgeom::reach {inst net x} {
    lassign [bus $inst $net] y x0 x1
    set end [expr {$::megro::rules::v2_size / 2.0 + $::megro::rules::v2_m2_extra}]
    if {$x - $end < $x0} {
        m2 $y [expr {$x - $end}] $x0
    } elseif {$x + $end > $x1} {
        m2 $y $x1 [expr {$x + $end}]
    }
    return $y
}

# Where a lane lands over the inner end of PART's drain bus, from the part's origin
proc megro::blockgeom::inner_end {frames part} {
    return [expr {[lindex [dict get $frames $part buses D] 1] + $::megro::rules::v2_size / 2.0
                  + $::megro::rules::v2_m2_extra}]
}

# A device's drain strip and gate contact in its own frame
proc megro::blockgeom::device_x {frames part} {
    lassign [dict get $frames $part buses D] y x0 x1
    set width [expr {$x1 + $x0}]
    set fingers [dict get [manifest_of dtcomp_$part] devices M fingers]
    set sd $::megro::rules::sd_width
    if {$fingers == 2} {
        return [list [expr {$width / 2.0}] [expr {$width / 2.0}]]
    }
    set l [dict get [manifest_of dtcomp_$part] devices M l]
    set gate [expr {floor(($sd + $l / 2.0) / $::megro::rules::grid + 1e-9) * $::megro::rules::grid}]
    return [list [expr {$width - $sd / 2.0}] $gate]
}

# Draw the block: the parts placed, the two rings, the wiring and the ports
proc megro::blockgeom::draw {cell tail parts} {
    variable placed {}
    variable row_gap
    variable lane_o1
    variable lane_w
    variable ring_width
    namespace upvar ::megro::rules ring_gap gap difftap_10 well_tap
    set limited [expr {$tail eq "limited"}]
    set frames {}
    dict for {part spec} $parts {
        dict set frames $part [frame $part $spec]
    }
    set space [expr {$lane_w + $::megro::rules::m4_2}]

    # Column of the input pair, the tail and the limiters, each centred on the axis
    set cursor 0
    foreach part {input tail limiters} {
        set top [expr {$part eq "input" ? 0 : $cursor - $row_gap}]
        if {$part eq "limiters" && !$limited} {
            # Keep the limiters' room, so that both blocks share one floorplan
            lassign [dict get $frames tail box] x0 y0 x1 y1
            set cursor [expr {$top - ($y1 - $y0)}]
            continue
        }
        lassign [dict get $frames $part box] x0 y0 x1 y1
        place $part $part [dict get $parts $part] [expr {-($x0 + $x1) / 2.0}] [expr {$top - $y1}]
        set cursor [lindex [box_of $part] 1]
    }

    # The p devices in one row, their diffusions level, mirrored about the axis: the latch
    # resets with their drains over the latch's drain tracks, then CK1 on the left and CK2 on
    # the right, then the output inverters
    set row_top [expr {$cursor - $row_gap}]
    set tallest 0
    foreach part {reset_p clock1_p clock2_p output_p} {
        set tallest [expr {max($tallest, [lindex [dict get $frames $part box] 3])}]
    }
    set p_origin [expr {$row_top - $tallest}]
    set latch_track [expr {-[lindex [dict get $frames latch buses Q_track] 0]}]
    lassign [device_x $frames reset_p] drain_x gate_x
    set origin(reset) [expr {$latch_track - $drain_x}]

    # Each inverter's drains and gates are joined by two lanes a lane apart, the drains'
    # over the inner end of the buses. CK1 and CK2 keep the lanes at the same distance from
    # the axis whatever their sizes, so each stands at its own origin.
    set clock_d [expr {$lane_o1 + $space}]
    set clock_g [expr {$clock_d + $space}]
    foreach key {clock1 clock2} {
        set origin($key) [expr {$clock_d - [inner_end $frames ${key}_p]}]
    }

    # The output inverters clear the wider clock inverter, on both sides alike
    set origin(output) [expr {$clock_g + $space - [inner_end $frames output_p]}]
    foreach key {clock1 clock2} {
        foreach type {n p} {
            set origin(output) [expr {max($origin(output), $origin($key)
                + [lindex [dict get $frames ${key}_$type buses D] 2] + 0.19
                - [lindex [dict get $frames output_$type buses D] 1])}]
        }
    }
    set output_d [expr {$origin(output) + [inner_end $frames output_p]}]
    set output_g [expr {$output_d + $space}]
    foreach {inst part key orient} {reset_p_right reset_p reset {} reset_p_left reset_p reset h
                                    clock2_p clock2_p clock2 {} clock1_p clock1_p clock1 h
                                    output_p_right output_p output {} output_p_left output_p output h} {
        set x [expr {$orient eq "h" ? -$origin($key) : $origin($key)}]
        place $inst $part [dict get $parts $part] $x $p_origin $orient
    }
    set n_bottom $p_origin
    foreach inst {reset_p_right clock1_p clock2_p output_p_right} {
        set n_bottom [expr {min($n_bottom, [lindex [box_of $inst] 1])}]
    }

    # The core's half width: the widest part, or the outer lane with room for its pad
    set half [expr {max($output_g + $::megro::rules::v2_size / 2.0 + $::megro::rules::v2_m2_extra,
                        $origin(output) + [lindex [dict get $frames output_p buses D] 2],
                        $origin(output) + [lindex [dict get $frames output_n buses D] 2])}]
    foreach part {input tail limiters latch_inputs} {
        if {![dict exists $frames $part]} {
            continue
        }
        lassign [dict get $frames $part box] x0 y0 x1 y1
        set half [expr {max($half, ($x1 - $x0) / 2.0)}]
    }
    set half [megro::draw::grid [expr {ceil($half / 0.005) * 0.005}]]

    # The n-tap ring, and under it the p-tap ring, outside the n-tap ring's well by the
    # n-diffusion to n-well spacing
    set n_top [lindex [box_of input] 3]
    set n_box [list [expr {-$half}] $n_bottom $half $n_top]
    set n_ring [megro::ringgeom::draw ntap $ring_width $n_box VDD 1]
    set well_edge [expr {[lindex [dict get $n_ring outer] 1] - $well_tap}]
    set p_top [expr {$well_edge - $::megro::rules::difftap_9 - $ring_width - $gap}]

    # Three metal 3 tracks between the rings: LP and LM side by side, CLKD, CLKB
    set rail [lindex [bus reset_p_right S] 0]
    set track_latch [expr {$rail - 0.13 - $lane_w / 2.0}]
    set track_clkd [expr {$track_latch - $space}]
    set track_clkb [expr {$track_clkd - $space}]

    # The inverters' n devices under their p partners, beside the latch, flipped so that
    # their sources face the ring; the O1 resets under the clock inverter's
    set n_rail [expr {min($p_top - $::megro::rules::v2_size / 2.0, $track_clkb - $lane_w / 2.0 - 0.3 - 0.17)}]
    foreach {inst part key orient} {clock2_n clock2_n clock2 v clock1_n clock1_n clock1 hv
                                    output_n_right output_n output v output_n_left output_n output hv} {
        set x [expr {$orient eq "hv" ? -$origin($key) : $origin($key)}]
        set n_origin [expr {$n_rail + [lindex [dict get $frames $part buses S] 0]}]
        place $inst $part [dict get $parts $part] $x $n_origin $orient
    }

    # The O1 resets stay a mirror pair under the lower of the two clock inverters
    set reset_top [expr {min([lindex [box_of clock1_n] 1], [lindex [box_of clock2_n] 1],
                             [lindex [box_of output_n_right] 1]) - 0.3}]
    set reset_origin [expr {$reset_top + [lindex [dict get $frames reset_n box] 1]}]
    set origin(o1_reset) [expr {$clock_d - [inner_end $frames reset_n]}]
    place reset_n_right reset_n [dict get $parts reset_n] $origin(o1_reset) $reset_origin v
    place reset_n_left reset_n [dict get $parts reset_n] [expr {-$origin(o1_reset)}] $reset_origin hv

    # The latch, kept from the ring's well by the n-well spacing, and the latch inputs
    set latch_top [expr {$well_edge - $::megro::rules::nwell_2a}]
    lassign [dict get $frames latch box] x0 y0 x1 y1
    place latch latch [dict get $parts latch] 0 [expr {$latch_top - $y1}]
    set above [expr {min([lindex [box_of latch] 1], [lindex [box_of reset_n_right] 1] - 0.11)}]
    lassign [dict get $frames latch_inputs box] x0 y0 x1 y1
    place latch_inputs latch_inputs [dict get $parts latch_inputs] [expr {-($x0 + $x1) / 2.0}] \
        [expr {$above - $row_gap - $y1}]
    set p_bottom [expr {[lindex [box_of latch_inputs] 1] - 0.11}]
    set p_box [list [expr {-$half}] $p_bottom $half $p_top]
    set p_ring [megro::ringgeom::draw ptap $ring_width $p_box VSS 2]

    wiring $limited $half $n_ring $p_ring [dict create clkd $track_clkd clkb $track_clkb \
        latch $track_latch clock_d $clock_d clock_g $clock_g \
        output_d $output_d output_g $output_g latch_track $latch_track \
        reset_g [expr {$latch_track - $space}]]

    lassign [dict get $n_ring outer] x0 y0 x1 y1
    lassign [dict get $p_ring outer] a b c d
    set box [list [expr {$x0 - $well_tap}] $b [expr {$x1 + $well_tap}] [expr {$y1 + $well_tap}]]
    return [dict create box $box n_ring $n_ring p_ring $p_ring]
}

# Name an inner net by a label on its metal 4 lane at X, Y, so that benches can probe it
proc megro::blockgeom::name_net {net x y} {
    megro::draw::setbox $x $y $x $y
    label $net c m4
}

# Label port NET on LAYER where a lane at X meets the edge at Y
proc megro::blockgeom::edge_port {net layer index x y} {
    variable lane_w
    set h [expr {$lane_w / 2.0}]
    set inward [expr {$y > 0 ? -$lane_w : $lane_w}]
    megro::draw::port $net $layer $index [expr {$x - $h}] $y [expr {$x + $h}] [expr {$y + $inward}]
}

# Land a lane at X on INST's bus NET, reaching the bus out to X where it stops short
proc megro::blockgeom::land {inst net x} {
    set y [reach $inst $net $x]
    stack $x $y
    return $y
}

# The supplies, on metal 2 to the rings' sides, and every signal on metal 4 lanes, with
# metal 3 tracks across
proc megro::blockgeom::wiring {limited half n_ring p_ring t} {
    namespace upvar [namespace current] lane_in lane_in lane_o1 lane_o1 lane_t lane_t lane_sq lane_sq \
        ring_width ring_width
    dict with t {}
    set well_tap $::megro::rules::difftap_10
    set n_side [expr {[lindex [dict get $n_ring inner] 2] + $ring_width / 2.0}]
    set p_side [expr {[lindex [dict get $p_ring inner] 2] + $ring_width / 2.0}]
    set top [expr {[lindex [dict get $n_ring outer] 3] + $well_tap}]
    set bottom [lindex [dict get $p_ring outer] 1]
    set left [expr {[lindex [dict get $n_ring outer] 0] - $well_tap}]

    # VDD: the sources of the limiters, or of the conventional tail, and of the p row
    set vdd [expr {$limited ? "limiters" : "tail"}]
    foreach net {S_top S_bottom} {
        lassign [bus $vdd $net] y x0 x1
        m2 $y [expr {-$n_side}] $n_side
        ring_via [expr {-$n_side}] $y
        ring_via $n_side $y
    }
    lassign [bus reset_p_right S] rail
    m2 $rail [expr {-$n_side}] $n_side
    ring_via [expr {-$n_side}] $rail
    ring_via $n_side $rail
    lassign [bus latch VDD] y
    m2v 0 $y $rail

    # VSS: the sources of the latch inputs and of the n row, each half of it to its side
    foreach net {S_top S_bottom} {
        lassign [bus latch_inputs $net] y
        m2 $y [expr {-$p_side}] $p_side
        ring_via [expr {-$p_side}] $y
        ring_via $p_side $y
    }
    foreach {left right} {clock1_n clock2_n reset_n_left reset_n_right} {
        lassign [bus $right S] y x0
        m2 $y $x0 $p_side
        ring_via $p_side $y
        lassign [bus $left S] y x0 x1
        m2 $y [expr {-$p_side}] $x1
        ring_via [expr {-$p_side}] $y
    }

    # INP and INN from the input pair's gates to the top edge
    lassign [bus input GA] low
    foreach {net x} [list GA [expr {-$lane_in}] GB $lane_in] {
        land input $net $x
        m4 $x $low $top
    }
    foreach {net x index} [list INP [expr {-$lane_in}] 4 INN $lane_in 5] {
        edge_port $net m4 $index $x $top
    }

    # O1P and O1M down the block, over lanes of equal length
    lassign [bus input DA] from
    lassign [bus latch_inputs GA] to
    foreach {x side gate_in gate_lim gate_lin} [list [expr {-$lane_o1}] left DA GB GB $lane_o1 right DB GA GA] {
        land input $gate_in $x
        if {$limited} {
            land limiters $gate_lim $x
        }
        land latch_inputs $gate_lin $x
        land reset_n_$side D $x
        m4 $x $from $to
        name_net [expr {$side eq "left" ? "O1P" : "O1M"}] $x [expr {($from + $to) / 2.0}]
    }

    # CS from the input pair's sources to the tail's drains, on the axis
    set x 0
    set from [land input S_bottom $x]
    land tail DA $x
    set to [land tail DB $x]
    m4 $x $from $to
    name_net CS $x [expr {($from + $to) / 2.0}]

    # t between the tail and the limiters
    if {$limited} {
        foreach x [list [expr {-$lane_t}] $lane_t] {
            set from [land tail S_bottom $x]
            land limiters DA $x
            set to [land limiters DB $x]
            m4 $x $from $to
        }
        name_net T $lane_t [expr {($from + $to) / 2.0}]
    }

    # CLKB: the tail's gates, CK1's drains, CK2's gates and the O1 resets' gates. Every
    # clock route runs in mirror pairs about the axis, CLKB nearest the O1 lanes on both
    # sides, so that the clock edges couple into O1P and O1M alike.
    foreach x [list [expr {-$lane_in}] $lane_in] {
        set from [land tail GB $x]
        land tail GA $x
        m4 $x $from $clkb
    }
    name_net CLKB $lane_in [expr {($from + $clkb) / 2.0}]
    foreach x [list [expr {-$clock_d}] $clock_d] side {left right} inverter {clock1 clock2} net {D G} {
        set from [land ${inverter}_p $net $x]
        land ${inverter}_n $net $x
        set to [land reset_n_$side G $x]
        m4 $x $from $to
    }
    m3 $clkb [expr {-$clock_d}] $clock_d
    foreach x [list [expr {-$clock_d}] [expr {-$lane_in}] $lane_in $clock_d] {
        up $x $clkb
    }

    # CLKD: CK2's drains to the latch resets' gates, its track as long on both sides
    set from [land clock2_p D $clock_g]
    set to [land clock2_n D $clock_g]
    m4 $clock_g $from $to
    name_net CLKD $clock_g [expr {($from + $to) / 2.0}]
    set gate_x $reset_g
    foreach x [list [expr {-$gate_x}] $gate_x] side {left right} {
        set to [land reset_p_$side G $x]
        m4 $x $clkd $to
    }
    m3 $clkd [expr {-$clock_g}] $clock_g
    foreach x [list [expr {-$gate_x}] $gate_x $clock_g] {
        up $x $clkd
    }

    # LP and LM: the latch's drain tracks to the resets' drains and the output inverters' gates
    lassign [dict get $::megro::blockgeom::placed latch frame buses Q_track] qx qy0 qy1
    foreach sign {-1 1} side {left right} {
        set x [expr {$sign * $latch_track}]
        lassign [at latch [expr {$sign * -$qx}] $qy1] xq yq
        up $x $yq
        set to [land reset_p_$side D $x]
        m4 $x $yq $to
        name_net [expr {$sign < 0 ? "LP" : "LM"}] $x [expr {($yq + $to) / 2.0}]
        set gx [expr {$sign * $output_g}]
        set from [land output_p_$side G $gx]
        set to [land output_n_$side G $gx]
        m4 $gx $from $to
        m3 $latch $x $gx
        up $x $latch
        up $gx $latch
    }

    # OUTP and OUTN from the output inverters' drains to the bottom edge
    foreach sign {-1 1} side {left right} {
        set x [expr {$sign * $output_d}]
        set from [land output_p_$side D $x]
        land output_n_$side D $x
        m4 $x $from $bottom
        edge_port [expr {$sign < 0 ? "OUTP" : "OUTN"}] m4 [expr {$sign < 0 ? 6 : 7}] $x $bottom
    }

    # CLK from CK1's gates to the bottom edge
    set x [expr {-$clock_g}]
    set from [land clock1_p G $x]
    land clock1_n G $x
    m4 $x $from $bottom
    edge_port CLK m4 3 $x $bottom

    # SP and SM: the latch's sources to the latch inputs' drains, by a jog out of the latch
    lassign [bus latch SQ] y x0
    set x [expr {$x0 + 0.225}]
    foreach sign {-1 1} net {DA DB} {
        down [expr {$sign * -$x}] $y
        m3 $y [expr {$sign * -$x}] [expr {$sign * $lane_sq}]
        up [expr {$sign * $lane_sq}] $y
        land latch_inputs $net [expr {$sign * $lane_sq}]
        set to [lindex [bus latch_inputs DB] 0]
        m4 [expr {$sign * $lane_sq}] $y $to
        name_net [expr {$sign < 0 ? "SP" : "SM"}] [expr {$sign * $lane_sq}] [expr {($y + $to) / 2.0}]
    }
}

# The block's netlist: each part's subcircuit, then the block of them
proc megro::blockgeom::spice {cell tail parts} {
    set text ""
    dict for {part spec} $parts {
        set chan [open [file join $megro::build spice [dict get $spec cell].spice]]
        append text [read $chan]
        close $chan
    }
    set tail_source [expr {$tail eq "limited" ? "T" : "VDD"}]
    set lines [list ".subckt $cell VDD VSS CLK INP INN OUTP OUTN"]
    foreach {inst part nets} [list \
            input input {O1P O1M INP INN CS VDD} \
            tail tail [list CS CS CLKB CLKB $tail_source VDD] \
            limiters limiters {T T O1M O1P VDD VDD} \
            latch_inputs latch_inputs {SP SM O1M O1P VSS VSS} \
            latch latch {LP LM SP SM VDD VSS} \
            reset_n_left reset_n {O1P CLKB VSS VSS} reset_n_right reset_n {O1M CLKB VSS VSS} \
            reset_p_left reset_p {LP CLKD VDD VDD} reset_p_right reset_p {LM CLKD VDD VDD} \
            clock1_n clock1_n {CLKB CLK VSS VSS} clock1_p clock1_p {CLKB CLK VDD VDD} \
            clock2_n clock2_n {CLKD CLKB VSS VSS} clock2_p clock2_p {CLKD CLKB VDD VDD} \
            output_n_left output_n {OUTP LP VSS VSS} output_p_left output_p {OUTP LP VDD VDD} \
            output_n_right output_n {OUTN LM VSS VSS} output_p_right output_p {OUTN LM VDD VDD}] {
        if {[dict exists $parts $part]} {
            lappend lines "X$inst $nets [dict get $parts $part cell]"
        }
    }
    lappend lines ".ends $cell" ""
    return "* $cell: block written by megro::block (-tail $tail)\n$text[join $lines \n]"
}

proc megro::blockgeom::manifest {cell tail parts drawn} {
    variable placed
    set instances {}
    dict for {inst p} $placed {
        lappend instances $inst [json::write object \
            cell [json::write string [dict get $parts [instance_part $inst] cell]] \
            x [megro::output::number [dict get $p x]] y [megro::output::number [dict get $p y]] \
            orient [json::write string [dict get $p orient]]]
    }
    set rings {}
    foreach {key type} {n_ring ntap p_ring ptap} {
        set ring [dict get $drawn $key]
        lappend rings [json::write object type [json::write string $type] \
            width $::megro::blockgeom::ring_width \
            inner [json::write array {*}[megro::output::numbers [dict get $ring inner]]] \
            outer [json::write array {*}[megro::output::numbers [dict get $ring outer]]]]
    }
    json::write indented true
    return [json::write object \
        kind [json::write string block] \
        name [json::write string $cell] \
        tail [json::write string $tail] \
        instances [json::write object {*}$instances] \
        box [json::write array {*}[megro::output::numbers [dict get $drawn box]]] \
        rings [json::write array {*}$rings] \
        ring null]
}

# The part that instance INST places: reset_n_left places reset_n
proc megro::blockgeom::instance_part {inst} {
    regsub {_(left|right)$} $inst {} part
    return $part
}
