# megro: view sizes and manifests

package require tcltest
namespace import -force ::tcltest::test
package require json
package require megro

namespace eval megrotest {
    variable sizeLimit 51200
    # Each cell: its pair and its ring.
    variable sizeCells {
        pair_n {
            megro::pair pair_n -dev nfet_01v8_lvt -w 4 -l 0.5 -pattern ABBA -dummies 1
            megro::guardring pair_n -type ptap -width 0.5
        }
        pair_p {
            megro::pair pair_p -dev pfet_01v8_lvt -w 2 -l 0.5 -pattern ABBA/BAAB -dummies 1
            megro::guardring pair_p -type ntap -width 0.5
        }
        pair_large {
            megro::pair pair_large -dev nfet_01v8_lvt -w 4 -l 0.5 \
                -pattern ABBAABBA/BAABBAAB -dummies 2
            megro::guardring pair_large -type ptap -width 0.5
        }
    }
    variable sizeMade
}

# Makes cell NAME once; raises an error when it could not be made.
proc megrotest::size_cell {name} {
    variable sizeCells
    variable sizeMade
    if {![info exists sizeMade($name)]} {
        set sizeMade($name) [accepted [dict get $sizeCells $name] $name]
    }
    if {$sizeMade($name) ne "ok"} {error "$name not made: $sizeMade($name)"}
}

# "ok" when the file is under the limit, else its size.
proc megrotest::under_limit {path} {
    variable sizeLimit
    set size [file size $path]
    if {$size < $sizeLimit} {return ok}
    return "[file tail $path] is $size bytes, limit $sizeLimit"
}

# "ok" when NAME.json is a JSON object with every manifest key, else what is wrong.
proc megrotest::manifest_keys {name} {
    set path [file join $::megro::build mag $name.json]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string index [string trim $text] 0] ne "\{"} {
        return "[file tail $path] is not a JSON object"
    }
    if {[catch {::json::json2dict $text} manifest]} {
        return "[file tail $path] does not parse: $manifest"
    }
    if {[catch {dict size $manifest}]} {
        return "[file tail $path] is not a JSON object"
    }
    set missing {}
    foreach key {kind devices rows dummies ring} {
        if {![dict exists $manifest $key]} {lappend missing $key}
    }
    if {[llength $missing]} {return "[file tail $path] lacks [join $missing {, }]"}
    return ok
}

foreach megrotest_cell {pair_n pair_p pair_large} {
    test size-$megrotest_cell-mag "$megrotest_cell.mag is under 50 KB" -setup [list \
        megrotest::size_cell $megrotest_cell
    ] -body [list \
        megrotest::under_limit [file join $::megro::build mag $megrotest_cell.mag]
    ] -result ok

    test size-$megrotest_cell-spice "$megrotest_cell.spice is under 50 KB" -setup [list \
        megrotest::size_cell $megrotest_cell
    ] -body [list \
        megrotest::under_limit [file join $::megro::build spice $megrotest_cell.spice]
    ] -result ok

    test manifest-$megrotest_cell "$megrotest_cell.json parses with the manifest keys" -setup [list \
        megrotest::size_cell $megrotest_cell
    ] -body [list \
        megrotest::manifest_keys $megrotest_cell
    ] -result ok
}
unset megrotest_cell

# Past the bound: six rows of 24 letters, w 1, two dummies, come to about 86 KB of
# layout; the pair is refused with a message, and no file is left.
test size-over-bound {a pair whose layout would pass 50 KB is refused} -body {
    set rows {}
    foreach i {1 2 3} {lappend rows ABBAABBAABBAABBAABBAABBA BAABBAABBAABBAABBAABBAAB}
    megrotest::refused [list megro::pair too_big -dev nfet_01v8_lvt -w 1 -l 0.5 \
                            -pattern [join $rows /] -dummies 2] \
        {{^megro::pair: } {too_big} {over the 51200 byte bound}}
} -result ok

::tcltest::cleanupTests
