# megro: Magic start-up file for the project's root.
# Loads the sky130A technology and puts the megro package on auto_path,
# so that `magic -dnull -noconsole` then `package require megro` works here.
source $env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
lappend auto_path [file join [pwd] megro]
