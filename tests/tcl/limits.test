# megro size limits and drawing on the grid

package require tcltest
namespace import -force ::tcltest::test
package require megro

namespace eval megrotest {
    # least L of each device, for the W cases
    variable leastL {nfet_01v8 0.15 nfet_01v8_lvt 0.15 pfet_01v8 0.15 pfet_01v8_lvt 0.35 pfet_01v8_hvt 0.15}
}

# Upper model bins: W 100 um (per-corner model files), L 20.2 um (combined library)
dict for {megrotest_dev megrotest_l} $megrotest::leastL {
    test pair-wmax-$megrotest_dev-over "W just over the largest model bin of $megrotest_dev is refused" -body [list \
        megrotest::refused [list megro::pair bad_wmax_$megrotest_dev -dev $megrotest_dev -w 100.005 -l $megrotest_l] \
            [list {^megro::pair: } {100\.005} {greatest 100 um} {model bin} {libs\.ref}]
    ] -result ok

    test pair-wmax-$megrotest_dev-at "W at the largest model bin of $megrotest_dev is accepted" -body [list \
        megrotest::accepted [list megro::pair ok_wmax_$megrotest_dev -dev $megrotest_dev -w 100 -l $megrotest_l] \
            ok_wmax_$megrotest_dev
    ] -result ok

    test pair-lmax-$megrotest_dev-over "L just over the largest model bin of $megrotest_dev is refused" -body [list \
        megrotest::refused [list megro::pair bad_lmax_$megrotest_dev -dev $megrotest_dev -w 0.42 -l 20.205] \
            [list {^megro::pair: } {20\.205} {greatest 20\.2 um} {model bin} {combined}]
    ] -result ok

    test pair-lmax-$megrotest_dev-at "L at the largest model bin of $megrotest_dev is accepted" -body [list \
        megrotest::accepted [list megro::pair ok_lmax_$megrotest_dev -dev $megrotest_dev -w 0.42 -l 20.2] \
            ok_lmax_$megrotest_dev
    ] -result ok
}
unset megrotest_dev megrotest_l

# Latch-up reach of the ring's contacts (LU.2, LU.3). One row of nfet_01v8_lvt at L = 20.2
# has the middle of its diffusion W / 2 + 1.61 um from a 0.29 um ring's contacts, and
# 5 nm farther for each 5 nm of ring width past 0.295 um. Magic's full rules take the
# pair of W = 26.6 in a 0.3 um ring (14.915 um, the reach) and refuse it in a 0.305 um one.
test pair-reach-inside {a pair whose middle the least ring reaches exactly is accepted} -body {
    megrotest::accepted {megro::pair ok_reach_at -dev nfet_01v8_lvt -w 26.61 -l 20.2} ok_reach_at
} -result ok

test pair-reach-n {a pair 2.5 nm beyond the least ring's reach is refused} -body {
    megrotest::refused {megro::pair bad_reach_n -dev nfet_01v8_lvt -w 26.615 -l 20.2} \
        {{^megro::pair: } bad_reach_n {LU\.2} {14\.9175 um}}
} -result ok

test pair-reach-p {a p pair whose diffusion no ring could reach is refused} -body {
    megrotest::refused {megro::pair bad_reach_p -dev pfet_01v8_lvt -w 100 -l 20.2} \
        {{^megro::pair: } bad_reach_p {LU\.3}}
} -result ok

test pair-reach-refused-leaves-no-cell {a ring on a pair refused for its reach is refused} -body {
    catch {megro::pair bad_reach_ring -dev nfet_01v8_lvt -w 100 -l 20.2}
    megrotest::refused {megro::guardring bad_reach_ring -type ptap -width 0.5} \
        {{^megro::guardring: } bad_reach_ring}
} -result ok

test ring-reach-inside {a ring whose contacts just reach the middle of a wide row is accepted} -body {
    megrotest::ring_accepted {megro::pair ok_reach -dev nfet_01v8_lvt -w 26.6 -l 20.2} \
        {megro::guardring ok_reach -type ptap -width 0.3} ok_reach
} -result ok

test ring-reach-over {a ring 5 nm wider, whose contacts no longer reach, is refused} -body {
    megrotest::accepted {megro::pair bad_reach_wide -dev nfet_01v8_lvt -w 26.6 -l 20.2} bad_reach_wide
    megrotest::refused {megro::guardring bad_reach_wide -type ptap -width 0.305} \
        {{^megro::guardring: } bad_reach_wide {LU\.2} {0\.305 um}}
} -result ok

# Drawing on the grid
proc megrotest::contact_sizes {name} {
    set chan [open [file join $::megro::build mag $name.mag]]
    set text [read $chan]
    close $chan
    set sizes {}
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer eq "polycont" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend sizes [expr {$x1 - $x0}]x[expr {$y1 - $y0}]
        }
    }
    return [lsort -unique $sizes]
}

test pair-odd-l-dummy-contact {a dummy bar of an odd count of grid steps gets a full poly contact} -body {
    megrotest::accepted {megro::pair odd_l -dev nfet_01v8_lvt -w 0.42 -l 1.005 -dummies 1} odd_l
    megrotest::contact_sizes odd_l
} -result 34x34

test pair-odd-l-three-dummies {three dummies of an odd L get full poly contacts} -body {
    megrotest::accepted {megro::pair odd_l3 -dev nfet_01v8 -w 0.425 -l 0.155 -pattern ABBA/BAAB -dummies 3} odd_l3
    megrotest::contact_sizes odd_l3
} -result 34x34

test square-off-grid {a contact centred off the grid is an error, not a narrow contact} -body {
    megrotest::refused {
        megro::output::begin off_grid
        megro::draw::square pc 0.0025 0 0.17
    } {{^megro::draw::square: } {off the 0\.005 um grid}}
} -result ok

::tcltest::cleanupTests
