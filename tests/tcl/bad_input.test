# megro: bad input to the commands

package require tcltest
namespace import -force ::tcltest::test
package require megro

namespace eval megrotest {
    # Pattern for L and W named in a message.
    variable nameL {\ml\M|length}
    variable nameW {\mw\M|width}
}

# ---------------------------------------------------------------------------
# Device
# ---------------------------------------------------------------------------

test pair-dev-nokit {an unknown device is refused} -body {
    megrotest::refused {megro::pair bad_dev_nokit -dev nokit -w 1 -l 0.5} \
        {{^megro::pair: } nokit device}
} -result ok

# ---------------------------------------------------------------------------
# L: least 0.15 um, 0.35 um for pfet_01v8_lvt
# ---------------------------------------------------------------------------

test pair-l-nfet_01v8_lvt-0.145 {L under the least for nfet_01v8_lvt is refused} -body {
    megrotest::refused {megro::pair bad_l_nlvt -dev nfet_01v8_lvt -w 1 -l 0.145} \
        [list {^megro::pair: } {0\.145} $megrotest::nameL]
} -result ok

test pair-l-nfet_01v8_lvt-0.15 {L at the least for nfet_01v8_lvt is accepted} -body {
    megrotest::accepted {megro::pair ok_l_nlvt -dev nfet_01v8_lvt -w 1 -l 0.15} ok_l_nlvt
} -result ok

test pair-l-pfet_01v8_lvt-0.345 {L under the least for pfet_01v8_lvt is refused} -body {
    megrotest::refused {megro::pair bad_l_plvt -dev pfet_01v8_lvt -w 1 -l 0.345} \
        [list {^megro::pair: } {0\.345} $megrotest::nameL]
} -result ok

test pair-l-pfet_01v8_lvt-0.35 {L at the least for pfet_01v8_lvt is accepted} -body {
    megrotest::accepted {megro::pair ok_l_plvt -dev pfet_01v8_lvt -w 1 -l 0.35} ok_l_plvt
} -result ok

# ---------------------------------------------------------------------------
# W: least 0.42 um for every device: the lvt and pfet_01v8 model bins, and the
# transistor width rule difftap.2 where a model bin goes lower (nfet_01v8, pfet_01v8_hvt)
# ---------------------------------------------------------------------------

test pair-w-nfet_01v8_lvt-0.415 {W under the least for nfet_01v8_lvt is refused} -body {
    megrotest::refused {megro::pair bad_w_nlvt -dev nfet_01v8_lvt -w 0.415 -l 0.5} \
        [list {^megro::pair: } {0\.415} $megrotest::nameW]
} -result ok

test pair-w-nfet_01v8_lvt-0.42 {W at the least for nfet_01v8_lvt is accepted} -body {
    megrotest::accepted {megro::pair ok_w_nlvt -dev nfet_01v8_lvt -w 0.42 -l 0.5} ok_w_nlvt
} -result ok

test pair-w-nfet_01v8-0.415 {W under the transistor width rule for nfet_01v8 is refused} -body {
    megrotest::refused {megro::pair bad_w_n -dev nfet_01v8 -w 0.415 -l 0.5} \
        [list {^megro::pair: } {0\.415} {difftap\.2}]
} -result ok

test pair-w-nfet_01v8-0.42 {W at the transistor width rule for nfet_01v8 is accepted} -body {
    megrotest::accepted {megro::pair ok_w_n -dev nfet_01v8 -w 0.42 -l 0.5} ok_w_n
} -result ok

test pair-w-pfet_01v8_hvt-0.415 {W under the transistor width rule for pfet_01v8_hvt is refused} -body {
    megrotest::refused {megro::pair bad_w_phvt -dev pfet_01v8_hvt -w 0.415 -l 0.5} \
        [list {^megro::pair: } {0\.415} {difftap\.2}]
} -result ok

# ---------------------------------------------------------------------------
# 5 nm grid and garbled numbers
# ---------------------------------------------------------------------------

test pair-w-off-grid {W off the 5 nm grid is refused} -body {
    megrotest::refused {megro::pair bad_w_grid -dev nfet_01v8_lvt -w 4.002 -l 0.5} \
        {{^megro::pair: } {4\.002} grid}
} -result ok

test pair-w-on-grid {W on the 5 nm grid next to it is accepted} -body {
    megrotest::accepted {megro::pair ok_w_grid -dev nfet_01v8_lvt -w 4.005 -l 0.5} ok_w_grid
} -result ok

test pair-l-off-grid {L off the 5 nm grid is refused} -body {
    megrotest::refused {megro::pair bad_l_grid -dev nfet_01v8_lvt -w 1 -l 0.5025} \
        {{^megro::pair: } {0\.5025} grid}
} -result ok

test pair-l-on-grid {L on the 5 nm grid next to it is accepted} -body {
    megrotest::accepted {megro::pair ok_l_grid -dev nfet_01v8_lvt -w 1 -l 0.505} ok_l_grid
} -result ok

test pair-w-not-a-number {a W that is not a number is refused} -body {
    megrotest::refused {megro::pair bad_w_text -dev nfet_01v8_lvt -w abc -l 0.5} \
        [list {^megro::pair: } abc "number|numeric|$megrotest::nameW"]
} -result ok

# ---------------------------------------------------------------------------
# Pattern
# ---------------------------------------------------------------------------

test pair-pattern-ABAB {a pattern that is not common-centroid (ABAB) is refused} -body {
    megrotest::refused \
        {megro::pair bad_pat_abab -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABAB} \
        {{^megro::pair: } ABAB centroid}
} -result ok

test pair-pattern-AABB {a pattern that is not common-centroid (AABB) is refused} -body {
    megrotest::refused \
        {megro::pair bad_pat_aabb -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern AABB} \
        {{^megro::pair: } AABB centroid}
} -result ok

test pair-pattern-ABBC {a pattern with a third letter is refused} -body {
    megrotest::refused \
        {megro::pair bad_pat_abbc -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABBC} \
        {{^megro::pair: } {ABBC|\mC\M} {pattern|letter}}
} -result ok

test pair-pattern-unequal-rows {a pattern with rows of unequal length is refused} -body {
    megrotest::refused \
        {megro::pair bad_pat_rows -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABBA/AB} \
        {{^megro::pair: } row {ABBA/AB|length|equal|same|differ}}
} -result ok

test pair-pattern-empty {an empty pattern is refused} -body {
    megrotest::refused \
        {megro::pair bad_pat_empty -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern {}} \
        {{^megro::pair: } pattern {empty|no (unit|letter)|blank}}
} -result ok

test pair-pattern-ABBAABBA {a longer common-centroid row is accepted} -body {
    megrotest::accepted \
        {megro::pair ok_pat_row -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABBAABBA} ok_pat_row
} -result ok

test pair-pattern-two-rows {a two-row common-centroid pattern is accepted} -body {
    megrotest::accepted \
        {megro::pair ok_pat_rows -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABBA/BAAB} ok_pat_rows
} -result ok

# ---------------------------------------------------------------------------
# Dummies
# ---------------------------------------------------------------------------

test pair-dummies-negative {a negative dummy count is refused} -body {
    megrotest::refused \
        {megro::pair bad_dum_neg -dev nfet_01v8_lvt -w 1 -l 0.5 -dummies -1} \
        {{^megro::pair: } dumm {-1}}
} -result ok

test pair-dummies-fraction {a dummy count that is not a whole number is refused} -body {
    megrotest::refused \
        {megro::pair bad_dum_frac -dev nfet_01v8_lvt -w 1 -l 0.5 -dummies 1.5} \
        {{^megro::pair: } dumm {1\.5}}
} -result ok

test pair-dummies-zero {no dummies is accepted} -body {
    megrotest::accepted \
        {megro::pair ok_dum_zero -dev nfet_01v8_lvt -w 1 -l 0.5 -dummies 0} ok_dum_zero
} -result ok

test pair-defaults {-pattern and -dummies may be left to their defaults} -body {
    megrotest::accepted {megro::pair ok_defaults -dev nfet_01v8_lvt -w 1 -l 0.5} ok_defaults
} -result ok

# ---------------------------------------------------------------------------
# Missing and unknown options
# ---------------------------------------------------------------------------

test pair-missing-dev {a pair without -dev is refused} -body {
    megrotest::refused {megro::pair bad_no_dev -w 1 -l 0.5} \
        {{^megro::pair: } {-dev} {missing|require|needs|must|not given}}
} -result ok

test pair-missing-w {a pair without -w is refused} -body {
    megrotest::refused {megro::pair bad_no_w -dev nfet_01v8_lvt -l 0.5} \
        {{^megro::pair: } {-w\M} {missing|require|needs|must|not given}}
} -result ok

test pair-missing-l {a pair without -l is refused} -body {
    megrotest::refused {megro::pair bad_no_l -dev nfet_01v8_lvt -w 1} \
        {{^megro::pair: } {-l\M} {missing|require|needs|must|not given}}
} -result ok

test pair-unknown-option {an unknown option is refused} -body {
    megrotest::refused {megro::pair bad_option -dev nfet_01v8_lvt -w 1 -l 0.5 -foo 1} \
        {{^megro::pair: } {-foo} {unknown|unrecognized|bad option|invalid option}}
} -result ok

# ---------------------------------------------------------------------------
# Guard ring
# ---------------------------------------------------------------------------

# The cell the ring cases surround, made once.
proc megrotest::ring_base {} {
    variable ringBase
    if {![info exists ringBase]} {
        set ringBase [accepted \
            {megro::pair ring_base -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABBA -dummies 1} \
            ring_base]
    }
    if {$ringBase ne "ok"} {error "the pair ring_base was not made: $ringBase"}
}

test ring-no-cell {a ring on a cell that does not exist is refused} -body {
    megrotest::refused {megro::guardring no_such_cell -type ptap -width 0.5} \
        {{^megro::guardring: } no_such_cell {exist|not found|no such|unknown|missing}}
} -result ok

test ring-refused-pair {a ring on a cell whose pair was refused is refused} -body {
    megrotest::refused {catch {megro::pair bad_for_ring -dev nokit -w 1 -l 0.5}
        megro::guardring bad_for_ring -type ptap -width 0.5} \
        {{^megro::guardring: } bad_for_ring}
} -result ok

test ring-type-nwell {a ring type other than ptap or ntap is refused} -setup {
    megrotest::ring_base
} -body {
    megrotest::refused {megro::guardring ring_base -type nwell -width 0.5} \
        {{^megro::guardring: } nwell {type|ptap|ntap}}
} -result ok

test ring-width-0.285 {a ring width under the least is refused} -setup {
    megrotest::ring_base
} -body {
    megrotest::refused {megro::guardring ring_base -type ptap -width 0.285} \
        [list {^megro::guardring: } {0\.285} $megrotest::nameW]
} -result ok

test ring-width-least-as-drawn {the refusal prints the least width on the grid, not a sum's float} -setup {
    megrotest::ring_base
} -body {
    megrotest::refused {megro::guardring ring_base -type ptap -width 0.1} \
        {{^megro::guardring: } {under the least 0\.29 um \(}}
} -result ok

test pair-w-greatest-as-drawn {the refusal prints the greatest W as the kit gives it} -body {
    megrotest::refused {megro::pair bad_w_max -dev nfet_01v8_lvt -w 100.005 -l 0.5} \
        {{^megro::pair: } {over the greatest 100 um \(}}
} -result ok

test ring-width-off-grid {a ring width off the 5 nm grid is refused} -setup {
    megrotest::ring_base
} -body {
    megrotest::refused {megro::guardring ring_base -type ptap -width 0.5025} \
        {{^megro::guardring: } {0\.5025} grid}
} -result ok

test ring-type-against-device-n {an ntap ring around n devices is refused} -setup {
    megrotest::ring_base
} -body {
    megrotest::refused {megro::guardring ring_base -type ntap -width 0.5} \
        {{^megro::guardring: } ring_base nfet_01v8_lvt ptap}
} -result ok

test ring-type-against-device-p {a ptap ring around p devices is refused} -body {
    megrotest::accepted {megro::pair ring_base_p -dev pfet_01v8_lvt -w 1 -l 0.35} ring_base_p
    megrotest::refused {megro::guardring ring_base_p -type ptap -width 0.5} \
        {{^megro::guardring: } ring_base_p pfet_01v8_lvt ntap}
} -result ok

test ring-second {a second ring on a cell is refused} -body {
    megrotest::accepted {megro::pair ring_twice -dev nfet_01v8_lvt -w 1 -l 0.5} ring_twice
    megro::guardring ring_twice -type ptap -width 0.5
    megrotest::refused {megro::guardring ring_twice -type ptap -width 0.5} \
        {{^megro::guardring: } ring_twice {ring already}}
} -result ok

test ring-width-0.29 {a ring width at the least is accepted} -body {
    megrotest::ring_accepted {megro::pair ok_ring_least -dev nfet_01v8_lvt -w 1 -l 0.5} \
        {megro::guardring ok_ring_least -type ptap -width 0.29} ok_ring_least
} -result ok

test ring-ntap-default-width {an ntap ring of the default width is accepted} -body {
    megrotest::ring_accepted {megro::pair ok_ring_ntap -dev pfet_01v8_lvt -w 1 -l 0.35} \
        {megro::guardring ok_ring_ntap -type ntap} ok_ring_ntap
} -result ok

# ---------------------------------------------------------------------------
# Cell names: a letter, then letters, digits or _
# ---------------------------------------------------------------------------

# Options each command would take, so that only the name is wrong
set megrotest::goodOptions {
    pair      {-dev nfet_01v8_lvt -w 1 -l 0.5}
    mirror    {-dev nfet_01v8_lvt -l 0.5 -ratio 1:4}
    xlatch    {-n nfet_01v8_lvt -p pfet_01v8_lvt -wn 0.5 -wp 0.42 -ln 0.15 -lp 0.35}
    guardring {-type ptap -width 0.5}
    gds       {}
}

foreach {megrotest::command megrotest::options} $megrotest::goodOptions {
    foreach {megrotest::kind megrotest::name} {empty {} slash bad/name space {bad name}
                                               digit 2bad dot bad.name} {
        test $megrotest::command-name-$megrotest::kind \
            "a cell name with a bad character ($megrotest::kind) is refused" -body [list \
            megrotest::refused [list megro::$megrotest::command $megrotest::name {*}$megrotest::options] \
                [list "^megro::$megrotest::command: " "***=cell name '$megrotest::name'"]] -result ok
    }
}

# ---------------------------------------------------------------------------
# An option without its value
# ---------------------------------------------------------------------------

test pair-options-odd {an option without its value is refused} -body {
    megrotest::refused {megro::pair odd_pair -dev} \
        {{^megro::pair: } {in pairs|no value|odd} {-dev}}
} -result ok

test mirror-options-odd {an option without its value is refused} -body {
    megrotest::refused {megro::mirror odd_mirror -dev nfet_01v8_lvt -l 0.5 -ratio 1:4 -pattern} \
        {{^megro::mirror: } {in pairs|no value|odd} {-pattern}}
} -result ok

test xlatch-options-odd {an option without its value is refused} -body {
    megrotest::refused {megro::xlatch odd_latch -n nfet_01v8_lvt -p pfet_01v8_lvt -dummies} \
        {{^megro::xlatch: } {in pairs|no value|odd} {-dummies}}
} -result ok

test ring-options-odd {an option without its value is refused} -setup {
    megrotest::ring_base
} -body {
    megrotest::refused {megro::guardring ring_base -type ptap -width} \
        {{^megro::guardring: } {in pairs|no value|odd} {-width}}
} -result ok

::tcltest::cleanupTests
