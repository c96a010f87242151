# megro: exit code of megro/run.tcl

package require tcltest
namespace import -force ::tcltest::test

# Runs megro/run.tcl on SCRIPT (unset when empty) with a fresh build folder FOLDER under
# build/tcltest. Returns {exit-code output build-folder}.
proc megrotest::run_entry {script folder} {
    set build [file join $megrotest::scratch $folder]
    file delete -force $build
    file mkdir $build
    set setenv [list MEGRO_BUILD $build]
    set unsetenv {}
    if {$script eq ""} {
        lappend unsetenv MEGRO_SCRIPT
    } else {
        lappend setenv MEGRO_SCRIPT $script
    }
    lassign [run_magic $setenv $unsetenv "" megro/run.tcl] code output
    return [list $code $output $build]
}

# "ok" when CODE is non-zero (a signal counts as a crash, not as a refusal), else the output.
proc megrotest::failed_cleanly {code output} {
    if {[string is integer -strict $code] && $code != 0} {return ok}
    return "exit code $code; output ends:\n[tail_of $output]"
}

test exit-bad-device {a script with an unknown device exits non-zero and leaves no file} -body {
    lassign [megrotest::run_entry tests/cases/bad_device.tcl exit_bad_device] code output build
    set result [megrotest::failed_cleanly $code $output]
    set left [megrotest::files_under $build]
    if {[llength $left]} {
        set result "files left: [join $left {, }]; $result"
    }
    set result
} -result ok

test exit-bad-device-message {run.tcl prints the error of the failing script} -body {
    lassign [megrotest::run_entry tests/cases/bad_device.tcl exit_bad_device_message] \
        code output build
    if {[regexp {megro::pair: [^\n]*nokit} $output]} {
        set result ok
    } else {
        set result "no 'megro::pair: ... nokit' in the output, which ends:\n[megrotest::tail_of $output]"
    }
} -result ok

test exit-unknown-command {a script calling an unknown command exits non-zero} -body {
    lassign [megrotest::run_entry tests/cases/unknown_command.tcl exit_unknown_command] \
        code output build
    megrotest::failed_cleanly $code $output
} -result ok

test exit-missing-script {a MEGRO_SCRIPT naming no file exits non-zero} -body {
    lassign [megrotest::run_entry tests/cases/no_such_case.tcl exit_missing_script] \
        code output build
    megrotest::failed_cleanly $code $output
} -result ok

test exit-no-script {MEGRO_SCRIPT unset exits non-zero} -body {
    lassign [megrotest::run_entry "" exit_no_script] code output build
    megrotest::failed_cleanly $code $output
} -result ok

test exit-pair-and-ring {a script making a pair and its ring exits 0 and writes its files} -body {
    lassign [megrotest::run_entry tests/cases/pair_and_ring.tcl exit_pair_and_ring] \
        code output build
    set made [megrotest::outputs_made $build case_pair]
    if {$code eq "0" && $made eq "ok"} {
        set result ok
    } else {
        set result "exit code $code; $made; output ends:\n[megrotest::tail_of $output]"
    }
} -result ok

::tcltest::cleanupTests
