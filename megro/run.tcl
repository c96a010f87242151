# megro entry point for Magic

# Exit 1 on any error: Magic itself exits 0 after a Tcl error and goes on reading stdin.
if {[catch {
    if {![info exists ::env(MEGRO_SCRIPT)] || $::env(MEGRO_SCRIPT) eq ""} {
        error "megro/run.tcl: set MEGRO_SCRIPT to the Tcl file to run"
    }
    package require megro
    source $::env(MEGRO_SCRIPT)
} why]} {
    puts stderr "megro: $why"
    puts stderr $::errorInfo
    exit 1
}
exit 0
