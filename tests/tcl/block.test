# megro::block

package require tcltest
namespace import -force ::tcltest::test
package require megro

# Run SCRIPT with megro writing into FOLDER, made empty under build/tcltest, and put the
# build folder back after
proc megrotest::in_fresh_build {folder script} {
    set build [file join $megrotest::scratch $folder]
    file delete -force $build
    file mkdir $build
    set saved $::megro::build
    set ::megro::build $build
    set failed [catch {uplevel 1 $script} result options]
    set ::megro::build $saved
    if {$failed} {return -options $options $result}
    return $result
}

# Give "ok" when SCRIPT fails with a message matching PATTERNS and FOLDER is left empty, so
# that no cell, subcell, manifest or netlist was written
proc megrotest::block_refused {folder script patterns} {
    in_fresh_build $folder {
        set result [refused $script $patterns]
        set build $::megro::build
    }
    set left {}
    foreach path [files_under $build] {
        lappend left [file tail $path]
    }
    if {[llength $left]} {
        set result "left [join $left {, }]; $result"
    }
    return $result
}

# Check the refusals
test block-unknown-name {an unknown block is refused, naming it, and no file is written} -body {
    megrotest::block_refused block_unknown_name {megro::block nosuch -tail limited} \
        {{^megro::block: } {unknown block} nosuch dtcomp}
} -result ok

test block-unknown-tail {an unknown -tail is refused, naming it, and no file is written} -body {
    megrotest::block_refused block_unknown_tail {megro::block dtcomp -tail cascode} \
        {{^megro::block: } {-tail} cascode limited conventional}
} -result ok

test block-missing-tail {a block without -tail is refused, and no file is written} -body {
    megrotest::block_refused block_missing_tail {megro::block dtcomp} \
        {{^megro::block: } {-tail} required}
} -result ok

test block-missing-sizes {a missing sizes file is refused, naming the file, and no file is written} -body {
    set committed $::megro::sizes::file
    set ::megro::sizes::file [file join $megrotest::scratch no_such_sizes.json]
    try {
        megrotest::block_refused block_missing_sizes {megro::block dtcomp -tail limited} \
            {{^megro::block: } {no sizes file} {no_such_sizes\.json}}
    } finally {
        set ::megro::sizes::file $committed
    }
} -result ok

# Check a block that is drawn
test block-conventional {the conventional block writes dtcomp_conv, its subcells, and a manifest of kind block} -body {
    megrotest::in_fresh_build block_conventional {
        set made [megrotest::accepted {megro::block dtcomp -tail conventional} dtcomp_conv]
        set build $::megro::build
    }
    set subcells {}
    foreach cell {dtcomp_input dtcomp_conv_tail dtcomp_latch_inputs dtcomp_latch dtcomp_reset_n
                  dtcomp_reset_p dtcomp_clock1_n dtcomp_clock1_p dtcomp_clock2_n dtcomp_clock2_p
                  dtcomp_output_n dtcomp_output_p} {
        set state [megrotest::outputs_made $build $cell]
        if {$state ne "ok"} {lappend subcells "$cell: $state"}
    }
    if {![llength $subcells]} {set subcells ok}
    set manifest {}
    if {$made eq "ok"} {
        set chan [open [file join $build mag dtcomp_conv.json]]
        set data [json::json2dict [read $chan]]
        close $chan
        set manifest [list [dict get $data kind] [dict get $data name] [dict get $data tail]]
    }
    list $made $subcells $manifest
} -result {ok ok {block dtcomp_conv conventional}}

test block-subcells-beside {the block names its subcells without a folder, so that a copy of build/mag still loads} -body {
    megrotest::in_fresh_build block_subcells {
        megro::block dtcomp -tail limited
        set chan [open [file join $::megro::build mag dtcomp.mag]]
        set text [read $chan]
        close $chan
    }
    set uses [regexp -all -inline -line {^use .*$} $text]
    set placed [llength $uses]
    set with_folder [lsearch -all -inline -regexp $uses {^use \S+ +\S+ +\S}]
    list [expr {$placed >= 17}] $with_folder
} -result {1 {}}

test block-clock-sizes {CK1 and CK2 are drawn at their own sizes, CK1 on the left and CK2 on the right} -body {
    set chan [open $::megro::sizes::file]
    set text [read $chan]
    close $chan
    set start [string first "\"sizes\": \{" $text]
    set end [string first "\}" $text $start]
    set sizes [string range $text $start $end]
    foreach {key value} {clk1_n_w 2.0 clk1_p_w 4.0 clk2_n_w 0.42 clk2_p_w 0.84} {
        regsub "\"$key\": \[^,\n\]+" $sizes "\"$key\": $value" sizes
    }
    set committed $::megro::sizes::file
    megrotest::in_fresh_build block_clock_sizes {
        set ::megro::sizes::file [file join $::megro::build clock_sizes.json]
        set chan [open $::megro::sizes::file w]
        puts -nonewline $chan [string replace $text $start $end $sizes]
        close $chan
        try {
            set made [megrotest::accepted {megro::block dtcomp -tail limited} dtcomp]
        } finally {
            set ::megro::sizes::file $committed
        }
        set widths {}
        foreach cell {dtcomp_clock1_n dtcomp_clock1_p dtcomp_clock2_n dtcomp_clock2_p} {
            set chan [open [file join $::megro::build mag $cell.json]]
            set device [dict get [json::json2dict [read $chan]] devices M]
            close $chan
            lappend widths [format %g [expr {[dict get $device w] * [dict get $device fingers]}]]
        }
        set chan [open [file join $::megro::build mag dtcomp.json]]
        set instances [dict get [json::json2dict [read $chan]] instances]
        close $chan
    }
    set sides {}
    foreach inst {clock1_p clock1_n clock2_p clock2_n} {
        set x [dict get $instances $inst x]
        lappend sides [expr {$x < 0 ? "left" : "right"}]
    }
    list $made $widths $sides
} -result {ok {2 4 0.42 0.84} {left left right right}}

test block-long-limiters {limiters longer than the tail stay inside the n-tap ring} -body {
    set chan [open $::megro::sizes::file]
    set text [read $chan]
    close $chan
    set start [string first "\"sizes\": \{" $text]
    set end [string first "\}" $text $start]
    set sizes [string range $text $start $end]
    regsub "\"lim_l\": \[^,\n\]+" $sizes "\"lim_l\": 0.5" sizes
    set committed $::megro::sizes::file
    megrotest::in_fresh_build block_long_limiters {
        set ::megro::sizes::file [file join $::megro::build long_limiters.json]
        set chan [open $::megro::sizes::file w]
        puts -nonewline $chan [string replace $text $start $end $sizes]
        close $chan
        try {
            set made [megrotest::accepted {megro::block dtcomp -tail limited} dtcomp]
        } finally {
            set ::megro::sizes::file $committed
        }
        set chan [open [file join $::megro::build mag dtcomp.json]]
        set block [json::json2dict [read $chan]]
        close $chan
        set chan [open [file join $::megro::build mag dtcomp_limiters.json]]
        set limiters [dict get [json::json2dict [read $chan]] box]
        close $chan
    }
    lassign [dict get [lindex [dict get $block rings] 0] inner] x0 y0 x1 y1
    set half [expr {([lindex $limiters 2] - [lindex $limiters 0]) / 2.0}]
    list $made [expr {$half <= $x1 + 1e-9 && -$half >= $x0 - 1e-9}]
} -result {ok 1}

::tcltest::cleanupTests
