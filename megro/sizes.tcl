# megro sizes from the study

namespace eval megro::sizes {
    variable file [expr {[info exists ::env(MEGRO_SIZES)] && $::env(MEGRO_SIZES) ne ""
                         ? [file normalize $::env(MEGRO_SIZES)]
                         : [file join [file dirname $::megro::here] sizing sizes.json]}]
    variable passed {}
}

# Read the sizes file whole, after the study's own check of it; COMMAND names the caller in an error
proc megro::sizes::read_all {command} {
    variable file
    variable passed
    if {![file isfile $file]} {
        error "$command: no sizes file $file (make sizing writes it)"
    }
    if {[catch {open $file rb} chan]} {
        error "$command: $file cannot be read: $chan"
    }
    set text [read $chan]
    close $chan

    # Run the check once for each content, from the project's root where python finds sizing
    if {$passed ne [list $file $text]} {
        set root [file dirname $::megro::here]
        set here [pwd]
        cd $root
        set failed [catch {exec python3 -m sizing.sizes check $file 2>@1} output]
        cd $here
        if {$failed} {
            error "$command: [string trim $output]"
        }
        set passed [list $file $text]
    }
    return [json::json2dict [encoding convertfrom utf-8 $text]]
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

# The study's input pair folded into one row: the first row of its pattern, the fingers as
# many times wider as the pattern has rows, so that each device keeps its width
proc megro::sizes::input_row {command} {
    set pattern [get $command pair_p pattern]
    set rows [split $pattern /]
    set w [expr {[number $command sizes in_w] * [llength $rows]}]
    return [dict create dev [get $command pair_p dev] w [megro::output::number $w] l [number $command sizes in_l] \
                pattern [lindex $rows 0] dummies [get $command pair_p dummies]]
}
