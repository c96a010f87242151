# megro xschem set-up

# Stop here without PDK_ROOT, since every device symbol comes from the kit.
if {![info exists env(PDK_ROOT)] || ![file isdir $env(PDK_ROOT)/sky130A/libs.tech/xschem]} {
  puts stderr "Error: no sky130A xschem library under PDK_ROOT"
}

# search path: xschem's own devices, the kit's symbols, this folder
set XSCHEM_LIBRARY_PATH {}
append XSCHEM_LIBRARY_PATH :${XSCHEM_SHAREDIR}/xschem_library/devices
if {[info exists env(PDK_ROOT)]} {
  append XSCHEM_LIBRARY_PATH :$env(PDK_ROOT)/sky130A/libs.tech/xschem
}
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

set netlist_type spice
set spiceprefix 1
