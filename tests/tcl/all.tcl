# megro Tcl test runner

# Magic exits 0 after a Tcl error, so every step runs inside catch and the exit code is set
# here: 0 only when tests ran and every one passed.
namespace eval megrotest {
    variable scratch ""        ;# build/tcltest under the project's root
    variable fileErrors {}     ;# test files whose sourcing stopped on an error
    variable runnerErrors {}   ;# errors of the runner itself
    variable magic ""          ;# the magic start-up script, for child processes
}

# ---------------------------------------------------------------------------
# Helpers shared by the .test files
# ---------------------------------------------------------------------------

# Every regular file under DIR, recursively, sorted.
proc megrotest::files_under {dir} {
    set found {}
    foreach path [glob -nocomplain -directory $dir *] {
        if {[file isdirectory $path]} {
            lappend found {*}[files_under $path]
        } elseif {[file isfile $path]} {
            lappend found $path
        }
    }
    return [lsort $found]
}

# The three outputs of a megro command for cell NAME under build folder DIR.
proc megrotest::outputs {dir name} {
    return [list [file join $dir mag $name.mag] [file join $dir spice $name.spice] \
        [file join $dir mag $name.json]]
}

# "ok" when the three outputs of NAME exist and are not empty, else what is missing.
proc megrotest::outputs_made {dir name} {
    set missing {}
    foreach path [outputs $dir $name] {
        if {![file isfile $path]} {
            lappend missing "[file tail $path] not written"
        } elseif {[file size $path] == 0} {
            lappend missing "[file tail $path] empty"
        }
    }
    if {[llength $missing]} {return [join $missing "; "]}
    return ok
}

# Runs SCRIPT (a megro command) at global level, which must fail. Returns "ok" when it raised a
# Tcl error whose message matches every regular expression in PATTERNS (case-insensitive) and
# no file under ::megro::build was written or changed; else says what went wrong.
# Every file's time is first set to an old fixed value, so that any rewrite shows.
proc megrotest::refused {script patterns} {
    set build $::megro::build
    set old 1000000000
    foreach path [files_under $build] {file mtime $path $old}
    set before {}
    foreach path [files_under $build] {
        lappend before $path [list [file size $path] [file mtime $path]]
    }
    set failed [catch {uplevel #0 $script} message]
    set after {}
    foreach path [files_under $build] {
        lappend after $path [list [file size $path] [file mtime $path]]
    }
    set problems {}
    if {!$failed} {
        lappend problems "accepted, returned '$message'"
    } else {
        foreach pattern $patterns {
            if {![regexp -nocase -- $pattern $message]} {
                lappend problems "message '$message' does not match /$pattern/"
            }
        }
    }
    foreach {path stat} $after {
        if {![dict exists $before $path]} {
            lappend problems "wrote [file tail $path]"
        } elseif {[dict get $before $path] ne $stat} {
            lappend problems "rewrote [file tail $path]"
        }
    }
    if {[llength $problems]} {return [join $problems "; "]}
    return ok
}

# The first lines of the error trace in OPTIONS (from catch), for a failing result.
proc megrotest::error_trace {options {count 8}} {
    if {![dict exists $options -errorinfo]} {return ""}
    return [join [lrange [split [dict get $options -errorinfo] \n] 0 [expr {$count - 1}]] \n]
}

# Runs SCRIPT at global level, which must succeed, then checks the three outputs of NAME.
proc megrotest::accepted {script name} {
    if {[catch {uplevel #0 $script} message options]} {
        return "refused: $message\n[error_trace $options]"
    }
    return [outputs_made $::megro::build $name]
}

# Makes the pair NAME, then runs the ring SCRIPT on it, which must succeed and rewrite all three
# outputs (their times are first set to an old fixed value).
proc megrotest::ring_accepted {pairScript script name} {
    set made [accepted $pairScript $name]
    if {$made ne "ok"} {return "pair not made: $made"}
    set old 1000000000
    foreach path [outputs $::megro::build $name] {file mtime $path $old}
    if {[catch {uplevel #0 $script} message options]} {
        return "refused: $message\n[error_trace $options]"
    }
    set problems {}
    foreach path [outputs $::megro::build $name] {
        if {![file isfile $path]} {
            lappend problems "[file tail $path] gone"
        } elseif {[file mtime $path] == $old} {
            lappend problems "[file tail $path] not rewritten by the ring"
        }
    }
    if {[llength $problems]} {return [join $problems "; "]}
    return ok
}

# Runs magic -dnull -noconsole ARGS as a child process in the project's root, with the
# environment changed by SETENV (name value ...) and UNSETENV (names), and INPUT on its standard
# input (/dev/null when empty). Returns {exit-code output}; a child killed by a signal gives
# the exit code "killed SIGNAL".
proc megrotest::run_magic {setenv unsetenv input args} {
    variable magic
    if {$magic eq ""} {error "magic not found on PATH"}
    set saved {}
    foreach name [concat [dict keys $setenv] $unsetenv] {
        if {[info exists ::env($name)]} {
            lappend saved $name [list 1 $::env($name)]
        } else {
            lappend saved $name [list 0 {}]
        }
    }
    set command [list {*}$magic -dnull -noconsole {*}$args]
    if {$input eq ""} {
        lappend command </dev/null
    } else {
        lappend command << $input
    }
    lappend command 2>@1
    try {
        foreach name $unsetenv {unset -nocomplain ::env($name)}
        dict for {name value} $setenv {set ::env($name) $value}
        set code 0
        if {[catch {exec {*}$command} output options]} {
            set errorCode [dict get $options -errorcode]
            switch -- [lindex $errorCode 0] {
                CHILDSTATUS {set code [lindex $errorCode 2]}
                CHILDKILLED {set code "killed [lindex $errorCode 2]"}
                default {return -options $options $output}
            }
        }
    } finally {
        dict for {name state} $saved {
            lassign $state present value
            if {$present} {
                set ::env($name) $value
            } else {
                unset -nocomplain ::env($name)
            }
        }
    }
    return [list $code $output]
}

# The last COUNT lines of a child's output, for a failing result.
proc megrotest::tail_of {output {count 12}} {
    return [join [lrange [split [string trim $output] \n] end-[expr {$count - 1}] end] \n]
}

# ---------------------------------------------------------------------------
# The run
# ---------------------------------------------------------------------------

proc megrotest::main {} {
    variable scratch
    variable fileErrors
    variable runnerErrors
    variable magic

    foreach needed {.magicrc megro tests/tcl} {
        if {![file exists $needed]} {
            error "run from the project's root: ./$needed not found in [pwd]"
        }
    }
    set magic [auto_execok magic]

    # A fresh output folder; in-process tests write under build/tcltest/megro.
    set scratch [file join [pwd] build tcltest]
    file delete -force $scratch
    file mkdir [file join $scratch megro] [file join $scratch tcltest-tmp]
    set ::env(MEGRO_BUILD) [file join $scratch megro]

    # tcltest would read Magic's own arguments (-dnull ...) as its options.
    set ::argv {}
    set ::argc 0
    package require tcltest
    ::tcltest::configure -testdir [file join [pwd] tests tcl] \
        -tmpdir [file join $scratch tcltest-tmp] -verbose {pass body error} -singleproc 1

    if {[catch {package require megro} message]} {
        lappend runnerErrors "package require megro: $message"
    } else {
        set ::megro::build [file join $scratch megro]
    }

    # A test or the package calling exit or quit would end the run with code 0 before the
    # summary; while the test files run, both raise an error instead.
    rename ::exit ::megrotest::real_exit
    proc ::exit {args} {error "exit $args called during the tests"}
    rename ::quit ::megrotest::real_quit
    proc ::quit {args} {error "quit $args called during the tests"}

    set ::tcltest::testSingleFile false
    set testFiles [lsort [glob -nocomplain -directory [file join [pwd] tests tcl] *.test]]
    foreach path $testFiles {
        set tail [file tail $path]
        puts [::tcltest::outputChannel] "==== $tail"
        flush [::tcltest::outputChannel]
        incr ::tcltest::numTestFiles
        if {[catch {uplevel #0 [list source $path]} message]} {
            puts [::tcltest::outputChannel] "Test file error in $tail: $message"
            lappend fileErrors $tail
        }
    }

    rename ::exit {}
    rename ::megrotest::real_exit ::exit
    rename ::quit {}
    rename ::megrotest::real_quit ::quit

    if {[llength $testFiles] == 0} {
        lappend runnerErrors "no *.test file in tests/tcl"
    }

    # cleanupTests prints the summary and resets the counts, so read them first.
    array set counts [array get ::tcltest::numTests]
    ::tcltest::cleanupTests 1
    return [array get counts]
}

set megrotest_counts {Total 0 Passed 0 Skipped 0 Failed 0}
if {[catch {set megrotest_counts [megrotest::main]} megrotest_message]} {
    lappend megrotest::runnerErrors $megrotest_message
    # Put exit back if the run stopped while it was replaced.
    if {[llength [info commands ::megrotest::real_exit]]} {
        catch {rename ::exit {}}
        rename ::megrotest::real_exit ::exit
    }
    if {[llength [info commands ::megrotest::real_quit]]} {
        catch {rename ::quit {}}
        rename ::megrotest::real_quit ::quit
    }
}
dict with megrotest_counts {
    foreach megrotest_error $megrotest::runnerErrors {
        puts "Runner error: $megrotest_error"
    }
    if {[llength $megrotest::fileErrors]} {
        puts "Test files stopped by an error: [join $megrotest::fileErrors {, }]"
    }
    if {$Total == 0} {
        puts "No test ran."
    }
    if {$Skipped > 0} {
        puts "$Skipped tests skipped, counted as failed."
    }
    set megrotest_failed [expr {$Total - $Passed + [llength $megrotest::fileErrors] \
        + [llength $megrotest::runnerErrors]}]
    puts "$Passed passed, $megrotest_failed failed"
    flush stdout
    if {$Total > 0 && $megrotest_failed == 0} {
        exit 0
    }
    exit 1
}
