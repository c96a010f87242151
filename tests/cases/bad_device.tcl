# megro: a case for the Magic entry point megro/run.tcl that must fail (exit non-zero) and
# write nothing: a pair of an unknown device.
package require megro
megro::pair case_bad_device -dev nokit -w 1 -l 0.5 -pattern ABBA -dummies 1
