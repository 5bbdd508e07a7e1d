# Design-file reader and the number rule shared by the design and sizes files

package require Tcl 8.6
package provide wellsizer::design 0.1

namespace eval ::wellsizer::design {}

proc ::wellsizer::design::fail {message} {
    return -code error -errorcode {WELLSIZER DESIGN} "design: $message"
}

# A plain decimal that is finite: no hex, no padding, no NaN or Inf
proc ::wellsizer::design::number {text} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $text]} {
        return 0
    }
    return [expr {abs(double($text)) < 1e300}]
}

# Numbered lines of a text file, without blank lines and comments: {number text ...}
proc ::wellsizer::design::lines {path what} {
    if {![file readable $path]} {
        return -code error -errorcode {WELLSIZER FILE} "cannot read the $what $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set body [string trim $line]
        if {$body ne "" && [string index $body 0] ne "#"} {
            lappend lines $number $body
        }
    }
    return $lines
}

# The design file holds `set NAME NUMBER` lines and comments only. It is read
# as lines rather than run in an interpreter, because a loop with an empty
# body never reaches an interpreter's command limit.
proc ::wellsizer::design::read {path choices} {
    if {[catch {lines $path "design file"} lines]} {
        fail $lines
    }
    set design {}
    foreach {number body} $lines {
        if {![regexp {^set\s+([A-Za-z_][A-Za-z0-9_]*)\s+(\S+)$} $body -> name value]} {
            fail "$path:$number: not a `set NAME NUMBER` line: $body"
        }
        if {$name ni $choices} {
            fail "$path:$number: unknown design choice $name"
        }
        if {[dict exists $design $name]} {
            fail "$path:$number: $name is set twice"
        }
        if {![number $value] || $value <= 0} {
            fail "$path:$number: $name is \"$value\", not a positive number"
        }
        dict set design $name $value
    }
    foreach name $choices {
        if {![dict exists $design $name]} {
            fail "$path: no value for $name"
        }
    }
    return $design
}
