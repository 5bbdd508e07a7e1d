# Runs every wellsizer test file and ends with one "N passed, N failed" line

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
configure -testdir $here -singleproc 1 -tmpdir [file join [file dirname [file dirname $here]] build tests tmp]
file mkdir [configure -tmpdir]
configure {*}$argv

# The last call, from runAllTests itself, holds the totals of every file
proc tcltest::cleanupTestsHook {} {
    array set ::totals [array get tcltest::numTests]
}
array set totals {Total 0 Passed 0 Skipped 0 Failed 0}

# A test file that stops with an error counts as one failure, since its
# remaining tests never ran
set broken [runAllTests]
set failed [expr {max($totals(Failed), $broken)}]
puts "$totals(Passed) passed, $failed failed, $totals(Skipped) skipped"
exit [expr {$broken || $failed > 0 || $totals(Total) == 0}]
