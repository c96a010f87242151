# megro finger rows

namespace eval megro::rows {}

# The gates and source/drain regions of one row of unit letters, left to right: gates are
# the letters twice each and D for a dummy, regions S or D and the letter (one more).
proc megro::rows::items {row dummies} {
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

# Dimensions of a row of DEV fingers, W wide and L long, measured from the diffusion edge.
proc megro::rows::geometry {dev w l} {
    namespace upvar ::megro::rules \
        sd_width sd licon_1 pc licon_14 licon_14 licon_9_psdm_5a licon_9_psdm_5a \
        licon_8 licon_8 li_5 li_5 v1_size v1 v2_size v2 m2_2 m2_2 m1_2 m1_2 m1_5 m1_5 \
        m1_6 m1_6 grid grid m3_1 m3_1 m3_2 m3_2 \
        v1_m1_extra v1_m1_extra v2_m2_extra v2_m2_extra v2_m3_encl v2_m3_encl
    set pc_gap [expr {[dict get $dev pol] eq "p" ? $licon_9_psdm_5a : $licon_14}]
    set g_c [expr {$pc_gap + $pc / 2.0}]
    set bus_h $v2
    set bus_pitch [expr {$bus_h + $m2_2}]

    # metal 1 pad under a gate's via1: the via's one-direction enclosure and met1.6's area,
    # rounded up to whole pairs of grid steps so that the pad's edges stay on the grid
    set m1pad_h [expr {max($m1_6 / $v1, $v1 + 2 * $v1_m1_extra)}]
    set m1pad_h [expr {ceil($m1pad_h / (2 * $grid) + 1e-9) * 2 * $grid}]

    # a drain strip stops short of its own gate's metal 1 pad
    set short [expr {$m1_2 - ($g_c - $m1pad_h / 2.0)}]
    set m3_w [expr {max($m3_1, $v2 + 2 * $v2_m3_encl)}]

    return [dict create w $w l $l sd $sd pc $pc pitch [expr {$l + $sd}] \
        g_c $g_c d_c [expr {$g_c + $bus_pitch}] s_c [expr {$g_c + 2 * $bus_pitch}] \
        bus_h $bus_h bar_in [expr {$g_c - $pc / 2.0 - $licon_8}] \
        bar_out [expr {$g_c + $pc / 2.0 + $licon_8}] \
        lipad_w [expr {$pc + 2 * $li_5 + 2 * $grid}] m1pad_h $m1pad_h \
        short $short mcon_in [expr {$short + $m1_5}] \
        via_end [expr {$v1 / 2.0 + $v1_m1_extra}] bus_end [expr {$v2 / 2.0 + $v2_m2_extra}] \
        m3_w $m3_w m3_pitch [expr {$m3_w + $m3_2}] v1 $v1 v2 $v2 \
        row_pitch [expr {$w + 2 * ($g_c + 2 * $bus_pitch)}]]
}

# Width of a row of NGATES fingers, from the outer edge of one end strip to the other.
proc megro::rows::width {geo ngates} {
    dict with geo {}
    return [expr {$ngates * $l + ($ngates + 1) * $sd}]
}

# Poly fingers and gate areas from y0 to y1, the row starting at X0. SIDES maps each gate
# letter to the side, above or below, where its bar joins the fingers; the finger reaches
# across that bar.
proc megro::rows::fingers {geo dev y0 y1 gates sides {x0 0}} {
    dict with geo {}
    set poly_8 $::megro::rules::poly_8
    set g 0
    foreach kind $gates {
        set gx0 [expr {$x0 + $sd + $g * $pitch}]
        set gx1 [expr {$gx0 + $l}]
        if {[dict get $sides $kind] eq "below"} {
            set bot [expr {$y0 - $bar_out}]; set top [expr {$y1 + $poly_8}]
        } else {
            set bot [expr {$y0 - $poly_8}]; set top [expr {$y1 + $bar_out}]
        }
        megro::draw::rect poly $gx0 $bot $gx1 $top
        megro::draw::rect [dict get $dev gate] $gx0 $y0 $gx1 $y1
        incr g
    }
}

# Each unit's bar joining its two fingers, with a poly contact, li and metal 1 pads and a
# via1 to the metal 2 gate bar. Units start after DUMMIES fingers and take two fingers each.
proc megro::rows::unit_gates {geo y0 y1 gates dummies sides {x0 0}} {
    dict with geo {}
    set ngates [llength $gates]
    for {set g $dummies} {$g < $ngates - $dummies} {incr g 2} {
        set ux0 [expr {$x0 + $sd + $g * $pitch}]
        set ux1 [expr {$ux0 + 2 * $l + $sd}]
        set xc [expr {($ux0 + $ux1) / 2.0}]
        if {[dict get $sides [lindex $gates $g]] eq "below"} {
            set yc [expr {$y0 - $g_c}]
            megro::draw::rect poly $ux0 [expr {$y0 - $bar_out}] $ux1 [expr {$y0 - $bar_in}]
        } else {
            set yc [expr {$y1 + $g_c}]
            megro::draw::rect poly $ux0 [expr {$y1 + $bar_in}] $ux1 [expr {$y1 + $bar_out}]
        }
        gate_contact $geo $xc $yc
    }
}

# A gate bar's contact at XC, YC: poly contact, li and metal 1 pads and a via1 to the metal 2
# gate bus
proc megro::rows::gate_contact {geo xc yc} {
    dict with geo {}
    megro::draw::rect li [expr {$xc - $lipad_w / 2.0}] [expr {$yc - $pc / 2.0}] \
        [expr {$xc + $lipad_w / 2.0}] [expr {$yc + $pc / 2.0}]
    megro::draw::square pc $xc $yc $pc
    megro::draw::square mcon $xc $yc $pc
    megro::draw::rect m1 [expr {$xc - $v1 / 2.0}] [expr {$yc - $m1pad_h / 2.0}] \
        [expr {$xc + $v1 / 2.0}] [expr {$yc + $m1pad_h / 2.0}]
    megro::draw::square v1 $xc $yc $v1
}

# The dummy fingers of each row end joined by a bar above the row, with a poly contact
# and li to the end's source strip, so that gate, source and drain are all on the source.
proc megro::rows::dummy_bars {geo y1 dummies width {x0 0}} {
    if {$dummies == 0} return
    dict with geo {}
    set least [expr {$pc + 2 * $::megro::rules::licon_8a}]
    foreach side {left right} {
        if {$side eq "left"} {
            set fx0 $sd
            set fx1 [expr {$sd + ($dummies - 1) * $pitch + $l}]
            set xs [expr {$sd / 2.0}]
            set fx0 [expr {min($fx0, $fx1 - $least)}]
        } else {
            set fx1 [expr {$width - $sd}]
            set fx0 [expr {$fx1 - ($dummies - 1) * $pitch - $l}]
            set xs [expr {$width - $sd / 2.0}]
            set fx1 [expr {max($fx1, $fx0 + $least)}]
        }

        # Put the contact on the grid: a bar of an odd count of grid steps has its middle
        # between two, and a contact centred there is drawn one step narrow and gets no cut.
        set fx0 [expr {$fx0 + $x0}]; set fx1 [expr {$fx1 + $x0}]; set xs [expr {$xs + $x0}]
        set xc [expr {floor(($fx0 + $fx1) / 2.0 / $::megro::rules::grid + 1e-9) * $::megro::rules::grid}]
        set yc [expr {$y1 + $g_c}]
        megro::draw::rect poly $fx0 [expr {$y1 + $bar_in}] $fx1 [expr {$y1 + $bar_out}]
        megro::draw::square pc $xc $yc $pc
        set lx [expr {$side eq "left" ? $xc + $lipad_w / 2.0 : $xc - $lipad_w / 2.0}]
        megro::draw::rect li [expr {$xs - $pc / 2.0}] [expr {$yc - $pc / 2.0}] $lx [expr {$yc + $pc / 2.0}]
        megro::draw::rect li [expr {$xs - $pc / 2.0}] $y1 [expr {$xs + $pc / 2.0}] [expr {$yc + $pc / 2.0}]
    }
}

# Source and drain strips: contact, li, mcon, and metal 1 up or down to the buses with
# via1 on them. REGIONS names each strip's net; a source reaches the source bus on the
# sides SOURCES gives (above, below or both), a drain only its own bus, on the side DRAINS
# gives.
proc megro::rows::strips {geo dev y0 y1 regions drains {x0 0} {sources both}} {
    dict with geo {}
    set contact [dict get $dev contact]
    set licon_5c $::megro::rules::licon_5c
    set li_5 $::megro::rules::li_5
    set i 0
    foreach net $regions {
        set xc [expr {$x0 + $i * $pitch + $sd / 2.0}]
        set hx [expr {$pc / 2.0}]
        megro::draw::rect li [expr {$xc - $hx}] [expr {$y0 + $licon_5c - $li_5}] [expr {$xc + $hx}] [expr {$y1 - $licon_5c + $li_5}]
        megro::draw::rect $contact [expr {$xc - $hx}] [expr {$y0 + $licon_5c}] [expr {$xc + $hx}] [expr {$y1 - $licon_5c}]
        megro::draw::rect mcon [expr {$xc - $hx}] [expr {$y0 + $mcon_in}] [expr {$xc + $hx}] [expr {$y1 - $mcon_in}]
        if {$net eq "S"} {
            set vias {}
            set top [expr {$y1 - $short}]
            set bot [expr {$y0 + $short}]
            if {$sources ne "below"} {
                lappend vias [expr {$y1 + $s_c}]
                set top [expr {$y1 + $s_c + $via_end}]
            }
            if {$sources ne "above"} {
                lappend vias [expr {$y0 - $s_c}]
                set bot [expr {$y0 - $s_c - $via_end}]
            }
        } elseif {[dict get $drains $net] eq "above"} {
            set vias [list [expr {$y1 + $d_c}]]
            set top [expr {$y1 + $d_c + $via_end}]
            set bot [expr {$y0 + $short}]
        } else {
            set vias [list [expr {$y0 - $d_c}]]
            set top [expr {$y1 - $short}]
            set bot [expr {$y0 - $d_c - $via_end}]
        }
        megro::draw::rect m1 [expr {$xc - $v1 / 2.0}] $bot [expr {$xc + $v1 / 2.0}] $top
        foreach yv $vias {
            megro::draw::square v1 $xc $yv $v1
        }
        incr i
    }
}

# A row's metal 2 from X0 to X1: above it the gate bar GATE_ABOVE, the drain bus
# DRAIN_ABOVE and the source bus S, below it the same for the other side. Returns a list
# of net and bus centre, from the top.
proc megro::rows::buses {geo y0 y1 x0 x1 gate_above drain_above gate_below drain_below} {
    dict with geo {}
    set placed [list $gate_above [expr {$y1 + $g_c}] $drain_above [expr {$y1 + $d_c}] S [expr {$y1 + $s_c}] \
                     $gate_below [expr {$y0 - $g_c}] $drain_below [expr {$y0 - $d_c}] S [expr {$y0 - $s_c}]]
    foreach {net yc} $placed {
        megro::draw::rect m2 $x0 [expr {$yc - $bus_h / 2.0}] $x1 [expr {$yc + $bus_h / 2.0}]
    }
    return $placed
}

# Metal 3 tracks over the whole height of the buses, so that every track crosses every row
# and every bus alike; vias only where a track meets its own net's buses. TRACKS maps a net
# to its x places, BUSES a net to its bus centres.
proc megro::rows::tracks {geo tracks buses} {
    dict with geo {}
    set v2_m3_encl $::megro::rules::v2_m3_encl
    set all {}
    dict for {net ys} $buses {lappend all {*}$ys}
    set ylo [expr {[tcl::mathfunc::min {*}$all] - $v2 / 2.0 - $v2_m3_encl}]
    set yhi [expr {[tcl::mathfunc::max {*}$all] + $v2 / 2.0 + $v2_m3_encl}]
    dict for {net places} $tracks {
        foreach xt $places {
            megro::draw::rect m3 [expr {$xt - $m3_w / 2.0}] $ylo [expr {$xt + $m3_w / 2.0}] $yhi
            foreach yv [dict get $buses $net] {
                megro::draw::square v2 $xt $yv $v2
            }
        }
    }
}

# The n-well of p devices, around all diffusion and gates drawn so far.
proc megro::rows::well {dev} {
    if {[dict get $dev pol] ne "p"} return
    set edge $::megro::rules::difftap_8
    lassign [megro::draw::extent [list [dict get $dev diff] [dict get $dev gate]]] a b c d
    megro::draw::rect nwell [expr {$a - $edge}] [expr {$b - $edge}] [expr {$c + $edge}] [expr {$d + $edge}]
}

# Label each net of NETS (net -> first, last or middle) on metal 2 at x = CX, on that bus of
# the net in BUSES, numbering the ports from 1.
proc megro::rows::ports {geo nets buses cx} {
    dict with geo {}
    set index 1
    dict for {net which} $nets {
        set ys [dict get $buses $net]
        switch $which {
            first {set yc [lindex $ys 0]}
            last {set yc [lindex $ys end]}
            middle {set yc [lindex $ys [expr {([llength $ys] - 1) / 2}]]}
        }
        megro::draw::port $net m2 $index [expr {$cx - $bus_h / 2.0}] [expr {$yc - $bus_h / 2.0}] \
            [expr {$cx + $bus_h / 2.0}] [expr {$yc + $bus_h / 2.0}]
        incr index
    }
}
