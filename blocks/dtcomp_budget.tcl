# dtcomp area budget

namespace eval budget {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable parts {}
    variable cores {}
    variable ring_width 0.5
    # Allow a fifth of the parts' sum for the routing between them, a rule of thumb and not
    # a measurement
    variable allowance 0.20
    variable sizes_needed {in_w in_l in_fingers tail_x tail_l lim_l rst_w rst_l lin_w lin_l
        xn_w xn_l xp_w xp_l lrst_w lrst_l inv_n_w inv_p_w inv_l clk1_n_w clk1_p_w clk2_n_w clk2_p_w}
}

# Print a part's box as "budget: NAME W H AREA KIND" and keep it for the totals
proc budget::report {name width height area kind} {
    variable parts
    dict set parts $name [dict create width $width height $height area $area kind $kind]
    puts [format "budget: %s %.3f %.3f %.4f %s" $name $width $height $area $kind]
}

# Give the space that a ring of TYPE adds on each side of what it surrounds
proc budget::margin {type} {
    variable ring_width
    set well [expr {$type eq "ntap" ? $::megro::rules::difftap_10 : 0}]
    return [expr {$::megro::rules::ring_gap + $ring_width + $well}]
}

proc budget::manifest {name} {
    set chan [open [file join $megro::build mag $name.json]]
    set data [json::json2dict [read $chan]]
    close $chan
    return $data
}

# Tell whether VALUE lies on the manufacturing grid
proc budget::on_grid {value} {
    set steps [expr {$value / $::megro::rules::grid}]
    return [expr {abs($steps - round($steps)) <= 1e-6}]
}

# Find the finger width that gives a device of WIDTH in LETTERS units of two fingers. KEYS
# name the sizes that WIDTH comes from, so that an error points into the sizes file.
proc budget::finger {width letters keys} {
    set finger [expr {$width / (2.0 * $letters)}]
    if {![on_grid $finger]} {
        error [format "dtcomp_budget: fingers of %g um (%g um in %d) are off the %g um grid, from %s in %s" \
            $finger $width [expr {2 * $letters}] $::megro::rules::grid [join $keys " and "] $megro::sizes::file]
    }
    return [megro::output::number $finger]
}

# Ring a drawn cell, report its box, and keep its box without the ring
proc budget::ring {name type {kind drawn}} {
    variable cores
    variable ring_width
    megro::guardring $name -type $type -width $ring_width
    set data [manifest $name]
    lassign [dict get $data box] x0 y0 x1 y1
    set width [expr {$x1 - $x0}]
    set height [expr {$y1 - $y0}]
    set area [expr {$width * $height}]
    set gap $::megro::rules::ring_gap
    lassign [dict get $data ring inner] ix0 iy0 ix1 iy1
    set core_width [expr {$ix1 - $ix0 - 2 * $gap}]
    set core_height [expr {$iy1 - $iy0 - 2 * $gap}]
    # Count one device of a halved pair, which takes half the row
    if {$kind eq "half"} {
        set area [expr {$area / 2.0}]
        set core_width [expr {$core_width / 2.0}]
    }
    dict set cores $name [list $core_width $core_height]
    report $name $width $height $area $kind
}

# Size one device as a megro row would draw it, with the row's metal 2 buses. It takes a
# unit of two fingers around its drain where half its width is a legal finger (on the grid
# and no narrower than the device allows), else one.
proc budget::device {devname width length} {
    set dev [megro::devices::get dtcomp_budget $devname]
    set half [expr {$width / 2.0}]
    set fingers [expr {$half >= [dict get $dev wmin] - 1e-9 && [on_grid $half] ? 2 : 1}]
    set finger [expr {$width / $fingers}]
    set geo [megro::rows::geometry $dev $finger $length]
    set overhang [expr {[dict get $geo bus_end] - [dict get $geo sd] / 2.0}]
    if {[dict get $dev pol] eq "p"} {
        set overhang [expr {max($overhang, $::megro::rules::difftap_8)}]
    }
    set across [expr {[megro::rows::width $geo $fingers] + 2 * $overhang}]
    set tall [expr {$finger + 2 * ([dict get $geo s_c] + [dict get $geo bus_h] / 2.0)}]
    return [list $across $tall]
}

# Estimate devices of one well standing in a row inside their own ring
proc budget::estimate {name type devices} {
    variable cores
    set across 0
    set tall 0
    foreach device $devices {
        lassign [device {*}$device] w h
        set across [expr {$across + $w}]
        set tall [expr {max($tall, $h)}]
    }
    set across [expr {$across + ([llength $devices] - 1) * $::megro::rules::difftap_3}]
    dict set cores $name [list $across $tall]
    set edge [expr {2 * [margin $type]}]
    set width [expr {$across + $edge}]
    set height [expr {$tall + $edge}]
    report $name $width $height [expr {$width * $height}] estimate
}

# Estimate one ring of TYPE around MEMBERS in place of their own rings. Their boxes are
# counted as packed without gaps into a rectangle as tall as the tallest, as the sum of
# separate rings counts them. Each box keeps the n-diffusion to n-well spacing from its
# neighbours, the widest spacing that two cells' edges need.
proc budget::shared {name type members} {
    variable cores
    variable ring_width
    set spacing [expr {max($::megro::rules::difftap_9, $::megro::rules::m3_2)}]
    set packed 0
    set tall 0
    foreach member $members {
        lassign [dict get $cores $member] w h
        set packed [expr {$packed + ($w + $spacing) * ($h + $spacing)}]
        set tall [expr {max($tall, $h)}]
    }
    set grid $::megro::rules::grid
    set across [expr {ceil(($packed / ($tall + $spacing) - $spacing) / $grid - 1e-9) * $grid}]

    # Check the ring's reach as if the whole rectangle were diffusion
    set inside [list 0 0 $across $tall]
    megro::ringgeom::reach_check dtcomp_budget $name [list $inside] $inside $ring_width $type

    set edge [expr {2 * [margin $type]}]
    set width [expr {$across + $edge}]
    set height [expr {$tall + $edge}]
    report $name $width $height [expr {$width * $height}] shared
}

# Print "total: FLOORPLAN PARTS ROUTING TOTAL LIMIT NAMES" for the parts of one floorplan
proc budget::total {floorplan names limit} {
    variable parts
    variable allowance
    set sum 0
    foreach name $names {
        set sum [expr {$sum + [dict get $parts $name area]}]
    }
    set routing [expr {$sum * $allowance}]
    set total [expr {$sum + $routing}]
    puts [format "total: %s %.4f %.4f %.4f %g %s" $floorplan $sum $routing $total $limit [join $names ,]]
    return $total
}

# Delete the cells of an earlier run, so that a failed run leaves none to be read
foreach name {input_2x8 input_1x16 input_1x8 input_1x4 limiters tail latch_inputs latch} {
    file delete [file join $megro::build mag $name.mag] [file join $megro::build mag $name.json] \
        [file join $megro::build spice $name.spice]
}

# Read the study's sizes, which the sizes check has already held to the grid and megro's limits
set sizes {}
foreach key $budget::sizes_needed {
    dict set sizes $key [megro::sizes::number dtcomp_budget sizes $key]
}
set pair_p [dict create dev [megro::sizes::get dtcomp_budget pair_p dev] \
    pattern [megro::sizes::get dtcomp_budget pair_p pattern] dummies [megro::sizes::get dtcomp_budget pair_p dummies]]
dict with sizes {}
puts "dtcomp_budget: sizes from $megro::sizes::file"

# Set the input pair's layout choices, by rows and letters a row
set input_choices [list \
    input_2x8 [dict get $pair_p pattern] \
    input_1x16 ABBAABBAABBAABBA \
    input_1x8 ABBAABBA \
    input_1x4 ABBA]

# Work out every finger before a cell is drawn, so that one off the grid leaves no cells
set device_width [expr {$in_w * $in_fingers}]
set input_fingers {}
dict for {name pattern} $input_choices {
    set letters [expr {[string length [string map {/ {}} $pattern]] / 2}]
    dict set input_fingers $name [budget::finger $device_width $letters {sizes.in_w sizes.in_fingers}]
}
set limiter_finger [budget::finger $tail_x 2 sizes.tail_x]
set tail_finger [budget::finger [expr {2 * $tail_x}] 2 sizes.tail_x]
set latch_input_finger [budget::finger $lin_w 2 sizes.lin_w]
set latch_n_finger [budget::finger $xn_w 1 sizes.xn_w]
set latch_p_finger [budget::finger $xp_w 1 sizes.xp_w]

# Read the area row of the specification
set limits [file join $budget::root signoff dtcomp.limits.toml]
set chan [open $limits]
set text [read $chan]
close $chan
if {![regexp {name = "area"[^\[]*\nmax = ([0-9.]+)} $text -> area_limit]} {
    error "dtcomp_budget: no max of row area in $limits"
}

# Draw the input pair in each layout choice
dict for {name pattern} $input_choices {
    set finger [dict get $input_fingers $name]
    puts "dtcomp_budget: drawing $name, $pattern of $finger x $in_l um fingers"
    megro::pair $name -dev [dict get $pair_p dev] -w $finger -l $in_l -pattern $pattern \
        -dummies [dict get $pair_p dummies]
    budget::ring $name ntap
}

# Draw the limiters, and M5 as a pair of two M5s of which one counts
puts "dtcomp_budget: drawing the limiters and the tail"
megro::pair limiters -dev pfet_01v8_lvt -w $limiter_finger -l $lim_l -pattern ABBA -dummies 1
budget::ring limiters ntap
megro::pair tail -dev pfet_01v8_lvt -w $tail_finger -l $tail_l -pattern ABBA -dummies 1
budget::ring tail ntap half

# Draw the latch inputs and the latch
puts "dtcomp_budget: drawing the latch inputs and the latch"
megro::pair latch_inputs -dev nfet_01v8_lvt -w $latch_input_finger -l $lin_l -pattern ABBA -dummies 1
budget::ring latch_inputs ptap
megro::xlatch latch -n nfet_01v8_lvt -p pfet_01v8_lvt -wn $latch_n_finger -wp $latch_p_finger \
    -ln $xn_l -lp $xp_l
budget::ring latch ptap

# Estimate the devices that megro has no primitive for
puts "dtcomp_budget: estimating the resets and inverters"
budget::estimate o1_resets ptap [list [list nfet_01v8 $rst_w $rst_l] [list nfet_01v8 $rst_w $rst_l]]
budget::estimate latch_resets ntap [list [list pfet_01v8 $lrst_w $lrst_l] [list pfet_01v8 $lrst_w $lrst_l]]
budget::estimate clock_n ptap [list [list nfet_01v8 $clk1_n_w $inv_l] [list nfet_01v8 $clk2_n_w $inv_l]]
budget::estimate clock_p ntap [list [list pfet_01v8 $clk1_p_w $inv_l] [list pfet_01v8 $clk2_p_w $inv_l]]
budget::estimate output_n ptap [list [list nfet_01v8 $inv_n_w $inv_l] [list nfet_01v8 $inv_n_w $inv_l]]
budget::estimate output_p ntap [list [list pfet_01v8 $inv_p_w $inv_l] [list pfet_01v8 $inv_p_w $inv_l]]

# Estimate one ring a well, an n-tap ring around every p device outside the latch and a
# p-tap ring around the latch and every n device
set small_p {latch_resets clock_p output_p}
set small_n {o1_resets clock_n output_n}
foreach name [dict keys $input_choices] {
    budget::shared shared_p_$name ntap [concat $name limiters tail $small_p]
}
budget::shared shared_n ptap [concat latch latch_inputs $small_n]

# Total each floorplan against the area row
set others [concat limiters tail latch_inputs latch $small_n $small_p]
set totals {}
foreach name [dict keys $input_choices] {
    dict set totals rings_$name [budget::total rings_$name [concat $name $others] $area_limit]
}
foreach name [dict keys $input_choices] {
    dict set totals wells_$name [budget::total wells_$name [list shared_p_$name shared_n] $area_limit]
}
# Say plainly whether the least total is within the area row; a large total is an answer, not a failed run
set best [lindex [lsort -real -stride 2 -index 1 $totals] 0]
set least [dict get $totals $best]
if {$least <= $area_limit} {
    set verdict [format "within the specification's %g um2 by %.1f um2" $area_limit [expr {$area_limit - $least}]]
} else {
    set verdict [format "over the specification's %g um2 by %.1f um2" $area_limit [expr {$least - $area_limit}]]
}
puts [format "dtcomp_budget: the least total, %.1f um2 (%s), is %s" $least $best $verdict]
