# ==========================================================================
# all.tcl  Runs every tcltest file of the project
# ==========================================================================

package require tcltest
namespace import ::tcltest::*

configure -testdir [file dirname [file normalize [info script]]] -singleproc 1
configure {*}$argv

# Exit non-zero on any failure, so make check fails with it
proc tcltest::cleanupTestsHook {} {
    variable numTests
    if {$numTests(Failed) > 0} {
        set ::failed 1
    }
}
set failed 0
runAllTests
if {$failed > 0} {
    puts stderr "tcltest: some tests failed"
    exit 1
}
