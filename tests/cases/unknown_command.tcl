# megro: a case for the Magic entry point megro/run.tcl that must fail (exit non-zero):
# a call to a command that does not exist.
package require megro
megro::no_such_command case_unknown_command -dev nfet_01v8_lvt -w 1 -l 0.5
