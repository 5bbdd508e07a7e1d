# One vector against time, as ngspice's wrdata writes it with wr_vecnames and a samples trailer

package require Tcl 8.6
package provide wellsizer::waveform 0.1

namespace eval ::wellsizer::waveform {
    variable least 100
    variable tolerance 1e-3
}

proc ::wellsizer::waveform::fail {message} {
    return -code error -errorcode {WELLSIZER WAVEFORM} "waveform: $message"
}

# A header `time NAME`, lines of two numbers on a uniform time step and a
# `samples N` trailer: {vector NAME start SECONDS step SECONDS values LIST}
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
    if {[llength $fields] != 2 || [lindex $fields 0] ne "time"
            || ![regexp {^[A-Za-z_][^\s]*$} [lindex $fields 1]]} {
        fail "$path:1: header is not `time NAME`: [lindex $lines 0]"
    }
    set vector [lindex $fields 1]

    # samples up to the trailer
    # Trailing blank lines are set aside first, so a file cut short is
    # reported as missing its trailer rather than as holding a blank sample.
    set end [llength $lines]
    while {$end > 1 && [string trim [lindex $lines $end-1]] eq ""} {
        incr end -1
    }
    set times {}
    set values {}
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
        if {[llength $fields] != 2} {
            fail "$path:$number: expected a time and a value: $line"
        }
        lassign $fields time value
        if {![wellsizer::design::number $time] || ![wellsizer::design::number $value]} {
            fail "$path:$number: not a pair of plain numbers: $line"
        }
        set time [expr {double($time)}]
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
        lappend values [expr {double($value)}]
    }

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
    return [dict create vector $vector start $start step $step values $values]
}
