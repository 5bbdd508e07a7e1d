# Budgets: each printed with its margin, and any missed one stops the tool

package require Tcl 8.6
package provide wellsizer::budget 0.1

namespace eval ::wellsizer::budget {}

proc ::wellsizer::budget::fail {message} {
    return -code error -errorcode {WELLSIZER BUDGET} "budget: $message"
}

# Sense min: the figure must reach the bound; max: it must stay below it
proc ::wellsizer::budget::margin {figure bound sense} {
    switch -- $sense {
        min {return [expr {double($figure) / $bound - 1.0}]}
        max {return [expr {double($bound) / $figure - 1.0}]}
    }
    fail "sense must be min or max, not \"$sense\""
}

proc ::wellsizer::budget::engineering {value unit} {
    set scales {G 1e9 M 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    foreach {prefix scale} $scales {
        if {abs($value) >= $scale * 0.9999} {
            return [format "%.4g %s%s" [expr {$value / $scale}] $prefix $unit]
        }
    }
    return [format "%.4g %s" $value $unit]
}

# budgets: {name figure bound sense unit} each. Every budget is printed
# before the missed ones are named together.
proc ::wellsizer::budget::check {budgets} {
    set missed {}
    puts [format "%-70s %12s %3s %12s %9s" budget figure "" bound margin]
    foreach budget $budgets {
        lassign $budget name figure bound sense unit
        if {![wellsizer::design::number $figure] || ![wellsizer::design::number $bound] || $figure <= 0 || $bound <= 0} {
            fail "$name: figure $figure and bound $bound must both be positive numbers"
        }
        set value [margin $figure $bound $sense]
        puts [format "%-70s %12s %3s %12s %8.1f%%" $name [engineering $figure $unit] \
            [expr {$sense eq "min" ? ">=" : "<="}] [engineering $bound $unit] [expr {100.0 * $value}]]
        if {$value < 0} {
            lappend missed $name
        }
    }
    if {[llength $missed]} {
        fail "missed, nothing written: [join $missed {; }]"
    }
}
