# Runs every tests/*.test and exits non-zero on any failure

package require tcltest 2.5

set all_file [file normalize [info script]]
set here [file dirname $all_file]
tcltest::configure -testdir $here -singleproc 1 {*}$argv

# runAllTests sets no exit code. Every test file ends in cleanupTests, which
# calls the hook, and runAllTests calls it once more with the totals, so a
# file that stopped on an error is one that never reached the hook.
set finished_files 0
set totals {}
proc tcltest::cleanupTestsHook {} {
    variable numTests
    variable numTestFiles
    if {[file normalize [info script]] eq $::all_file} {
        set ::totals [list $numTests(Total) $numTests(Failed) $numTestFiles]
    } else {
        incr ::finished_files
    }
}

tcltest::runAllTests

if {[llength $totals] != 3} {
    puts stderr "all.tcl: no totals were reported"
    exit 1
}
lassign $totals total failed sourced
if {$total == 0} {
    puts stderr "all.tcl: no test ran"
    exit 1
}
if {$finished_files < $sourced} {
    puts stderr "all.tcl: [expr {$sourced - $finished_files}] test file(s) stopped on an error"
    exit 1
}
exit [expr {$failed > 0}]
