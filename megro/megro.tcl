# megro package

namespace eval megro {
    variable here [file dirname [file normalize [info script]]]
    variable build [expr {[info exists ::env(MEGRO_BUILD)] && $::env(MEGRO_BUILD) ne ""
                          ? [file normalize $::env(MEGRO_BUILD)] : [file join [pwd] build]}]
    namespace export pair mirror xlatch guardring device block gds
}

source [file join $megro::here rules.tcl]
source [file join $megro::here devices.tcl]
source [file join $megro::here sizes.tcl]
source [file join $megro::here draw.tcl]
source [file join $megro::here output.tcl]
source [file join $megro::here rows.tcl]
source [file join $megro::here pair.tcl]
source [file join $megro::here mirror.tcl]
source [file join $megro::here xlatch.tcl]
source [file join $megro::here guardring.tcl]
source [file join $megro::here device.tcl]
source [file join $megro::here block.tcl]

# Parse "-key value" pairs against a dict of defaults. A key whose default is the empty
# string must be given; its value is checked by the command.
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

proc megro::check_name {command name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "$command: cell name '$name' must be a letter followed by letters, digits or _"
    }
}

# A length in um: a number on the 5 nm grid, from LEAST up to MOST when MOST is given.
proc megro::check_length {command option value least why {most {}} {why_most {}}} {
    if {![string is double -strict $value]} {
        error "$command: -$option '$value' is not a number"
    }
    set steps [expr {$value / $rules::grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$command: -$option $value is off the $rules::grid um grid"
    }
    if {$value < $least - 1e-9} {
        error "$command: -$option $value is under the least [output::number $least] um ($why)"
    }
    if {$most ne {} && $value > $most + 1e-9} {
        error "$command: -$option $value is over the greatest [output::number $most] um ($why_most)"
    }
}

package provide megro 0.1
