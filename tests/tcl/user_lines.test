# megro: the user's lines as typed

package require tcltest
namespace import -force ::tcltest::test

test user-lines-as-typed {package require, a pair and its ring, typed in the project's root} -body {
    set build [file join $megrotest::scratch user_lines]
    file delete -force $build
    file mkdir $build
    set typed [join {
        {package require megro}
        {megro::pair inpair -dev nfet_01v8_lvt -w 4 -l 0.5 -pattern ABBA -dummies 1}
        {megro::guardring inpair -type ptap -width 0.5}
        {quit -noprompt}
    } \n]\n

    # Type them into a child Magic without TCLLIBPATH, so that only the project's .magicrc can
    # put megro on auto_path
    lassign [megrotest::run_magic [list MEGRO_BUILD $build] {TCLLIBPATH} $typed] code output
    set made [megrotest::outputs_made $build inpair]
    if {$code eq "0" && $made eq "ok"} {
        set result ok
    } else {
        set result "exit code $code; $made; output ends:\n[megrotest::tail_of $output]"
    }
} -result ok

::tcltest::cleanupTests
