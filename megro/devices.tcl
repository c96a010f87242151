# megro devices

namespace eval megro::devices {
    # name -> polarity, diffusion, gate type, diffusion contact, model, least L rule
    variable table {
        nfet_01v8     {pol n diff ndiff gate nfet    contact ndc model sky130_fd_pr__nfet_01v8     lrule poly_1a}
        nfet_01v8_lvt {pol n diff ndiff gate nfetlvt contact ndc model sky130_fd_pr__nfet_01v8_lvt lrule poly_1a}
        pfet_01v8     {pol p diff pdiff gate pfet    contact pdc model sky130_fd_pr__pfet_01v8     lrule poly_1a}
        pfet_01v8_lvt {pol p diff pdiff gate pfetlvt contact pdc model sky130_fd_pr__pfet_01v8_lvt lrule poly_1b}
        pfet_01v8_hvt {pol p diff pdiff gate pfethvt contact pdc model sky130_fd_pr__pfet_01v8_hvt lrule poly_1a}
    }

    # Model bins in um, the least and greatest W and L over all bins of a device. Read from
    # two model sets of the kit, and a size must fall in a bin of both: the per-corner
    # files libs.ref/sky130_fd_pr/spice/sky130_fd_pr__DEVICE__{tt,ss,ff}.pm3.spice (the same
    # at all three corners), and libs.tech/combined/continuous/models_fet.spice, the library
    # that the benches, the sizing study and signoff load. ngspice takes a size on a bin's
    # upper edge. tests/py/test_model_bins.py reads both sets again and compares.
    variable bins {
        nfet_01v8     {corner {wmin 0.36 wmax 100 lmin 0.15 lmax 100} combined {wmin 0.42 wmax 1010 lmin 0.15 lmax 20.2}}
        nfet_01v8_lvt {corner {wmin 0.42 wmax 100 lmin 0.15 lmax 100} combined {wmin 0.42 wmax 1010 lmin 0.15 lmax 20.2}}
        pfet_01v8     {corner {wmin 0.42 wmax 100 lmin 0.15 lmax 100} combined {wmin 0.42 wmax 1010 lmin 0.15 lmax 20.2}}
        pfet_01v8_lvt {corner {wmin 0.42 wmax 100 lmin 0.35 lmax 100} combined {wmin 0.42 wmax 1010 lmin 0.35 lmax 20.2}}
        pfet_01v8_hvt {corner {wmin 0.36 wmax 100 lmin 0.15 lmax 100} combined {wmin 0.42 wmax 1010 lmin 0.15 lmax 20.2}}
    }
    variable sources {
        corner   "the kit's per-corner model files (libs.ref/sky130_fd_pr/spice, *.pm3.spice)"
        combined "the kit's combined model library (libs.tech/combined)"
    }
}

# The device's entry with its size limits, or an error naming the known devices.
# Each limit comes with the reason a message gives for it (why_wmin, why_wmax, ...).
proc megro::devices::get {command name} {
    variable table
    variable bins
    variable sources
    if {![dict exists $table $name]} {
        error "$command: unknown device '$name'; megro draws [join [dict keys $table] {, }]"
    }
    set entry [dict get $table $name]
    set lrule [dict get $entry lrule]
    set rule_text "rule [string map {_ .} $lrule]"

    # least sizes: the design rule, raised by a model bin where that is larger
    set candidates(wmin) [list $::megro::rules::difftap_2 "rule difftap.2"]
    set candidates(lmin) [list [set ::megro::rules::$lrule] "$rule_text for $name"]
    set candidates(wmax) {}
    set candidates(lmax) {}
    dict for {set limits} [dict get $bins $name] {
        dict for {key value} $limits {
            lappend candidates($key) $value "the [expr {[string match *min $key] ? "smallest" : "largest"}] model bin of $name in [dict get $sources $set]"
        }
    }
    foreach key {wmin lmin wmax lmax} {
        set best {}
        foreach {value why} $candidates($key) {
            if {$best eq {}} {
                set best [list $value $why]
                continue
            }
            set held [lindex $best 0]
            if {[string match *min $key] ? $value > $held : $value < $held} {
                set best [list $value $why]
            } elseif {$value == $held} {
                lset best 1 "[lindex $best 1], and $why"
            }
        }
        dict set entry $key [lindex $best 0]
        dict set entry why_$key [lindex $best 1]
    }
    return $entry
}
