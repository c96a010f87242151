# megro sizes from the study

namespace eval megro::sizes {
    variable file [expr {[info exists ::env(MEGRO_SIZES)] && $::env(MEGRO_SIZES) ne ""
                         ? [file normalize $::env(MEGRO_SIZES)]
                         : [file join [file dirname $::megro::here] sizing sizes.json]}]
}

# Read the sizes file whole; COMMAND names the caller in an error
proc megro::sizes::read_all {command} {
    variable file
    if {![file isfile $file]} {
        error "$command: no sizes file $file (make sizing writes it)"
    }
    set chan [open $file]
    set text [read $chan]
    close $chan
    if {[catch {json::json2dict $text} data] || [catch {dict size $data}]} {
        error "$command: $file does not parse as JSON"
    }
    return $data
}

# Give the value at KEYS, such as {sizes xn_w}
proc megro::sizes::get {command args} {
    variable file
    set value [read_all $command]
    set path {}
    foreach key $args {
        lappend path $key
        if {[catch {dict exists $value $key} found] || !$found} {
            error "$command: $file has no key [join $path .]"
        }
        set value [dict get $value $key]
    }
    return $value
}

# Give the size at KEYS, which must be a positive number
proc megro::sizes::number {command args} {
    variable file
    set value [get $command {*}$args]
    if {![string is double -strict $value] || $value <= 0} {
        error "$command: $file gives '$value' for [join $args .], not a positive size"
    }
    return $value
}
