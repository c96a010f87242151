# megro: a case for the Magic entry point megro/run.tcl that must succeed (exit 0): a small
# pair and its ring.
package require megro
megro::pair case_pair -dev nfet_01v8_lvt -w 1 -l 0.5 -pattern ABBA -dummies 1
megro::guardring case_pair -type ptap -width 0.5
