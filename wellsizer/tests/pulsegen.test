# Sizing of the oscillator core against second simulations and hand figures

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach name {limits spice inductor xschem sizes} {
    source [file join $root wellsizer lib $name.tcl]
}
source [file join $root blocks pulsegen pulsegen_core.tcl]
set cases [file join $root tests cases pulsegen]
set work [file join $root build tests pulsegen]
file mkdir $work

set limits_file [file join $root signoff pulsegen.limits.toml]
set sizes_file [file join $root blocks pulsegen pulsegen_core.sizes]
set model_file [file join $root blocks pulsegen pulsegen_core_inductor3.lib]
set netlist_file [file join $root build pulsegen pulsegen_core.spice]

proc ratio {a b} {
    return [expr {abs(double($a) / $b - 1.0)}]
}

# The core's devices at the top level of a deck, so the bench reaches CP and CN
proc flat_core {} {
    set channel [open $::netlist_file]
    set text [read $channel]
    close $channel
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        if {[string match -nocase ".subckt pulsegen_core *" $line]} {
            set inside 1
        } elseif {[string match -nocase ".ends*" $line]} {
            set inside 0
        } elseif {$inside && ![string match "\\**" $line]} {
            lappend lines $line
        }
    }
    if {![llength $lines]} {
        error "no pulsegen_core in $::netlist_file"
    }
    return [join $lines \n]
}

proc bench {corner body} {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set supply [dict get $sizes supply]
    return "* wellsizer test bench
[wellsizer::spice::corner_lines $corner]
.include $::model_file
[flat_core]
VGND VSS 0 0
VSUP VREG 0 $supply
VBP BIASP 0 $supply
VBN BIASN 0 $supply
RLP OUTP 0 [dict get $sizes load_resistance]
RLN OUTN 0 [dict get $sizes load_resistance]
$body
.end"
}

proc typical {} {
    wellsizer::limits::corner [wellsizer::limits::read $::limits_file] typical
}

# Design file and sizes file readers

# The committed design file with one line changed by a regsub
proc design_variant {name pattern replacement} {
    set channel [open [file join $::root blocks pulsegen design.tcl]]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "design.tcl has no line matching $pattern"
    }
    set path [file join $::work $name.tcl]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

test pulsegen-1.1 {a design file without a choice is refused} -body {
    wellsizer::pulsegen::design [design_variant missing {^set coupling_ratio .*$} {}]
} -returnCodes error -match glob -result {*no value for coupling_ratio*}

test pulsegen-1.2 {a garbled design file is refused} -body {
    wellsizer::pulsegen::design [file join $::cases design_garbled.tcl]
} -returnCodes error -match glob -result {*design_garbled.tcl:*}

test pulsegen-1.3 {an unknown design choice is refused} -body {
    wellsizer::pulsegen::design [design_variant unknown {^set coupling_ratio .*$} "&\nset tank_colour 3"]
} -returnCodes error -match glob -result {*unknown design choice tank_colour*}

test pulsegen-1.4 {a choice that is no number is refused} -body {
    wellsizer::pulsegen::design [design_variant word {^set tap_ratio .*$} {set tap_ratio four}]
} -returnCodes error -match glob -result {*tap_ratio is "four"*}

test pulsegen-1.5 {a missing design file is refused} -body {
    wellsizer::pulsegen::design [file join $::cases no_such_design.tcl]
} -returnCodes error -match glob -result {*cannot read the design file*}

test pulsegen-1.6 {a garbled sizes file is refused with its line} -body {
    wellsizer::sizes::read [file join $::cases sizes_garbled.sizes]
} -returnCodes error -match glob -result {*sizes_garbled.sizes:3: not a `key number` line*}

test pulsegen-1.7 {a key given twice in a sizes file is refused} -body {
    wellsizer::sizes::read [file join $::cases sizes_twice.sizes]
} -returnCodes error -match glob -result {*quench_l given twice*}

# Budget check just either side of each bound

test pulsegen-2.1 {a min budget just short of its bound stops the tool} -body {
    wellsizer::pulsegen::check {{"peak" 0.999 1.0 min A}}
} -returnCodes error -match glob -result {*budget missed, nothing written: peak*}

test pulsegen-2.2 {a min budget just past its bound passes} -body {
    wellsizer::pulsegen::check {{"peak" 1.001 1.0 min A}}
} -result {}

test pulsegen-2.3 {a max budget just past its bound stops the tool} -body {
    wellsizer::pulsegen::check {{"settling" 2.501e-9 2.5e-9 max s}}
} -returnCodes error -match glob -result {*nothing written: settling*}

test pulsegen-2.4 {a max budget just inside its bound passes} -body {
    wellsizer::pulsegen::check {{"settling" 2.499e-9 2.5e-9 max s}}
} -result {}

test pulsegen-2.5 {a missed budget is named when it comes first} -body {
    wellsizer::pulsegen::check {{"first" 0.5 1.0 min A} {"second" 2.0 1.0 min A}}
} -returnCodes error -match glob -result {*nothing written: first}

test pulsegen-2.6 {a missed budget is named when it comes last} -body {
    wellsizer::pulsegen::check {{"first" 2.0 1.0 min A} {"second" 0.5 1.0 min A}}
} -returnCodes error -match glob -result {*nothing written: second}

# Second simulations of the sized core (needs `make views`)

test pulsegen-3.1 {tank resonance from wellsizer against an AC run of the generated core netlist} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set deck [bench [typical] "ITAIL TAIL 0 dc [dict get $sizes tune_current]
IAC CN CP dc 0 ac 1
.control
set num_threads=1
ac lin 801 3e9 9e9
let z = mag(v(cp) - v(cn))
meas ac peak max z
print peak
.endc"]
    set output [wellsizer::spice::run [file join $::work resonance] $deck]
    regexp {peak\s+=\s+\S+\s+at=\s*(\S+)} $output -> simulated
    set predicted [dict get $sizes resonance]
    list [expr {[ratio $predicted $simulated] < 0.05}] [format "%.3f GHz against %.3f GHz" [expr {$predicted / 1e9}] [expr {$simulated / 1e9}]]
} -match glob -result {1 *}

test pulsegen-3.2 {load tap steps 50 ohm up to the designed tank resistance} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set frequency [dict get $sizes centre_frequency]
    set deck "* tap alone
CS A OUT [dict get $sizes tap_series_cap_farads]
CH OUT 0 [dict get $sizes tap_shunt_cap_farads]
RL OUT 0 [dict get $sizes load_resistance]
VIN A 0 dc 0 ac 1
.control
set num_threads=1
ac lin 1 $frequency $frequency
let parallel = 1 / real(-i(vin))
print parallel
.endc
.end"
    set values [wellsizer::spice::values [wellsizer::spice::run [file join $::work tap] $deck] parallel tap]
    set designed [expr {1.0 / (2.0 * [dict get $sizes tap_loss])}]
    expr {[ratio [dict get $values parallel] $designed] < 0.05}
} -result 1

test pulsegen-3.3 {inductor loss against an AC run of the model alone} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set frequency [dict get $sizes centre_frequency]
    set deck "* inductor model alone
.include $::model_file
XL LA 0 LB 0 inductor3
VIN LA LB dc 0 ac 1
.control
set num_threads=1
ac lin 1 $frequency $frequency
let admittance = -i(vin)
let loss = real(admittance)
print loss
.endc
.end"
    set values [wellsizer::spice::values [wellsizer::spice::run [file join $::work inductor] $deck] loss inductor]
    expr {[ratio [dict get $values loss] [dict get $sizes inductor_loss]] < 0.05}
} -result 1

test pulsegen-3.4 {held amplitude at the load against the tank's through the tap's divider, at every corner} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set omega [expr {2.0 * acos(-1) * [dict get $sizes centre_frequency]}]
    set load [dict get $sizes load_resistance]
    set shunt [expr {$omega * [dict get $sizes tap_shunt_cap_farads]}]
    set series [expr {-1.0 / ($omega * [dict get $sizes tap_series_cap_farads])}]
    # load in parallel with the shunt capacitor, then the divider with the series one
    set real [expr {$load / (1.0 + ($load * $shunt)**2)}]
    set imaginary [expr {-($load**2) * $shunt / (1.0 + ($load * $shunt)**2)}]
    set divider [expr {hypot($real, $imaginary) / hypot($real, $imaginary + $series)}]
    set errors {}
    foreach corner {typical slow_hot_low fast_cold_high} {
        set simulated [expr {[dict get $sizes held_$corner] / [dict get $sizes held_tank_$corner]}]
        lappend errors [expr {[ratio $simulated $divider] < 0.10}]
    }
    set errors
} -result {1 1 1}

test pulsegen-3.5 {base network settling against a transient of the core with BIASP stepped} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set supply [dict get $sizes supply]
    set deck [bench [typical] "ITAIL TAIL 0 dc 0.3m
VSTEP BIASP VREG pulse(0 30m 1n 1p 1p 100n 200n)
.control
set num_threads=1
tran 1p 12n
let offset = v(bp) - v(bn)
meas tran settled find offset at=11n
meas tran reached when offset=\{0.98 * settled\} rise=1
let settle = reached - 1n
print settle
.endc"]
    set deck [string map [list "VBP BIASP 0 $supply\n" ""] $deck]
    set values [wellsizer::spice::values [wellsizer::spice::run [file join $::work settle] $deck] settle settle]
    set predicted [expr {log(50.0) * [dict get $sizes base_res_ohms] * ([dict get $sizes cross_cap_farads] + [dict get $sizes device_base_cap])}]
    list [expr {[ratio [dict get $values settle] $predicted] < 0.25}] [dict get $values settle] $predicted
} -match glob -result {1 *}

# Critical current: just above it the tank grows, just below it dies out (design-review finding 1)

proc envelope {name current} {
    set deck [bench [typical] "ITAIL TAIL 0 dc $current
IKICK 0 OUTP pulse(0 50u 0.2n 20p 20p 100p 1)
.control
set num_threads=1
option interp
tran 2p 30n
let tank = v(cp) - v(cn)
meas tran early pp tank from=5n to=6n
meas tran late pp tank from=28n to=29n
print early late
.endc"]
    wellsizer::spice::values [wellsizer::spice::run [file join $::work $name] $deck] {early late} $name
}

test pulsegen-4.1 {five percent above the reported critical current the oscillation grows} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set values [envelope above [expr {1.05 * [dict get $sizes critical_typical]}]]
    expr {[dict get $values late] > 2.0 * [dict get $values early]}
} -result 1

test pulsegen-4.2 {five percent below the reported critical current the oscillation dies out} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set values [envelope below [expr {0.95 * [dict get $sizes critical_typical]}]]
    expr {[dict get $values late] < 0.5 * [dict get $values early]}
} -result 1

# Peak spike current against twice the hot corner's critical current, through the whole command

proc size_with_peak {name peak} {
    set design [design_variant $name {^set spike_peak_current .*$} "set spike_peak_current $peak"]
    set out [file join $::work $name.sizes]
    file delete $out
    set status [catch {exec tclsh [file join $::root wellsizer wellsizer] size pulsegen -design $design \
        -limits $::limits_file -sizes $out -work [file join $::work $name] 2>@1} output]
    return [list $status [file exists $out] $output]
}

test pulsegen-5.1 {a peak just below twice the hot critical current is refused and nothing is written} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set hot [dict get [wellsizer::limits::hot [wellsizer::limits::read $::limits_file]] name]
    lassign [size_with_peak low [expr {0.99 * 2.0 * [dict get $sizes critical_$hot]}]] status written output
    list $status $written [regexp {budget missed, nothing written: peak spike current} $output]
} -result {1 0 1}

test pulsegen-5.2 {a peak just above twice the hot critical current is accepted} -body {
    set sizes [wellsizer::sizes::read $::sizes_file]
    set hot [dict get [wellsizer::limits::hot [wellsizer::limits::read $::limits_file]] name]
    lassign [size_with_peak high [expr {1.01 * 2.0 * [dict get $sizes critical_$hot]}]] status written output
    list $status $written
} -result {0 1}

cleanupTests
