# The core's budgets against hand calculations, the budget printer, and the
# fT sweep's peak on synthetic sweeps

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set fixed [wellsizer::sizes::read [file join $root tests cases pulsegen budgets.sizes]]
set limits [wellsizer::limits::read $limits_file]

# {figure bound sense} of each budget, rounded for comparison
proc figures {sizes} {
    lmap budget [pulsegen_core::budgets $sizes $::limits] {
        lassign $budget name figure bound sense
        list [format %.6g $figure] [format %.6g $bound] $sense
    }
}

# Core budgets

# The budget of a name, as {figure bound sense margin>=0}
proc budget {sizes pattern} {
    foreach budget [pulsegen_core::budgets $sizes $::limits] {
        lassign $budget name figure bound sense
        if {[string match $pattern $name]} {
            return [list [format %.6g $figure] [format %.6g $bound] $sense \
                [expr {[wellsizer::budget::margin $figure $bound $sense] >= 0}]]
        }
    }
    error "no budget matching $pattern"
}

# Hand figures from budgets.sizes: 2 x 4 mA at slow_hot_low, 8 x 3 mA, 0.4 mA
# against a third of 1.5 mA at slow_cold, Q 1 / (2 pi 6 GHz 1.5 nH 2.5 mS)
# = 7.074, share 5 / 7.5 mS, 5 and 7 GHz from the centre_frequency row,
# ln 50 x 1 kohm x (200 fF + 50 fF) = 0.978 ns against half of 5 ns
test budgets-1.1 {each budget's figure, bound and sense against a hand calculation} -body {
    figures $fixed
} -result [list {0.02 0.008 min} {0.02 0.024 max} {0.0004 0.0005 max} {7.07355 5 min} {0.666667 0.6 min} \
    {6e+09 5e+09 min} {6e+09 7e+09 max} [list [format %.6g [expr {log(50.0) * 1000 * 250e-15}]] 2.5e-09 max]]

test budgets-1.2 {the settling figure is 0.978 ns, not a femtosecond} -body {
    set figure [lindex [pulsegen_core::budgets $fixed $limits] 7 1]
    expr {abs($figure - 0.978e-9) < 0.001e-9}
} -result 1

# The quench resistor's share of 2.5 mS of other losses: 0.599 and 0.601
foreach {number share passes} {1.3 0.599 0 1.4 0.601 1} {
    test budgets-$number "a quench share of $share" -body {
        set quench [expr {$share * 0.0025 / (1.0 - $share)}]
        lindex [budget [dict merge $fixed [list quench_loss $quench]] "quench resistor's share*"] 3
    } -result $passes
}

test budgets-1.5 {the peak budget reads the greatest critical current, first or last} -body {
    list [budget [dict merge $fixed {critical_typical 0.009}] "peak spike current against twice*"] \
        [budget [dict merge $fixed {critical_fast_hot 0.009}] "peak spike current against twice*"]
} -result {{0.02 0.018 min 1} {0.02 0.018 min 1}}

test budgets-1.7 {the peak budget names the corner it read} -body {
    lindex [lsearch -inline -index 0 -glob [pulsegen_core::budgets [dict merge $fixed {critical_fast_hot 0.009}] $limits] \
        "peak spike current against twice*"] 0
} -result {peak spike current against twice the critical current at fast_hot}

test budgets-1.8 {the rest current against a third of the least critical current, first or last} -body {
    list [budget [dict merge $fixed {critical_typical 0.0011}] "rest current*"] \
        [budget [dict merge $fixed {critical_fast_hot 0.0011}] "rest current*"]
} -result {{0.0004 0.000366667 max 0} {0.0004 0.000366667 max 0}}

test budgets-1.9 {a rest current just under and just over a third of 1.5 mA} -body {
    list [lindex [budget [dict merge $fixed {spike_rest_current 0.000499}] "rest current*"] 3] \
        [lindex [budget [dict merge $fixed {spike_rest_current 0.000501}] "rest current*"] 3]
} -result {1 0}

# Q without the quench resistor at 4.99 and 5.01: the inductor's loss takes
# up what 1 / (2 pi 6 GHz 1.5 nH Q) leaves after the tap's and the base's
foreach {number q passes} {1.10 4.99 0 1.11 5.01 1} {
    test budgets-$number "a tank Q of $q without the quench resistor" -body {
        set other [expr {1.0 / (2.0 * acos(-1) * 6e9 * 1.5e-9 * $q)}]
        set sizes [dict merge $fixed [list inductor_loss [expr {$other - 0.0015}]]]
        list [lindex [budget $sizes "tank Q*"] 0] [lindex [budget $sizes "tank Q*"] 3]
    } -result [list $q $passes]
}

test budgets-1.6 {a missing limits row stops the budgets} -body {
    set renamed [variant $limits_file [file join $root build tests budgets.toml] {^name = "centre_frequency"$} {name = "frequency"}]
    pulsegen_core::budgets $fixed [wellsizer::limits::read $renamed]
} -returnCodes error -match glob -result {*no spec row "centre_frequency"*}

# Budget printer, just either side of each bound

test budgets-2.1 {a min budget just short of its bound stops the tool} -body {
    wellsizer::budget::check {{"peak" 0.999 1.0 min A}}
} -returnCodes error -match glob -result {*missed, nothing written: peak} -output *

test budgets-2.2 {a min budget just past its bound passes} -body {
    wellsizer::budget::check {{"peak" 1.001 1.0 min A}}
} -result {} -match glob -output *

test budgets-2.3 {a max budget just past its bound stops the tool} -body {
    wellsizer::budget::check {{"settling" 2.501e-9 2.5e-9 max s}}
} -returnCodes error -match glob -result {*nothing written: settling} -output *

test budgets-2.4 {a max budget just inside its bound passes} -body {
    wellsizer::budget::check {{"settling" 2.499e-9 2.5e-9 max s}}
} -result {} -match glob -output *

test budgets-2.5 {every missed budget is named, the first} -body {
    wellsizer::budget::check {{"first" 0.5 1.0 min A} {"second" 2.0 1.0 min A}}
} -returnCodes error -match glob -result {*nothing written: first} -output *

test budgets-2.6 {every missed budget is named, the last} -body {
    wellsizer::budget::check {{"first" 2.0 1.0 min A} {"second" 0.5 1.0 min A}}
} -returnCodes error -match glob -result {*nothing written: second} -output *

test budgets-2.7 {two missed budgets are both named, after all are printed} -body {
    wellsizer::budget::check {{"first" 0.5 1.0 min A} {"middle" 2.0 1.0 min A} {"last" 3.0 1.0 max A}}
} -returnCodes error -match glob -result {*nothing written: first; last} -output {*first*middle*last*}

test budgets-2.8 {the printed margin of a min and a max budget} -body {
    wellsizer::budget::check {{"low" 1.2 1.0 min A} {"high" 0.8 1.0 max A}}
} -match glob -output {*low*20.0%*high*25.0%*}

test budgets-2.9 {a figure that is no number stops the tool} -body {
    wellsizer::budget::check {{"peak" nan 1.0 min A}}
} -returnCodes error -match glob -result {*peak: figure nan*} -output *

# Peak of the fT sweep

# fT as a parabola in log current, peaking at peak amperes
proc parabola {currents peak} {
    lmap current $currents {expr {300e9 - 40e9 * log($current / $peak)**2}}
}

test budgets-3.1 {the peak of a parabola between points of an even log sweep is found exactly} -body {
    set currents [lmap power {0 1 2 3 4 5 6} {expr {1e-3 * 1.4**$power}}]
    lassign [wellsizer::devices::peak_ft $currents [parabola $currents 2.6e-3]] current peak
    list [format %.6g $current] [format %.6g $peak]
} -result [list 0.0026 [format %.6g [lindex [parabola {2.744e-3} 2.6e-3] 0]]]

test budgets-3.2 {the peak on the kit sweep's own currents is found within 2 %} -body {
    set currents $wellsizer::devices::ft_currents
    lassign [wellsizer::devices::peak_ft $currents [parabola $currents 2.56e-3]] current
    expr {[ratio $current 2.56e-3] < 0.02}
} -result 1

test budgets-3.3 {a sweep that peaks at its first point is refused} -body {
    set currents $wellsizer::devices::ft_currents
    wellsizer::devices::peak_ft $currents [parabola $currents 0.1e-3]
} -returnCodes error -match glob -result {*peaks at its end (0.4 mA)*}

test budgets-3.4 {a sweep that peaks at its last point is refused} -body {
    set currents $wellsizer::devices::ft_currents
    wellsizer::devices::peak_ft $currents [parabola $currents 50e-3]
} -returnCodes error -match glob -result {*peaks at its end (10 mA)*}

test budgets-3.5 {the sweep's values are read from ngspice's output in current order} -body {
    set output {}
    for {set number [llength $wellsizer::devices::ft_currents]} {$number >= 1} {incr number -1} {
        append output "ft$number = ${number}e9\n"
    }
    wellsizer::devices::ft_sweep $output test
} -result {1e9 2e9 3e9 4e9 5e9 6e9 7e9 8e9 9e9 10e9 11e9 12e9}

test budgets-3.6 {an output missing one point of the sweep is refused} -body {
    set output {}
    for {set number 1} {$number <= [llength $wellsizer::devices::ft_currents]} {incr number} {
        if {$number != 5} {
            append output "ft$number = 1e11\n"
        }
    }
    wellsizer::devices::ft_sweep $output test
} -returnCodes error -match glob -result {*no value for ft5*}

test budgets-3.7 {the pair's Nx is the smallest that keeps each emitter at its peak-fT current} -body {
    list [pulsegen_core::pair_size {pair_current 16e-3} 2.564e-3] [pulsegen_core::pair_size {pair_current 16e-3} 2e-3] \
        [pulsegen_core::pair_size {pair_current 16e-3} 1.99e-3]
} -result {7 8 9}

test budgets-3.8 {an Nx above the kit's largest is refused} -body {
    pulsegen_core::pair_size {pair_current 16e-3} 1.5e-3
} -returnCodes error -match glob -result {*needs npn13G2 Nx = 11, above the kit's 10*}

cleanupTests
