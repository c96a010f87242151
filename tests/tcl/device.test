# megro::device

package require tcltest
namespace import -force ::tcltest::test
package require megro

proc megrotest::device_manifest {name} {
    set chan [open [file join $::megro::build mag $name.json]]
    set manifest [json::json2dict [read $chan]]
    close $chan
    return [dict get $manifest devices M]
}

# Count the lines of the cell's subcircuit that place a device
proc megrotest::device_lines {name} {
    set chan [open [file join $::megro::build spice $name.spice]]
    set text [read $chan]
    close $chan
    return [llength [regexp -all -inline -line {^X} $text]]
}

# Bad options
test device-dev-nokit {an unknown device is refused} -body {
    megrotest::refused {megro::device bad_device_nokit -dev nokit -w 1 -l 0.15} \
        {{^megro::device: } nokit device}
} -result ok

test device-w-0.415 {W under the least for nfet_01v8 is refused} -body {
    megrotest::refused {megro::device bad_device_w -dev nfet_01v8 -w 0.415 -l 0.15} \
        {{^megro::device: } {0\.415} difftap\.2}
} -result ok

test device-l-0.145 {L under the least is refused} -body {
    megrotest::refused {megro::device bad_device_l -dev pfet_01v8 -w 1 -l 0.145} \
        {{^megro::device: } {0\.145}}
} -result ok

test device-l-lvt-0.345 {L under the least for pfet_01v8_lvt is refused} -body {
    megrotest::refused {megro::device bad_device_lvt -dev pfet_01v8_lvt -w 1 -l 0.345} \
        {{^megro::device: } {0\.345}}
} -result ok

test device-w-off-grid {W off the 5 nm grid is refused} -body {
    megrotest::refused {megro::device bad_device_grid -dev nfet_01v8 -w 1.002 -l 0.15} \
        {{^megro::device: } grid}
} -result ok

test device-missing-l {a missing -l is refused} -body {
    megrotest::refused {megro::device bad_device_nol -dev nfet_01v8 -w 1} \
        {{^megro::device: } {-l}}
} -result ok

test device-bad-name {a cell name that is not a word is refused} -body {
    megrotest::refused {megro::device 9lives -dev nfet_01v8 -w 1 -l 0.15} \
        {{^megro::device: } {9lives}}
} -result ok

# Fingers: two where half the width is a legal finger, else one
test device-two-fingers {W 0.84 of nfet_01v8 is two fingers of 0.42} -body {
    megro::device device_two -dev nfet_01v8 -w 0.84 -l 0.15
    set device [megrotest::device_manifest device_two]
    list [dict get $device fingers] [dict get $device w] [megrotest::device_lines device_two]
} -result {2 0.42 2}

test device-one-finger-least {W 0.835, whose half is under the least, is one finger} -body {
    megro::device device_narrow -dev nfet_01v8 -w 0.835 -l 0.15
    set device [megrotest::device_manifest device_narrow]
    list [dict get $device fingers] [dict get $device w] [megrotest::device_lines device_narrow]
} -result {1 0.835 1}

test device-one-finger-grid {W 1.005, whose half is off the grid, is one finger} -body {
    megro::device device_odd -dev pfet_01v8 -w 1.005 -l 0.15
    set device [megrotest::device_manifest device_odd]
    list [dict get $device fingers] [dict get $device w]
} -result {1 1.005}

test device-outputs {a device writes its layout, subcircuit and manifest} -body {
    megrotest::accepted {megro::device device_out -dev pfet_01v8_lvt -w 2 -l 0.35} device_out
} -result ok

::tcltest::cleanupTests
