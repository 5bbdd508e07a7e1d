# Vectors against time, as ngspice's wrdata writes them with wr_vecnames and a samples trailer

package require Tcl 8.6
package provide wellsizer::waveform 0.1

namespace eval ::wellsizer::waveform {
    variable least 100
    variable tolerance 1e-3
}

proc ::wellsizer::waveform::fail {message} {
    return -code error -errorcode {WELLSIZER WAVEFORM} "waveform: $message"
}

# A header `time NAME ...`, lines of a time and one number for each name on
# a uniform time step, and a `samples N` trailer: {vector NAME start SECONDS
# step SECONDS values LIST columns {NAME LIST ...}}, where vector and values
# are the first column's
proc ::wellsizer::waveform::read {path} {
    variable least
    variable tolerance
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [::read $channel] \n]
    close $channel

    # header
    set fields [regexp -all -inline {\S+} [lindex $lines 0]]
    if {![llength $fields]} {
        fail "$path:1: no header line"
    }
    set names [lrange $fields 1 end]
    if {[llength $fields] < 2 || [lindex $fields 0] ne "time"
            || [llength [lsearch -all -not -regexp $names {^[A-Za-z_][^\s]*$}]]
            || [llength [lsort -unique $names]] != [llength $names]} {
        fail "$path:1: header is not `time NAME ...`: [lindex $lines 0]"
    }
    set vector [lindex $names 0]
    set width [llength $fields]
    if {$width == 2} {
        set expected "a time and a value"
        set garbled "not a pair of plain numbers"
    } else {
        set expected "a time and [expr {$width - 1}] values ([join $names {, }])"
        set garbled "not [expr {$width}] plain numbers"
    }

    # samples up to the trailer
    # Trailing blank lines are set aside first, so a file cut short is
    # reported as missing its trailer rather than as holding a blank sample.
    set end [llength $lines]
    while {$end > 1 && [string trim [lindex $lines $end-1]] eq ""} {
        incr end -1
    }
    set times {}
    set columns [lrepeat [llength $names] {}]
    set trailer 0
    set number 1
    foreach line [lrange $lines 1 $end-1] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[lindex $fields 0] eq "samples"} {
            set trailer $number
            break
        }
        if {![llength $fields]} {
            fail "$path:$number: blank line among the samples"
        }
        if {[llength $fields] != $width} {
            fail "$path:$number: expected $expected: $line"
        }
        foreach field $fields {
            if {![wellsizer::design::number $field]} {
                fail "$path:$number: $garbled: $line"
            }
        }
        set time [expr {double([lindex $fields 0])}]
        set count [llength $times]
        if {$count >= 1} {
            set step [expr {$time - [lindex $times end]}]
            if {$step <= 0.0} {
                fail "$path:$number: time [format %g $time] does not increase"
            }
            if {$count == 1} {
                set first $step
            } elseif {abs($step - $first) > $tolerance * $first} {
                fail "$path:$number: time step [format %g $step] differs from the first step [format %g $first]"
            }
        }
        lappend times $time
        set index 0
        foreach value [lrange $fields 1 end] {
            lset columns $index end+1 [expr {double($value)}]
            incr index
        }
    }
    set values [lindex $columns 0]

    # trailer, then blank lines only
    if {!$trailer} {
        fail "$path: no `samples N` line after the last sample, so the file may be cut short"
    }
    set line [lindex $lines $trailer-1]
    if {![regexp {^\s*samples\s+(0|[1-9][0-9]{0,8})\s*$} $line -> stated]} {
        fail "$path:$trailer: not a `samples N` line: $line"
    }
    if {$stated ne [llength $values]} {
        fail "$path:$trailer: trailer states $stated samples but the file holds [llength $values]"
    }
    set number $trailer
    foreach line [lrange $lines $trailer end] {
        incr number
        if {[string trim $line] ne ""} {
            fail "$path:$number: text after the `samples` line: $line"
        }
    }
    if {[llength $values] < $least} {
        fail "$path: [llength $values] samples, fewer than $least"
    }

    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ([llength $times] - 1)}]
    set named {}
    foreach name $names column $columns {
        dict set named $name $column
    }
    return [dict create vector $vector start $start step $step values $values columns $named]
}
