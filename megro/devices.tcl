# megro: the devices megro draws, with the Magic types that make them and the
# least sizes of each: design rules (rules.tcl) and the kit's model bins.

namespace eval megro::devices {
    # name -> polarity, diffusion, gate type, diffusion contact, model,
    #         least L (the rule in rules.tcl), least W (um, the kit's smallest model bin;
    #         get raises it to the transistor width rule where that is larger)
    variable table {
        nfet_01v8     {pol n diff ndiff gate nfet    contact ndc model sky130_fd_pr__nfet_01v8     lmin poly_1a wmin 0.36}
        nfet_01v8_lvt {pol n diff ndiff gate nfetlvt contact ndc model sky130_fd_pr__nfet_01v8_lvt lmin poly_1a wmin 0.42}
        pfet_01v8     {pol p diff pdiff gate pfet    contact pdc model sky130_fd_pr__pfet_01v8     lmin poly_1a wmin 0.42}
        pfet_01v8_lvt {pol p diff pdiff gate pfetlvt contact pdc model sky130_fd_pr__pfet_01v8_lvt lmin poly_1b wmin 0.42}
        pfet_01v8_hvt {pol p diff pdiff gate pfethvt contact pdc model sky130_fd_pr__pfet_01v8_hvt lmin poly_1a wmin 0.36}
    }
}

# The device's entry, or an error naming the known devices.
proc megro::devices::get {command name} {
    variable table
    if {![dict exists $table $name]} {
        error "$command: unknown device '$name'; megro draws [join [dict keys $table] {, }]"
    }
    set entry [dict get $table $name]
    dict set entry rule_lmin [dict get $entry lmin]
    dict set entry lmin [set ::megro::rules::[dict get $entry lmin]]
    set bin [dict get $entry wmin]
    dict set entry wmin [expr {max($bin, $::megro::rules::difftap_2)}]
    dict set entry why_wmin [expr {$bin >= $::megro::rules::difftap_2 ? "the smallest model bin of $name" : "rule difftap.2"}]
    return $entry
}
