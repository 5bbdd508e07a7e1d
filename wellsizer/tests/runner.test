# all.tcl fails a run in which a test file stops with an error or no test runs

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests runner]

# all.tcl on a folder holding the given test files: {exit-status summary-line}
proc runner {name files} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir $folder
    dict for {file text} $files {
        write_text [file join $folder $file] $text
    }
    set status [catch {exec [info nameofexecutable] [file join $::root wellsizer tests all.tcl] -testdir $folder 2>@1} output]
    if {![regexp -line {^\d+ passed, \d+ failed.*$} $output summary]} {
        set summary "no summary line"
    }
    return [list $status $summary]
}

set good "package require tcltest 2.5\nnamespace import ::tcltest::*\ntest good-1 {} -body {expr 1} -result 1\ncleanupTests\n"

test runner-1.1 {a passing test file passes} -body {
    runner good [dict create good.test $good]
} -result {0 {1 passed, 0 failed, 0 skipped}}

test runner-1.2 {a test file that stops with an error fails the run} -body {
    runner broken [dict create good.test $good broken.test "package require tcltest 2.5\ntest broken-1 \{"]
} -result {1 {1 passed, 1 failed, 0 skipped}}

test runner-1.3 {a failing test fails the run} -body {
    runner failing [dict create failing.test "package require tcltest 2.5\nnamespace import ::tcltest::*\ntest bad-1 {} -body {expr 1} -result 2\ncleanupTests\n"]
} -result {1 {0 passed, 1 failed, 0 skipped}}

test runner-1.4 {a folder with no test fails the run} -body {
    runner empty {}
} -result {1 {0 passed, 0 failed, 0 skipped}}

cleanupTests
