# Inductor model against the modified Wheeler expression

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root wellsizer lib inductor.tcl]

# Modified Wheeler, octagonal K1 = 2.25, K2 = 3.55 (Mohan et al., Section II)
proc wheeler {turns width space diameter} {
    set outer [expr {$diameter + 2.0 * $turns * $width + 2.0 * ($turns - 1) * $space}]
    set mean [expr {($outer + $diameter) / 2.0}]
    set fill [expr {($outer - $diameter) / ($outer + $diameter)}]
    return [expr {2.25 * 4e-7 * acos(-1) * $turns**2 * $mean / (1.0 + 3.55 * $fill)}]
}

proc ratio {a b} {
    return [expr {abs($a / $b - 1.0)}]
}

test inductor-1.1 {current sheet and Wheeler agree within 10 % at the first geometry} -body {
    set sheet [wellsizer::inductor::inductance 2 6e-6 2.1e-6 80e-6]
    expr {[ratio $sheet [wheeler 2 6e-6 2.1e-6 80e-6]] < 0.10}
} -result 1

test inductor-1.2 {the first geometry is near 0.69 nH} -body {
    format %.2f [expr {[wellsizer::inductor::inductance 2 6e-6 2.1e-6 80e-6] * 1e9}]
} -result 0.69

test inductor-1.3 {a wrong turn count is caught by the comparison} -body {
    set sheet [wellsizer::inductor::inductance 2 6e-6 2.1e-6 80e-6]
    expr {[ratio $sheet [wheeler 3 6e-6 2.1e-6 80e-6]] > 0.10}
} -result 1

test inductor-1.4 {a factor of two is caught by the comparison} -body {
    set sheet [wellsizer::inductor::inductance 2 6e-6 2.1e-6 80e-6]
    expr {[ratio [expr {2.0 * $sheet}] [wheeler 2 6e-6 2.1e-6 80e-6]] > 0.10}
} -result 1

test inductor-1.5 {agreement holds at a larger spiral} -body {
    set sheet [wellsizer::inductor::inductance 4 10e-6 2e-6 120e-6]
    expr {[ratio $sheet [wheeler 4 10e-6 2e-6 120e-6]] < 0.10}
} -result 1

# Series resistance: direct current value and the skin factor
test inductor-2.1 {direct resistance is sheet resistance times squares} -body {
    set loss [wellsizer::inductor::resistance 2 6e-6 2.1e-6 80e-6 6e9]
    set track [expr {2 * 8 * 94.1e-6 * tan(acos(-1) / 8)}]
    expr {[ratio [dict get $loss direct] [expr {0.011 * $track / 6e-6}]] < 0.01}
} -result 1

test inductor-2.2 {skin factor near one at low frequency, larger at 6 GHz} -body {
    set low [dict get [wellsizer::inductor::resistance 2 6e-6 2.1e-6 80e-6 1e5] skin_factor]
    set high [dict get [wellsizer::inductor::resistance 2 6e-6 2.1e-6 80e-6 6e9] skin_factor]
    list [expr {$low < 1.01}] [expr {$high > 2.0 && $high < 4.0}]
} -result {1 1}

test inductor-2.3 {resistance rises with temperature at the aluminium coefficient} -body {
    set cold [dict get [wellsizer::inductor::resistance 2 6e-6 2.1e-6 80e-6 6e9 -40] resistance]
    set hot [dict get [wellsizer::inductor::resistance 2 6e-6 2.1e-6 80e-6 6e9 85] resistance]
    format %.3f [expr {$hot / $cold}]
} -result [format %.3f [expr {(1 + 3.53e-3 * 58) / (1 - 3.53e-3 * 67)}]]

# Leads and underpass on TopMetal1 with TopVia2 arrays, worked out for the
# second core's spiral: two 45.1 um leads and a 24.37 um underpass at 6 um
# width are 19.09 squares of 18 mohm with a skin factor of 2.02 at 6 GHz,
# and four arrays of nine vias at 1.1 ohm each add 0.489 ohm
test inductor-2.4 {leads, underpass and vias against the worked value} -body {
    set loss [wellsizer::inductor::resistance 2 6e-6 2.1e-6 140e-6 6e9]
    format %.3f [dict get $loss lead_resistance]
} -result 1.184

test inductor-2.5 {the via arrays follow the PCell's count at a wider track} -body {
    dict get [wellsizer::inductor::leads 2 10e-6 2.1e-6] vias_per_array
} -result 25

test inductor-2.6 {the series resistance is the turns' and the leads' together} -body {
    set loss [wellsizer::inductor::resistance 2 6e-6 2.1e-6 140e-6 6e9]
    expr {[ratio [dict get $loss resistance] [expr {[dict get $loss turns_resistance] + [dict get $loss lead_resistance]}]] < 1e-9}
} -result 1

test inductor-2.7 {the leads scale with temperature as the turns do} -body {
    set cold [dict get [wellsizer::inductor::resistance 2 6e-6 2.1e-6 140e-6 6e9 -40] lead_resistance]
    set hot [dict get [wellsizer::inductor::resistance 2 6e-6 2.1e-6 140e-6 6e9 85] lead_resistance]
    format %.3f [expr {$hot / $cold}]
} -result [format %.3f [expr {(1 + 3.53e-3 * 58) / (1 - 3.53e-3 * 67)}]]

test inductor-3.1 {subcircuit keeps the differential inductance} -body {
    set model [wellsizer::inductor::model 2 6e-6 2.1e-6 80e-6 6e9]
    set text [wellsizer::inductor::subcircuit $model {wellsizer views pulsegen} {turns 2 width 6u space 2.1u diameter 80u frequency 6e9}]
    regexp {L1 LA n1 (\S+)} $text -> half
    regexp {K1 L1 L2 (\S+)} $text -> coupling
    expr {[ratio [expr {2.0 * $half * (1.0 + $coupling)}] [dict get $model inductance]] < 1e-4}
} -result 1

test inductor-3.2 {the model's first line names the command} -body {
    set model [wellsizer::inductor::model 2 6e-6 2.1e-6 80e-6 6e9]
    lindex [split [wellsizer::inductor::subcircuit $model {wellsizer views pulsegen} {turns 2 width 6u space 2.1u diameter 80u frequency 6e9}] \n] 0
} -result {* Generated by `wellsizer views pulsegen`; do not edit.}

cleanupTests
