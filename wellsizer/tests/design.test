# The design-file reader and the sizes-file reader refuse anything but plain numbers

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set cases [file join $root tests cases pulsegen]
set work [file join $root build tests design]
file mkdir $work

# every choice of the block's cells, as wellsizer reads the file
set block_choices [lsort -unique [concat $pulsegen_core::choices $pulsegen_spike::choices]]

proc design {name args} {
    wellsizer::design::read [variant $::design_file [file join $::work $name.tcl] {*}$args] $::block_choices
}

test design-1.1 {the committed design file reads whole} -body {
    dict size [wellsizer::design::read $design_file $block_choices]
} -result [llength $block_choices]

test design-1.2 {a design file without a choice is refused} -body {
    design missing {^set coupling_ratio .*$} {}
} -returnCodes error -match glob -result {*no value for coupling_ratio*}

test design-1.3 {a garbled design file is refused with its line} -body {
    wellsizer::design::read [file join $cases design_garbled.tcl] $block_choices
} -returnCodes error -match glob -result {*design_garbled.tcl:2: inductor_turns is "\{2", not a positive number}

test design-1.4 {an unknown design choice is refused} -body {
    design unknown {^set coupling_ratio .*$} "&\nset tank_colour 3"
} -returnCodes error -match glob -result {*unknown design choice tank_colour*}

test design-1.5 {a choice that is no number is refused} -body {
    design word {^set tap_ratio .*$} {set tap_ratio four}
} -returnCodes error -match glob -result {*tap_ratio is "four"*}

test design-1.6 {a missing design file is refused} -body {
    wellsizer::design::read [file join $cases no_such_design.tcl] $block_choices
} -returnCodes error -match glob -result {*cannot read the design file*}

test design-1.7 {an endless loop is refused at once, not run} -body {
    design loop {^set tap_ratio .*$} "&\nwhile 1 {}"
} -returnCodes error -match glob -result {*loop.tcl:*: not a `set NAME NUMBER` line: while 1 \{\}}

test design-1.8 {NaN is refused} -body {
    design nan {^set tap_ratio .*$} {set tap_ratio NaN}
} -returnCodes error -match glob -result {*tap_ratio is "NaN"*}

test design-1.9 {Inf and an overflowing exponent are refused} -body {
    list [catch {design inf {^set tap_ratio .*$} {set tap_ratio Inf}}] \
        [catch {design overflow {^set tap_ratio .*$} {set tap_ratio 1e400}}]
} -result {1 1}

test design-1.10 {zero and a negative value are refused} -body {
    list [catch {design zero {^set supply .*$} {set supply 0}}] [catch {design negative {^set supply .*$} {set supply -1.5}}]
} -result {1 1}

test design-1.11 {a choice set twice is refused} -body {
    design twice {^set supply .*$} "&\nset supply 1.6"
} -returnCodes error -match glob -result {*supply is set twice*}

test design-1.12 {command substitution is refused, not run} -body {
    design substitution {^set supply .*$} {set supply [exec true]}
} -returnCodes error -match glob -result {*not a `set NAME NUMBER` line*}

test design-2.1 {a garbled sizes file is refused with its line} -body {
    wellsizer::sizes::read [file join $cases sizes_garbled.sizes]
} -returnCodes error -match glob -result {*sizes_garbled.sizes:3: not a `key number` line*}

test design-2.2 {a key given twice in a sizes file is refused} -body {
    wellsizer::sizes::read [file join $cases sizes_twice.sizes]
} -returnCodes error -match glob -result {*quench_l given twice*}

test design-2.3 {NaN and Inf in a sizes file are refused} -body {
    list [catch {wellsizer::sizes::read [variant $committed_sizes [file join $work nan.sizes] {^quench_l .*$} {quench_l NaN}]}] \
        [catch {wellsizer::sizes::read [variant $committed_sizes [file join $work inf.sizes] {^quench_l .*$} {quench_l -Inf}]}]
} -result {1 1}

test design-2.4 {sizes::require names every missing key with its file} -body {
    wellsizer::sizes::require {a 1 c 2} {a b c d} sizes.file
} -returnCodes error -result {sizes: sizes.file has no b, d}

test design-2.5 {sizes::require refuses zero} -body {
    wellsizer::sizes::require {a 1 b 0} {a b} sizes.file
} -returnCodes error -result {sizes: sizes.file: b is 0, not a positive number}

# The stand-in spike's cut must end within the half period the clock allows:
# 200 MHz leaves 2.5 ns, so 2.44 ns with a 50 ps fall is taken, 2.46 ns not
foreach {number cut status} {3.1 2.46e-9 1 3.2 2.44e-9 0} {
    test design-$number "a spike cut at $cut s with its fall against half a clock period" -body {
        set design [design cut_$number {^set spike_cut .*$} "set spike_cut $cut"]
        list [catch {pulsegen_core::check_design $design cut.tcl} message] [string match {*spike_cut and spike_cut_fall*} $message]
    } -result [list $status $status]
}

cleanupTests
