# =============================================================================
# all.tcl    runs every tests/*.test file
# =============================================================================

package require tcltest 2.5

set directory [file dirname [file normalize [info script]]]
tcltest::configure -testdir $directory {*}$argv

if {[llength [glob -nocomplain -directory $directory *.test]] == 0} {
    puts stderr "all.tcl: no test files in $directory"
    exit 1
}

# A test file that crashes prints no totals, so the run also fails when
# nothing was counted. The count is caught on its way, because cleanupTests
# clears it at the end of runAllTests.
set counted 0
trace add variable ::tcltest::numTests(Total) write {apply {args {
    set ::counted [expr {max($::counted, $::tcltest::numTests(Total))}]
}}}
set failed [tcltest::runAllTests]
if {$failed || $counted == 0} {
    exit 1
}
exit 0
