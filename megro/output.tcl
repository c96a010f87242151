# megro cell output

package require json
package require json::write

namespace eval megro::output {
    variable manifests
    array set manifests {}
    variable bytes_max 51200
}

# cellname list exists gives the name or 0
proc megro::output::exists {name} {
    return [expr {[cellname list exists $name] ni {0 {}}}]
}

# A number for a manifest: rounded to the grid, without trailing zeros.
proc megro::output::number {value} {
    set text [format %.3f [expr {round($value / $::megro::rules::grid) * $::megro::rules::grid}]]
    set text [string trimright [string trimright $text 0] .]
    return [expr {$text in {"" "-" "-0"} ? 0 : $text}]
}

proc megro::output::numbers {values} {
    return [lmap value $values {number $value}]
}

# Start drawing cell NAME from empty, as the edit cell.
proc megro::output::begin {name} {
    if {[exists $name]} {
        if {![exists megro_scratch]} {cellname create megro_scratch}
        load megro_scratch
        cellname delete $name
    }
    cellname create $name
    load $name
    if {[exists megro_scratch]} {
        cellname delete megro_scratch
    }
    megro::draw::reset
}

# Drop a cell drawn in this session that will not be written.
proc megro::output::abandon {name} {
    variable manifests
    unset -nocomplain manifests($name)
    if {[exists $name]} {
        if {![exists megro_scratch]} {cellname create megro_scratch}
        load megro_scratch
        cellname delete $name
    }
}

# Make NAME the edit cell, from this session or from its files on disk; returns its manifest.
proc megro::output::open_cell {command name} {
    variable manifests
    if {[info exists manifests($name)] && [exists $name]} {
        load $name
        return $manifests($name)
    }
    set mag [file join $megro::build mag $name.mag]
    set manifest [file join $megro::build mag $name.json]
    if {![file exists $mag] || ![file exists $manifest]} {
        error "$command: no cell '$name': it was not made in this session and $mag with its manifest does not exist"
    }
    set chan [open $manifest]
    set text [read $chan]
    close $chan
    if {[catch {json::json2dict $text} data]} {
        error "$command: the manifest of '$name' does not parse: $data"
    }
    set old [pwd]
    cd [file dirname $mag]
    set failed [catch {load $name} why]
    cd $old
    if {$failed} {
        error "$command: cell '$name' does not load: $why"
    }
    set manifests($name) $data
    return $data
}

proc megro::output::write_text {path text} {
    file mkdir [file dirname $path]
    set chan [open $path w]
    puts -nonewline $chan $text
    close $chan
}

# Write the edit cell NAME, its SPICE text and its manifest (JSON text, kept in memory as
# the dict it parses to); refuse a file over the bound.
proc megro::output::finish {command name spice manifest} {
    variable manifests
    variable bytes_max
    set magdir [file join $megro::build mag]
    set spicefile [file join $megro::build spice $name.spice]
    if {[string length $spice] >= $bytes_max} {
        error "$command: the SPICE of '$name' would be [string length $spice] bytes, over the $bytes_max byte bound"
    }
    # save into a folder of its own first, so that a refused layout leaves the old files
    set staging [file join $magdir .staging]
    file delete -force $staging
    file mkdir $staging
    set old [pwd]
    cd $staging
    # Magic writes the "magscale 1 2" header, without which a reader takes the
    # 5 nm internal units for 10 nm lambda, only when snap is internal.
    set snap [snap list]
    set units [units list]
    units internal
    snap internal
    # a cell saved before and drawn on since (a ring added) takes the next timestamp
    # itself; left to Magic's batch mode it is written stale, with an error message
    set stamp [cellname timestamp $name]
    if {$stamp > 0} {
        cellname timestamp $name [expr {$stamp + 1}]
    }
    set failed [catch {save $name} why]
    snap $snap
    units {*}$units
    cd $old
    set staged [file join $staging $name.mag]
    if {$failed || ![file exists $staged]} {
        file delete -force $staging
        error "$command: saving '$name' failed: $why"
    }
    # A parent saved here names its subcells by the folder they were read from; they
    # stand beside it, so drop the folder and keep the cell free to move
    set chan [open $staged]
    set text [read $chan]
    close $chan
    set local [string map [list [file normalize $magdir] ""] $text]
    if {$local ne $text} {
        regsub -all -line {^(use \S+ +\S+) +$} $local {\1} local
        write_text $staged $local
    }
    set size [file size $staged]
    if {$size >= $bytes_max} {
        file delete -force $staging
        error "$command: the layout of '$name' would be $size bytes, over the $bytes_max byte bound"
    }
    file rename -force $staged [file join $magdir $name.mag]
    file delete -force $staging
    catch {cellname filepath $name $magdir}
    write_text $spicefile $spice
    write_text [file join $magdir $name.json] "$manifest\n"
    set manifests($name) [json::json2dict $manifest]
}

# Write cell NAME as GDS to $megro::build/gds/NAME.gds (a view for KLayout and the
# layout check; signoff judges the .mag, written as GDS by Magic in the same way).
proc megro::gds {name} {
    set command megro::gds
    megro::check_name $command $name
    megro::output::open_cell $command $name
    set dir [file join $megro::build gds]
    file mkdir $dir
    ::magic::gds write [file join $dir $name.gds]
    return [file join $dir $name.gds]
}
