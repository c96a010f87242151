# megro::xlatch

package require tcltest
namespace import -force ::tcltest::test
package require megro

proc megrotest::manifest_of {name} {
    set chan [open [file join $::megro::build mag $name.json]]
    set manifest [json::json2dict [read $chan]]
    close $chan
    return $manifest
}

# Give the committed sizes file's text with each size of CHANGES set to its JSON text, or
# taken out where that is empty
proc megrotest::sizes_text {changes} {
    set chan [open $::megro::sizes::file]
    set text [read $chan]
    close $chan
    set start [string first "\"sizes\": \{" $text]
    set end [string first "\}" $text $start]
    set sizes [string range $text $start $end]
    dict for {key value} $changes {
        if {$value eq ""} {
            regsub "\n\\s*\"$key\": \[^,\n\]+," $sizes "" sizes
        } else {
            regsub "\"$key\": \[^,\n\]+" $sizes "\"$key\": $value" sizes
        }
    }
    return [string replace $text $start $end $sizes]
}

# Point megro at a scratch sizes file holding TEXT, run SCRIPT, and point it back
proc megrotest::with_sizes {text script} {
    set committed $::megro::sizes::file
    set ::megro::sizes::file [file join $::megro::build scratch_sizes.json]
    set chan [open $::megro::sizes::file w]
    puts -nonewline $chan $text
    close $chan
    set failed [catch {uplevel 1 $script} result]
    file delete $::megro::sizes::file
    set ::megro::sizes::file $committed
    if {$failed} {error $result}
    return $result
}

# Give the centre of each port label of cell NAME's drawing, in Magic's 5 nm units
proc megrotest::label_centres {name} {
    set chan [open [file join $::megro::build mag $name.mag]]
    set text [read $chan]
    close $chan
    set centres {}
    foreach {- x0 y0 x1 y1 net} [regexp -all -inline -line {^rlabel \S+ (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $text] {
        dict set centres $net [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }
    return $centres
}

# Give the lowest and highest y of the metal 3 and via2 that cross x in NAME's drawing
proc megrotest::m3_column {name x} {
    set chan [open [file join $::megro::build mag $name.mag]]
    set text [read $chan]
    close $chan
    set ys {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>$} $line - layer]} {
            continue
        }
        if {$layer in {metal3 via2} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line - x0 y0 x1 y1]
                && $x0 < $x && $x < $x1} {
            lappend ys $y0 $y1
        }
    }
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

test xlatch-user-example {the user's example latch works as typed, at the committed sizes} -body {
    set chan [open $::megro::sizes::file]
    set sizes [dict get [json::json2dict [read $chan]] sizes]
    close $chan
    set made [megrotest::accepted {megro::xlatch lat -n nfet_01v8_lvt -p pfet_01v8_lvt} lat]
    set devices [dict get [megrotest::manifest_of lat] devices]
    list $made [expr {[dict get $devices N1 w] == [dict get $sizes xn_w] / 2.0}] \
        [expr {[dict get $devices N1 l] == [dict get $sizes xn_l]}] \
        [expr {[dict get $devices P2 w] == [dict get $sizes xp_w] / 2.0}] \
        [expr {[dict get $devices P2 l] == [dict get $sizes xp_l]}]
} -result {ok 1 1 1 1}

test xlatch-study-sizes {the latch takes the sizing study's devices, one unit of two fingers each} -body {
    megrotest::with_sizes [megrotest::sizes_text {xn_w 1.2 xn_l 0.2 xp_w 0.9 xp_l 0.4}] {
        set made [megrotest::accepted {megro::xlatch lat_study -n nfet_01v8_lvt -p pfet_01v8_lvt} lat_study]
    }
    set devices [dict get [megrotest::manifest_of lat_study] devices]
    list $made [dict get $devices N2 w] [dict get $devices N2 l] [dict get $devices P1 w] [dict get $devices P1 l]
} -result {ok 0.6 0.2 0.45 0.4}

test xlatch-options-over-study {a size given as an option wins over the study's} -body {
    megrotest::with_sizes [megrotest::sizes_text {xn_w 1.2 xn_l 0.2 xp_w 0.9 xp_l 0.4}] {
        set made [megrotest::accepted {megro::xlatch lat_given -n nfet_01v8_lvt -p pfet_01v8_lvt -wn 1 -l 0.5} lat_given]
    }
    set devices [dict get [megrotest::manifest_of lat_given] devices]
    list $made [dict get $devices N1 w] [dict get $devices N1 l] [dict get $devices P1 w] [dict get $devices P1 l]
} -result {ok 1 0.5 0.45 0.5}

test xlatch-all-given {a latch whose every size is given needs no sizes file} -body {
    set committed $::megro::sizes::file
    set ::megro::sizes::file [file join $::megro::build no_such_sizes.json]
    set made [megrotest::accepted {megro::xlatch lat_all_given -n nfet_01v8_lvt -p pfet_01v8_lvt -wn 0.5 -wp 0.42 -l 0.35} lat_all_given]
    set ::megro::sizes::file $committed
    set made
} -result ok

test xlatch-missing-sizes {a missing sizes file is refused, naming the file} -body {
    set committed $::megro::sizes::file
    set ::megro::sizes::file [file join $::megro::build no_such_sizes.json]
    set result [megrotest::refused {megro::xlatch bad_study -n nfet_01v8_lvt -p pfet_01v8_lvt} \
                    {{^megro::xlatch: } {no sizes file} {no_such_sizes\.json}}]
    set ::megro::sizes::file $committed
    set result
} -result ok

test xlatch-garbled-sizes {a sizes file that does not parse is refused, not read as defaults} -body {
    megrotest::with_sizes "\{\"sizes\": \{\"xn_w\": " {
        megrotest::refused {megro::xlatch bad_study -n nfet_01v8_lvt -p pfet_01v8_lvt} \
            {{^megro::xlatch: } {scratch_sizes\.json} {parse}}
    }
} -result ok

test xlatch-sizes-missing-key {a sizes file without one of the latch's sizes is refused, naming the key} -body {
    megrotest::with_sizes [megrotest::sizes_text {xp_l {}}] {
        megrotest::refused {megro::xlatch bad_study -n nfet_01v8_lvt -p pfet_01v8_lvt} \
            {{^megro::xlatch: } {scratch_sizes\.json} {sizes\.xp_l}}
    }
} -result ok

test xlatch-sizes-not-a-number {a size that is not a positive number is refused} -body {
    megrotest::with_sizes [megrotest::sizes_text {xn_w {"wide"}}] {
        megrotest::refused {megro::xlatch bad_study -n nfet_01v8_lvt -p pfet_01v8_lvt} \
            {{^megro::xlatch: } {sizes\.xn_w} {not a number}}
    }
} -result ok

test xlatch-ring {the latch takes a ptap ring, labelled VSS} -body {
    set made [megrotest::ring_accepted {megro::xlatch lat_ring -n nfet_01v8_lvt -p pfet_01v8_lvt} \
                  {megro::guardring lat_ring -type ptap -width 0.5} lat_ring]
    set chan [open [file join $::megro::build mag lat_ring.mag]]
    set text [read $chan]
    close $chan
    list $made [regexp {rlabel metal1 [-0-9 ]+ VSS} $text] [regexp {rlabel metal1 [-0-9 ]+ B$} $text]
} -result {ok 1 0}

test xlatch-ring-type {an ntap ring is refused, since the n devices' body is the substrate} -body {
    megrotest::accepted {megro::xlatch lat_ntap -n nfet_01v8_lvt -p pfet_01v8_lvt} lat_ntap
    megrotest::refused {megro::guardring lat_ntap -type ntap -width 0.5} \
        {{^megro::guardring: } nfet_01v8_lvt ptap}
} -result ok

test xlatch-ports {the SPICE subcircuit has the latch's ports, in order} -body {
    megrotest::accepted {megro::xlatch lat_ports -n nfet_01v8_lvt -p pfet_01v8_lvt} lat_ports
    set chan [open [file join $::megro::build spice lat_ports.spice]]
    set text [read $chan]
    close $chan
    list [regexp -line {^\.subckt lat_ports Q QB SQ SQB VDD VSS$} $text] \
        [regexp -all -line {^XN1_\d Q QB SQ VSS } $text] [regexp -all -line {^XN2_\d QB Q SQB VSS } $text] \
        [regexp -all -line {^XP1_\d Q QB VDD VDD } $text] [regexp -all -line {^XP2_\d QB Q VDD VDD } $text]
} -result {1 2 2 2 2}

test xlatch-gate-tracks {each gate track crosses the other line and stops at its own} -body {
    megrotest::accepted {megro::xlatch lat_tracks -n nfet_01v8_lvt -p pfet_01v8_lvt} lat_tracks
    set centres [megrotest::label_centres lat_tracks]
    lassign [dict get $centres Q] q_x q_y
    lassign [dict get $centres QB] qb_x qb_y
    set half [expr {($::megro::rules::v2_size + $::megro::rules::m2_2) / 2.0 / $::megro::rules::grid}]

    # each gate track stands at the mirror of its own label's x
    lassign [megrotest::m3_column lat_tracks [expr {-$q_x}]] q_bottom q_top
    lassign [megrotest::m3_column lat_tracks [expr {-$qb_x}]] qb_bottom qb_top
    list [expr {$q_bottom < $qb_y - $half}] [expr {$q_top < $q_y + $half}] \
        [expr {$qb_top > $q_y + $half}] [expr {$qb_bottom > $qb_y - $half}]
} -result {1 1 1 1}

test xlatch-nokit {an unknown device is refused} -body {
    megrotest::refused {megro::xlatch bad_dev -n nokit -p pfet_01v8_lvt} {{^megro::xlatch: } nokit device}
} -result ok

test xlatch-n-is-p {a p device given as -n is refused} -body {
    megrotest::refused {megro::xlatch bad_pol -n pfet_01v8_lvt -p pfet_01v8_lvt} {{^megro::xlatch: } {-n} {not an n device}}
} -result ok

test xlatch-p-is-n {an n device given as -p is refused} -body {
    megrotest::refused {megro::xlatch bad_pol -n nfet_01v8_lvt -p nfet_01v8} {{^megro::xlatch: } {-p} {not a p device}}
} -result ok

test xlatch-wn-under {a finger under the least W is refused} -body {
    megrotest::refused {megro::xlatch bad_w -n nfet_01v8_lvt -p pfet_01v8_lvt -wn 0.415} {{^megro::xlatch: } {-wn} {0\.415} {0\.42}}
} -result ok

test xlatch-lp-under {an L under pfet_01v8_lvt's least is refused} -body {
    megrotest::refused {megro::xlatch bad_l -n nfet_01v8_lvt -p pfet_01v8_lvt -l 0.15} {{^megro::xlatch: } {-lp} {0\.15} {poly\.1b}}
} -result ok

test xlatch-l-twice {-l with -ln is refused} -body {
    megrotest::refused {megro::xlatch bad_l -n nfet_01v8_lvt -p pfet_01v8_lvt -l 0.5 -ln 0.5} {{^megro::xlatch: } {-l} {-ln} {not both}}
} -result ok

test xlatch-dummies {a negative dummy count is refused} -body {
    megrotest::refused {megro::xlatch bad_dummies -n nfet_01v8_lvt -p pfet_01v8_lvt -dummies -1} {{^megro::xlatch: } {-dummies} {-1}}
} -result ok

test xlatch-wp-reach {p fingers too wide for the latch's own n-tap are refused (LU.3)} -body {
    megrotest::refused {megro::xlatch bad_reach -n nfet_01v8_lvt -p pfet_01v8_lvt -wp 13.4} {{^megro::xlatch: } {LU\.3} {-wp}}
} -result ok

test xlatch-wp-reach-edge {p fingers just inside the n-tap's reach are drawn} -body {
    megrotest::accepted {megro::xlatch lat_reach -n nfet_01v8_lvt -p pfet_01v8_lvt -wp 13.395} lat_reach
} -result ok

::tcltest::cleanupTests
