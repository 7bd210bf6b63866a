# Runs every tests/*.test; exits non-zero when any test fails
package require tcltest 2.5
namespace import tcltest::*
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] notchrx-tests-[pid]]
file mkdir $scratch
configure -testdir [file dirname [file normalize [info script]]] -tmpdir $scratch -singleproc 1 {*}$argv
set ::failed 0
proc tcltest::cleanupTestsHook {} {
    variable numTests
    incr ::failed $numTests(Failed)
}
runAllTests
file delete -force $scratch
exit [expr {$::failed > 0}]
