# dtcomp's parts, each drawn alone

set parts [megro::blockgeom::parts dtcomp_parts dtcomp limited]

# Draw each part and keep its box
set entries {}
dict for {part spec} $parts {
    set cell [dict get $spec cell]
    set options [dict get $spec options]
    megro::[dict get $spec kind] $cell {*}$options
    set box [dict get [megro::blockgeom::manifest_of $cell] box]
    set device [expr {[dict exists $options -dev] ? [dict get $options -dev] : ""}]
    lappend entries $part [json::write object \
        kind [json::write string [dict get $spec kind]] \
        cell [json::write string $cell] \
        device [json::write string $device] \
        box [json::write array {*}$box]]
    puts "dtcomp_parts: $part $box"
}

# Write the parts with the rings' margins
set rules [json::write object \
    ring_gap $::megro::rules::ring_gap \
    ring_width $::megro::blockgeom::ring_width \
    well_tap $::megro::rules::difftap_10]
json::write indented true
set chan [open [file join $megro::build dtcomp_parts.json] w]
puts $chan [json::write object block [json::write string dtcomp] rules $rules parts [json::write object {*}$entries]]
close $chan
