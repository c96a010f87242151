# megro: Matched Element Generators for Read-Out.
# Magic Tcl package of matched SKY130 layout primitives. Each command parses its
# options into a dict, checks them (a clear error and no file on a bad one), then draws.

namespace eval megro {
    variable here [file dirname [file normalize [info script]]]
    # Output root: build/ under the folder Magic was started in, or $MEGRO_BUILD.
    variable build [expr {[info exists ::env(MEGRO_BUILD)] && $::env(MEGRO_BUILD) ne ""
                          ? [file normalize $::env(MEGRO_BUILD)] : [file join [pwd] build]}]
    namespace export pair guardring gds
}

source [file join $megro::here rules.tcl]
source [file join $megro::here devices.tcl]
source [file join $megro::here draw.tcl]
source [file join $megro::here output.tcl]
source [file join $megro::here pair.tcl]
source [file join $megro::here guardring.tcl]

# Parse "-key value" pairs against a dict of defaults; a key whose default is the
# empty string is required (it must be given; a given value is checked by the command).
# Returns the dict of values.
proc megro::options {command defaults arguments} {
    if {[llength $arguments] % 2} {
        error "$command: options come in pairs (-name value): $arguments"
    }
    set values $defaults
    set given {}
    foreach {key value} $arguments {
        set name [string range $key 1 end]
        if {[string index $key 0] ne "-" || ![dict exists $defaults $name]} {
            error "$command: unknown option '$key'; options are -[join [dict keys $defaults] {, -}]"
        }
        dict set values $name $value
        lappend given $name
    }
    dict for {name value} $defaults {
        if {$value eq "" && $name ni $given} {
            error "$command: option -$name is required"
        }
    }
    return $values
}

# A cell name Magic, SPICE and the file system all accept.
proc megro::check_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name '$name' must be a letter followed by letters, digits or _"
    }
}

# A length in um: a number, on the 5 nm grid, not under a least value.
proc megro::check_length {command option value least why} {
    if {![string is double -strict $value]} {
        error "$command: -$option '$value' is not a number"
    }
    set steps [expr {$value / $rules::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$command: -$option $value is off the $rules::grid um grid"
    }
    if {$value < $least - 1e-9} {
        error "$command: -$option $value is under the least $least um ($why)"
    }
}

package provide megro 0.1
