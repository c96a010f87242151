# megro single devices

namespace eval megro::devicegeom {}

# Split a device of WIDTH into one unit of two fingers around its drain where half of it is
# a legal finger, else one finger; returns the count and the finger's width
proc megro::devicegeom::fingers {dev width} {
    set half [expr {$width / 2.0}]
    set steps [expr {$half / $::megro::rules::grid}]
    if {$half >= [dict get $dev wmin] - 1e-9 && abs($steps - round($steps)) <= 1e-6} {
        return [list 2 [megro::output::number $half]]
    }
    return [list 1 [megro::output::number $width]]
}

# Draw one device of WIDTH and L as cell NAME, without a ring: its gate bar and bus G above
# the diffusion, the drain bus D and the source bus S below it, the source outermost
proc megro::device {name args} {
    set command megro::device
    check_name $command $name
    set o [options $command {dev "" w "" l ""} $args]
    set dev [devices::get $command [dict get $o dev]]
    foreach option {w l} {
        check_length $command $option [dict get $o $option] \
            [dict get $dev ${option}min] [dict get $dev why_${option}min] \
            [dict get $dev ${option}max] [dict get $dev why_${option}max]
    }
    lassign [devicegeom::fingers $dev [dict get $o w]] count w
    set l [dict get $o l]

    output::begin $name
    set drawn [devicegeom::draw $dev $w $l $count]
    set model [dict get $dev model]
    set lines [list "* $name: one device written by megro::device ([dict get $o dev], $count finger(s) of W=$w L=$l)" \
                    ".subckt $name D G S B"]
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend lines "XM$finger D G S B $model W=$w L=$l"
    }
    lappend lines ".ends $name" ""
    json::write indented true
    set manifest [json::write object \
        kind [json::write string device] \
        name [json::write string $name] \
        devices [json::write object M [json::write object model [json::write string [dict get $o dev]] \
                                           w $w l $l fingers $count]] \
        box [json::write array {*}[megro::output::numbers [dict get $drawn box]]] \
        diffusion [json::write array [json::write array {*}[megro::output::numbers [dict get $drawn diffusion]]]] \
        ring null]
    output::finish $command $name [join $lines \n] $manifest
    return $name
}

# The bus centres of a device of finger W, L and COUNT fingers, and the buses' x span
proc megro::devicegeom::buses {dev w l count} {
    set geo [megro::rows::geometry $dev $w $l]
    dict with geo {}
    set width [megro::rows::width $geo $count]
    return [dict create G [expr {$w + $g_c}] D [expr {-$d_c}] S [expr {-$s_c}] \
                x0 [expr {$sd / 2.0 - $bus_end}] x1 [expr {$width - $sd / 2.0 + $bus_end}] width $width]
}

proc megro::devicegeom::draw {dev w l count} {
    set geo [megro::rows::geometry $dev $w $l]
    dict with geo {}
    set width [megro::rows::width $geo $count]
    if {$count == 2} {
        set gates {A A}
        set regions {S DA S}
    } else {
        set gates {A}
        set regions {S DA}
    }
    megro::draw::rect [dict get $dev diff] 0 0 $width $w
    megro::rows::fingers $geo $dev 0 $w $gates {A above}
    if {$count == 2} {
        megro::rows::unit_gates $geo 0 $w $gates 0 {A above}
        set xc [expr {$sd + $l + $sd / 2.0}]
    } else {
        # One finger: widen its bar to hold the poly contact, which sits over the gate
        set xc [expr {$sd + $l / 2.0}]
        set xc [expr {floor($xc / $::megro::rules::grid + 1e-9) * $::megro::rules::grid}]
        set half [expr {($pc + 2 * $::megro::rules::licon_8a) / 2.0}]
        set yc [expr {$w + $g_c}]
        megro::draw::rect poly [expr {$xc - $half}] [expr {$w + $bar_in}] [expr {$xc + $half}] [expr {$w + $bar_out}]
        megro::rows::gate_contact $geo $xc $yc
    }
    megro::rows::strips $geo $dev 0 $w $regions {DA below} 0 below

    # buses and ports
    set x0 [expr {$sd / 2.0 - $bus_end}]
    set x1 [expr {$width - $sd / 2.0 + $bus_end}]
    set index 1
    foreach {net yc} [list D [expr {-$d_c}] G [expr {$w + $g_c}] S [expr {-$s_c}]] {
        megro::draw::rect m2 $x0 [expr {$yc - $bus_h / 2.0}] $x1 [expr {$yc + $bus_h / 2.0}]
        megro::draw::port $net m2 $index [expr {$xc - $bus_h / 2.0}] [expr {$yc - $bus_h / 2.0}] \
            [expr {$xc + $bus_h / 2.0}] [expr {$yc + $bus_h / 2.0}]
        incr index
    }
    megro::rows::well $dev
    return [dict create box [megro::draw::extent] diffusion [list 0 0 $width $w]]
}
