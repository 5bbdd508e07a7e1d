# Sizing of the oscillator core: a fresh run against second simulations and
# hand figures, runs that share a work folder, and refusals before any run

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests pulsegen]
file delete -force $work
file mkdir $work
set limits [wellsizer::limits::read $limits_file]

proc corner_names {} {
    lmap corner [pulsegen_core::corners $::limits] {dict get $corner name}
}

# The fresh sizing

# Every test below reads the sizes, views and run folders that `make
# signoff` wrote into build/fresh, and the netlists it wrote into
# build/pulsegen, rather than sizing the core again
set sizes_file [fresh_file pulsegen_core.sizes]
set model_file [fresh_file pulsegen_core_inductor3.lib]
set netlist_file [file join $root build pulsegen pulsegen_core.spice]

proc fresh {} {
    return [wellsizer::sizes::read $::sizes_file]
}

# The core's devices at the top level of a deck, so the bench reaches CP and CN
proc flat_core {} {
    set inside 0
    set lines {}
    foreach line [split [read_text $::netlist_file] \n] {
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
    set sizes [fresh]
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
    wellsizer::limits::corner $::limits typical
}

# A netlist left in build/pulsegen by an earlier `make` of other sizes would
# give every second simulation below the wrong core
test pulsegen-1.1 {the netlist read here carries the fresh sizes' quench resistor} -body {
    set sizes [fresh]
    if {![regexp -line {^XR1 CP CN VSS rppd w=(\S+) l=(\S+) } [read_text $netlist_file] -> width length]} {
        error "no quench resistor XR1 across CP and CN in $netlist_file"
    }
    list [expr {$width == [dict get $sizes quench_w]}] [expr {$length == [dict get $sizes quench_l]}]
} -result {1 1}

# The sign-off command's [[rebuilt]] reads a file named .lib as Liberty and
# stops on this SPICE model, so the model is compared here until it can
test pulsegen-1.2 {the committed inductor model is the fresh one, byte for byte} -body {
    expr {[read_text $model_file] eq [read_text [file join $root blocks pulsegen pulsegen_core_inductor3.lib]]}
} -result 1

# Second simulations of the sized core

test pulsegen-2.1 {tank resonance from wellsizer against an AC run of the generated core netlist} -body {
    set sizes [fresh]
    set deck [bench [typical] "ITAIL TAIL 0 dc [dict get $sizes tune_current]
IAC CN CP dc 0 ac 1
.control
set num_threads=1
ac lin 801 3e9 9e9
let z = mag(v(cp) - v(cn))
meas ac peak max z
print peak
.endc"]
    set output [wellsizer::spice::run [file join $::work second resonance] $deck]
    regexp {peak\s+=\s+\S+\s+at=\s*(\S+)} $output -> simulated
    set predicted [dict get $sizes resonance]
    list [expr {[ratio $predicted $simulated] < 0.05}] [format "%.3f GHz against %.3f GHz" [expr {$predicted / 1e9}] [expr {$simulated / 1e9}]]
} -match glob -result {1 *}

test pulsegen-2.2 {load tap steps 50 ohm up to the designed tank resistance} -body {
    set sizes [fresh]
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
    set values [wellsizer::spice::values [wellsizer::spice::run [file join $::work second tap] $deck] parallel tap]
    set designed [expr {1.0 / (2.0 * [dict get $sizes tap_loss])}]
    expr {[ratio [dict get $values parallel] $designed] < 0.05}
} -result 1

test pulsegen-2.3 {inductor loss against an AC run of the model alone} -body {
    set sizes [fresh]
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
    set values [wellsizer::spice::values [wellsizer::spice::run [file join $::work second inductor] $deck] loss inductor]
    expr {[ratio [dict get $values loss] [dict get $sizes inductor_loss]] < 0.05}
} -result 1

test pulsegen-2.4 {held amplitude at the load against the tank's through the tap's divider, at every corner} -body {
    set sizes [fresh]
    set omega [expr {2.0 * acos(-1) * [dict get $sizes centre_frequency]}]
    set load [dict get $sizes load_resistance]
    set shunt [expr {$omega * [dict get $sizes tap_shunt_cap_farads]}]
    set series [expr {-1.0 / ($omega * [dict get $sizes tap_series_cap_farads])}]
    # load in parallel with the shunt capacitor, then the divider with the series one
    set real [expr {$load / (1.0 + ($load * $shunt)**2)}]
    set imaginary [expr {-($load**2) * $shunt / (1.0 + ($load * $shunt)**2)}]
    set divider [expr {hypot($real, $imaginary) / hypot($real, $imaginary + $series)}]
    set errors {}
    foreach corner [corner_names] {
        set simulated [expr {[dict get $sizes held_$corner] / [dict get $sizes held_tank_$corner]}]
        lappend errors [expr {[ratio $simulated $divider] < 0.10}]
    }
    set errors
} -result {1 1 1 1 1}

test pulsegen-2.5 {base network settling against a transient of the core with BIASP stepped} -body {
    set sizes [fresh]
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
    set values [wellsizer::spice::values [wellsizer::spice::run [file join $::work second settle] $deck] settle settle]
    set predicted [expr {log(50.0) * [dict get $sizes base_res_ohms] * ([dict get $sizes cross_cap_farads] + [dict get $sizes device_base_cap])}]
    list [expr {[ratio [dict get $values settle] $predicted] < 0.25}] [dict get $values settle] $predicted
} -match glob -result {1 *}

# Critical current: just above it the tank grows, just below it dies out,
# at every corner (design-review finding 1). At 5 % above it the tank reaches
# its held amplitude within 10 ns, so the early envelope is read just after
# the kick.

proc envelope_deck {corner current} {
    bench $corner "ITAIL TAIL 0 dc $current
IKICK 0 OUTP pulse(0 50u 0.2n 20p 20p 100p 1)
.control
set num_threads=1
option interp
tran 2p 30n
let tank = v(cp) - v(cn)
meas tran early pp tank from=1n to=2n
meas tran late pp tank from=28n to=29n
print early late
.endc"
}

# {corner {above {early late} below {early late}}} from one batch of runs
proc envelopes {} {
    set sizes [fresh]
    set runs {}
    foreach corner [pulsegen_core::corners $::limits] {
        set name [dict get $corner name]
        foreach {side factor} {above 1.05 below 0.95} {
            lappend runs $name/$side [file join $::work envelope $name $side] \
                [envelope_deck $corner [expr {$factor * [dict get $sizes critical_$name]}]]
        }
    }
    set result {}
    dict for {run output} [wellsizer::spice::batch $runs] {
        lassign [split $run /] name side
        dict set result $name $side [wellsizer::spice::values $output {early late} $run]
    }
    return $result
}

test pulsegen-3.1 {five percent above the critical current the oscillation grows, at every corner} -body {
    set ::envelopes [envelopes]
    lmap name [corner_names] {
        set values [dict get $::envelopes $name above]
        expr {[dict get $values late] > 2.0 * [dict get $values early]}
    }
} -result {1 1 1 1 1}

test pulsegen-3.2 {five percent below the critical current the oscillation dies out, at every corner} -body {
    lmap name [corner_names] {
        set values [dict get $::envelopes $name below]
        expr {[dict get $values late] < 0.5 * [dict get $values early]}
    }
} -result {1 1 1 1 1}

# Peak spike current against twice the greatest critical current, through the whole command

proc size_with_peak {name peak} {
    set design [variant $::design_file [file join $::work $name.tcl] {^set spike_peak_current .*$} "set spike_peak_current $peak"]
    set out [file join $::work $name]
    lassign [wellsizer size pulsegen -cells pulsegen_core -design $design -out $out -work [file join $::work $name runs]] status output
    return [list $status [file exists [file join $out pulsegen_core.sizes]] $output]
}

# The greatest critical current over every corner the core is sized at
proc greatest_critical {} {
    set sizes [fresh]
    tcl::mathfunc::max {*}[lmap corner [pulsegen_core::corners $::limits] {dict get $sizes critical_[dict get $corner name]}]
}

test pulsegen-4.1 {a peak just below twice the greatest critical current is refused and nothing is written} -body {
    lassign [size_with_peak low [expr {0.99 * 2.0 * [greatest_critical]}]] status written output
    list $status $written [regexp {missed, nothing written: peak spike current} $output]
} -result {1 0 1}

# The peak is also the stand-in spike's I0, so a peak this low passes its own
# budget and is then refused by the pulse budgets
test pulsegen-4.2 {a peak just above twice the greatest critical current passes that budget} -body {
    lassign [size_with_peak high [expr {1.01 * 2.0 * [greatest_critical]}]] status written output
    list [regexp {peak spike current against twice the critical current at \S+ +\S+ mA +>= +\S+ mA +1\.0%} $output] \
        [regexp {missed, nothing written: least vpp} $output] [regexp {missed, nothing written: peak spike} $output] \
        $status $written
} -result {1 1 0 1 0}

# A quench share of 0.68, which meets every budget but whose vpp falls
# under the amplitude row at the window's weak corner (183.1 mV)
test pulsegen-4.3 {a design whose pulse misses a row in the window is refused and nothing is written} -body {
    set design [variant $design_file [file join $work high_share.tcl] {^set quench_share .*$} {set quench_share 0.68}]
    set out [file join $work high_share]
    lassign [wellsizer size pulsegen -cells pulsegen_core -design $design -out $out -work [file join $work high_share runs]] status output
    list $status [file exists [file join $out pulsegen_core.sizes]] \
        [regexp {the pulse rows miss in the spike path's window, nothing written: slow_hot_low, I0 x0.8, I0 t0/VT x0.8 misses amplitude} $output]
} -result {1 0 1}

# Two runs that share a work folder

# The second run starts, with the spike cut earlier, once the first says it
# has begun its critical-current search; the first must still give the fresh
# sizes
test pulsegen-5.1 {a run that shares its work folder with another gives the same sizes as one alone} -body {
    fresh
    set shared [file join $work shared]
    set tool [list [info nameofexecutable] [file join $root wellsizer wellsizer] size pulsegen -cells pulsegen_core -work $shared]
    set first [open |[concat $tool -out [file join $work shared_first] {2>@1}] r]
    set started 0
    while {!$started && [gets $first line] >= 0} {
        set started [string match {*searching the critical current*} $line]
    }
    set other [variant $design_file [file join $work other.tcl] {^set spike_cut .*$} {set spike_cut 0.9e-9}]
    set second [open |[concat $tool -out [file join $work shared_second] -design $other {2>@1}] r]
    set results {}
    foreach channel [list $first $second] {
        read $channel
        lappend results [catch {close $channel}]
    }
    set same [expr {[read_text [file join $work shared_first pulsegen_core.sizes]] eq [read_text $sizes_file]}]
    list $started {*}$results $same
} -result {1 0 0 1}

# Pulse figures against ngspice's own reading of the same run

# The typical run at nominal t0 read again: vpp from meas, and the envelope
# as the root mean square over half a carrier period, which the cos^2 ripple
# averages out exactly; its half-maximum crossings are taken sample by sample
proc second_reading {deck} {
    set text [read_text $deck]
    set reading {meas tran vmax max vd
meas tran vmin min vd
let vpp = vmax - vmin
let power = vd * vd
let energy = integ(power)
let span = 83
let count = length(energy)
let mean = (energy[span, count - 1] - energy[0, count - 1 - span]) / (span * 1e-12)
let envelope = sqrt(2 * mean)
let top = vecmax(envelope)
let k = 0
while envelope[k] < top / 2
  let k = k + 1
end
let first = k
let k = length(envelope) - 1
while envelope[k] < top / 2
  let k = k - 1
end
let width = (k - first) * 1e-12
print vpp width
}
    if {![regsub {(\nlet samples = length\(vd\)\n)} $text "\\1$reading" text]} {
        error "$deck has no `let samples` line to follow"
    }
    set folder [file join $::work second_reading]
    file delete -force $folder
    return [wellsizer::spice::values [wellsizer::spice::run $folder $text] {vpp width} "second reading"]
}

proc typical_run {} {
    fresh
    set found [glob -nocomplain [file join $::fresh runs pulsegen_core-*.run pulse typical *-t0]]
    foreach folder [lsort $found] {
        if {[regexp {t0_scale=1(?:\.0)?$} [lindex [regexp -all -inline -line {^\.param i0_scale.*$} [read_text [file join $folder deck.sp]]] 0]]} {
            return $folder
        }
    }
    error "no typical run at nominal t0 under [file join $::fresh runs]"
}

test pulsegen-7.1 {vpp and FWHM of the typical run against meas and the RMS envelope of the same deck} -body {
    set folder [typical_run]
    set figures [wellsizer::pulse::measure [file join $folder pulse.txt]]
    set second [second_reading [file join $folder deck.sp]]
    list [expr {[ratio [dict get $figures vpp_mv] [expr {[dict get $second vpp] * 1e3}]] < 0.005}] \
        [expr {[ratio [dict get $figures fwhm_ns] [expr {[dict get $second width] * 1e9}]] < 0.10}]
} -result {1 1}

# The draw from VREG and the cut spike's charge in the same typical run,
# read by ngspice over the written period: VSUP's mean current, and the
# charge through a 0 V source in series with BTAIL less the rest current
proc charge_reading {folder} {
    set text [read_text [file join $folder deck.sp]]
    if {[regsub -line {^BTAIL TAIL GND } $text "VSPIKE TAIL SPIKE 0\nBTAIL SPIKE GND " text] != 1} {
        error "no BTAIL from TAIL to GND in $folder/deck.sp"
    }
    set reading {meas tran supply avg i(vsup)
meas tran spike integ i(vspike)
print supply spike
}
    # before the linearize, which leaves only vd and ivreg in the plot
    if {![regsub {(\nlinearize vd ivreg\n)} $text "\n$reading\\1" text]} {
        error "$folder/deck.sp has no `linearize vd ivreg` line to precede"
    }
    set run [file join $::work charge_reading]
    file delete -force $run
    return [wellsizer::spice::values [wellsizer::spice::run $run $text] {supply spike} "charge reading"]
}

test pulsegen-7.2 {the typical run's vreg_ma against ngspice's mean of the same run, within 0.5 %} -body {
    set folder [typical_run]
    set figures [wellsizer::pulse::measure [file join $folder pulse.txt]]
    set second [charge_reading $folder]
    # VSUP's current flows into its positive node, so VREG delivers its negative
    list [expr {[dict get $second supply] < 0}] \
        [expr {[ratio [dict get $figures vreg_ma] [expr {-[dict get $second supply] * 1e3}]] < 0.005}]
} -result {1 1}

# I0 t0 ln(1 + T / t0) up to the cut, and half the cut's height over its
# fall, with t0 at 27 C the design's own
test pulsegen-7.3 {the cut spike's charge against I0 t0 ln(1 + T / t0), within 1 %} -body {
    set sizes [fresh]
    set folder [typical_run]
    set second [charge_reading $folder]
    set i0 [dict get $sizes spike_peak_current]
    set t0 [dict get $sizes spike_t0]
    set cut [dict get $sizes spike_cut]
    set period [expr {1.0 / [dict get $sizes clock_frequency]}]
    set hand [expr {$i0 * $t0 * log(1.0 + $cut / $t0) + 0.5 * $i0 / (1.0 + $cut / $t0) * [dict get $sizes spike_cut_fall]}]
    set simulated [expr {[dict get $second spike] - [dict get $sizes spike_rest_current] * $period}]
    list [expr {[ratio $simulated $hand] < 0.01}] [format %.3g $hand]
} -match glob -result {1 *}

# Refusals before any simulation

test pulsegen-6.1 {a missing ngspice is named and nothing is written} -body {
    set path [file join $work nopath]
    file mkdir $path
    file link -symbolic [file join $path env] [auto_execok env]
    set status [catch {exec env PATH=$path [info nameofexecutable] [file join $root wellsizer wellsizer] size pulsegen \
        -out [file join $work nongspice] -work [file join $work nongspice runs] 2>@1} output]
    list $status [string match {*ngspice is not on PATH*} $output] [file exists [file join $work nongspice pulsegen_core.sizes]]
} -result {1 1 0}

test pulsegen-6.2 {a missing limits row is found before anything is simulated} -body {
    set renamed [variant $limits_file [file join $work renamed.toml] {^name = "centre_frequency"$} {name = "frequency"}]
    set runs [file join $work norow runs]
    lassign [wellsizer size pulsegen -limits $renamed -out [file join $work norow] -work $runs] status output
    list $status [string match {*no spec row "centre_frequency"*} $output] [llength [glob -nocomplain -directory $runs *]]
} -result {1 1 0}

cleanupTests
