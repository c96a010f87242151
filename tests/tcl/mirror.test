# megro::mirror

package require tcltest
namespace import -force ::tcltest::test
package require megro

test mirror-user-example {the user's example mirror works as typed} -body {
    megrotest::accepted {megro::mirror tailm -dev pfet_01v8_lvt -l 0.35 -ratio 1:4 -pattern common-centroid} tailm
} -result ok

test mirror-ring {the example mirror takes its ring} -body {
    megrotest::ring_accepted {megro::mirror ring_mirror -dev pfet_01v8_lvt -l 0.35 -ratio 1:4 -pattern common-centroid} \
        {megro::guardring ring_mirror -type ntap -width 0.5} ring_mirror
} -result ok

test mirror-ratio-zero {a ratio with no reference unit is refused} -body {
    megrotest::refused {megro::mirror bad_zero -dev nfet_01v8_lvt -l 0.5 -ratio 0:4 -pattern common-centroid} \
        {{^megro::mirror: } {0:4} {at least one unit}}
} -result ok

test mirror-ratio-text {a ratio that is not two whole numbers is refused} -body {
    megrotest::refused {megro::mirror bad_text -dev nfet_01v8_lvt -l 0.5 -ratio 1:x -pattern common-centroid} \
        {{^megro::mirror: } {1:x} {whole numbers}}
} -result ok

test mirror-nokit {an unknown device is refused} -body {
    megrotest::refused {megro::mirror bad_dev -dev nokit -l 0.5 -ratio 1:4 -pattern common-centroid} \
        {{^megro::mirror: } nokit device}
} -result ok

test mirror-odd-odd {a ratio whose counts are both odd cannot be centred and is refused} -body {
    megrotest::refused {megro::mirror bad_odd -dev nfet_01v8_lvt -l 0.5 -ratio 3:5 -pattern common-centroid} \
        {{^megro::mirror: } {3:5} {cannot be centred} {6:10}}
} -result ok

test mirror-pattern {a pattern other than common-centroid is refused} -body {
    megrotest::refused {megro::mirror bad_pattern -dev nfet_01v8_lvt -l 0.5 -ratio 1:4 -pattern interdigitated} \
        {{^megro::mirror: } interdigitated common-centroid}
} -result ok

test mirror-w-over {W over the largest model bin is refused} -body {
    megrotest::refused {megro::mirror bad_w -dev nfet_01v8_lvt -l 0.5 -w 100.005 -ratio 1:4 -pattern common-centroid} \
        {{^megro::mirror: } {100\.005} {model bin}}
} -result ok

proc megrotest::mirror_row {name} {
    set chan [open [file join $::megro::build mag $name.json]]
    set manifest [json::json2dict [read $chan]]
    close $chan
    return [dict get $manifest pattern]
}

test mirror-rows-are-palindromes {every accepted ratio lays out a row whose centroids meet} -body {
    set bad {}
    foreach ratio {1:1 1:2 2:1 1:4 2:6 4:1 3:2 1:8 5:2} {
        set name mirror_[string map {: _} $ratio]
        if {[catch {megro::mirror $name -dev nfet_01v8_lvt -l 0.5 -ratio $ratio -pattern common-centroid} why]} {
            if {![regexp {cannot be centred} $why]} {lappend bad "$ratio: $why"}
            continue
        }
        set row [megrotest::mirror_row $name]
        lassign [split $ratio :] r o
        if {$row ne [string reverse $row] || [regexp -all R $row] != $r || [regexp -all O $row] != $o} {
            lappend bad "$ratio: $row"
        }
    }
    join $bad "; "
} -result {}

::tcltest::cleanupTests
