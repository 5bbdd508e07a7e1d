# The spike path's budgets on recorded figures just either side of each
# bound, its measurement on a simulated spike against a second calculation,
# the PTAT rail against its hand value and the reference's start-up

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests pulsegen_spike]
file delete -force $work
file mkdir $work
set limits [wellsizer::limits::read $limits_file]
set temps {typical 27 slow_hot_low 85 fast_cold_high -40 slow_cold -40}

set budget_sizes {spike_window 0.2 spike_peak_current 20e-3 spike_t0 95e-12 spike_reference_temperature 27
    rail_voltage 1.0 clock_frequency 200e6
    bias_current_typical 0.3e-3 bias_current_slow_hot_low 0.3e-3 bias_current_fast_cold_high 0.3e-3}
set budget_core {critical_typical 2.665e-3 critical_slow_hot_low 3.335e-3 critical_fast_cold_high 2.013e-3}
set budget_headroom {typical {emitter 0.38 needed 0.16} slow_hot_low {emitter 0.28 needed 0.19}
    fast_cold_high {emitter 0.43 needed 0.12}}

proc rail_target {corner} {
    expr {1.0 * ([dict get $::temps $corner] + 273.15) / 300.15}
}

# A run that meets every budget, with some figures changed
proc record {corner duty seed args} {
    set temp [dict get $::temps $corner]
    set figures [dict create i0_ma 20.0 t0_ps [expr {95.0 * ($temp + 273.15) / 300.15}] ctail_pf 73.5 \
        fit_error 0.05 charge_pc 6.3 rest_ua 300.0 rail_v [rail_target $corner] supply_ua 1000.0 gate_high 1.55]
    return [dict create corner $corner temp $temp duty $duty seed $seed figures [dict merge $figures $args]]
}

# Every corner of the limits file at four clocks, then 20 samples at typical
proc passing {} {
    set records {}
    foreach corner {typical slow_hot_low fast_cold_high} {
        foreach duty {0 0.4 0.5 0.6} {
            lappend records [record $corner $duty ""]
        }
    }
    for {set seed 1} {$seed <= 20} {incr seed} {
        lappend records [record typical 0 $seed]
    }
    return $records
}

# The passing runs with one figure changed in the first or the last run
# that matches a corner, a duty ("" for any) and sampled or not
proc changed {records position corner duty sampled figure value} {
    set indices {}
    set index 0
    foreach record $records {
        if {[dict get $record corner] eq $corner && ($duty eq "" || [dict get $record duty] == $duty)
                && ([dict get $record seed] ne "") == $sampled} {
            lappend indices $index
        }
        incr index
    }
    set chosen [lindex $indices [expr {$position eq "first" ? 0 : "end"}]]
    lset records $chosen [dict replace [lindex $records $chosen] figures \
        [dict replace [dict get [lindex $records $chosen] figures] $figure $value]]
    return $records
}

# {status message} of the budget check; the table it prints is kept in
# printed_lines instead
proc budgets {records {headroom ""}} {
    if {$headroom eq ""} {
        set headroom $::budget_headroom
    }
    set ::printed_lines {}
    rename ::puts ::table_puts
    proc ::puts {args} {
        lappend ::printed_lines [lindex $args end]
    }
    try {
        set status [catch {wellsizer::budget::check [pulsegen_spike::spike_budgets $::budget_sizes $records \
            $::limits $::budget_core $headroom]} message]
    } finally {
        rename ::puts {}
        rename ::table_puts ::puts
    }
    return [list $status $message]
}

proc verdict {records {headroom ""}} {
    lindex [budgets $records $headroom] 0
}

# The figures of a hyperbolic spike of some I0 and t0 as the testbench
# writes it, measured by wellsizer::spike at a temperature
proc synthetic {name i0 t0 celsius} {
    set folder [file join $::work $name]
    set lines [list " time itail"]
    for {set i 0} {$i < 5000} {incr i} {
        set x [expr {$i - 300}]
        if {$i < 270} {
            set value 0.3e-3
        } elseif {$i < 300} {
            set value [expr {0.3e-3 + $i0 * ($i - 270) / 30.0}]
        } elseif {$x <= 2300} {
            set value [expr {0.3e-3 + $i0 / (1.0 + $x * 1e-12 / $t0)}]
        } else {
            set value 0.1e-3
        }
        lappend lines [format " %.8e %.8e" [expr {11e-9 + $i * 1e-12}] $value]
    }
    lappend lines "samples 5000"
    write_text [file join $folder spike.txt] [join $lines \n]\n
    write_text [file join $folder temperature.txt] "temperature $celsius\n"
    return [wellsizer::spike::measure $folder]
}

proc thermal {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# Spike figures of a fixed node capacitance at a corner's temperature:
# I0 held, t0 following absolute temperature, ctail scaled
proc fixed_capacitance {name corner scale} {
    set celsius [dict get $::temps $corner]
    set capacitance [expr {$scale * 20e-3 * 95e-12 / [thermal 27]}]
    set figures [synthetic $name 20e-3 [expr {$capacitance * [thermal $celsius] / 20e-3}] $celsius]
    return [dict filter $figures key i0_ma t0_ps ctail_pf fit_error charge_pc rest_ua]
}

# Window

test pulsegen_spike-1.1 {a passing set of runs is accepted} -body {
    budgets [passing]
} -result {0 {}}

test pulsegen_spike-1.2 {one node capacitance fitted at -40 C and 85 C holds the window though t0 moves} -body {
    set records [passing]
    foreach {corner name} {fast_cold_high cold slow_hot_low hot} {
        set spike_path_fits($corner) [fixed_capacitance $name $corner 1.0]
        foreach duty {0 0.4 0.5 0.6} {
            foreach position {first last} {
                foreach {key value} $spike_path_fits($corner) {
                    set records [changed $records $position $corner $duty 0 $key $value]
                }
            }
        }
    }
    set ratio [expr {[dict get $spike_path_fits(slow_hot_low) t0_ps] / [dict get $spike_path_fits(fast_cold_high) t0_ps]}]
    list [verdict $records] [expr {abs($ratio / (358.15 / 233.15) - 1.0) < 0.02}] \
        [expr {abs([dict get $spike_path_fits(slow_hot_low) ctail_pf] / [dict get $spike_path_fits(fast_cold_high) ctail_pf] - 1.0) < 0.02}]
} -result {0 1 1}

test pulsegen_spike-1.3 {a spike whose I0 t0 / VT is 21 % high at -40 C is refused, 19 % accepted} -body {
    lmap scale {1.21 1.19} {
        set figures [fixed_capacitance scaled_$scale fast_cold_high $scale]
        verdict [changed [passing] last fast_cold_high 0.6 0 ctail_pf [dict get $figures ctail_pf]]
    }
} -result {1 0}

# The window's ends for I0 and I0 t0 / VT
set ctail_target [expr {20e-3 * 95e-12 / [thermal 27] / 1e-12}]
set ends [list i0_ma 16.0 24.0 ctail_pf [expr {0.8 * $ctail_target}] [expr {1.2 * $ctail_target}]]

test pulsegen_spike-1.4 {either figure just past either end is refused at the first and the last corner} -body {
    set results {}
    foreach {figure low high} $ends {
        foreach value [list [expr {$low * 0.999}] [expr {$low * 1.001}] [expr {$high * 1.001}] [expr {$high * 0.999}]] {
            foreach corner {typical fast_cold_high} {
                lappend results [verdict [changed [passing] first $corner 0 0 $figure $value]]
            }
        }
    }
    set results
} -result {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0}

test pulsegen_spike-1.5 {one sample just past either end is refused, first or last} -body {
    set results {}
    foreach {figure low high} $ends {
        foreach value [list [expr {$low * 0.999}] [expr {$low * 1.001}] [expr {$high * 1.001}] [expr {$high * 0.999}]] {
            foreach position {first last} {
                lappend results [verdict [changed [passing] $position typical 0 1 $figure $value]]
            }
        }
    }
    set results
} -result {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0}

# Duty

test pulsegen_spike-2.1 {I0 or t0 at 40 % or 60 % duty 3.1 % off 50 % is refused, 2.9 % accepted} -body {
    set results {}
    foreach figure {i0_ma t0_ps} {
        set middle [dict get [record fast_cold_high 0.5 ""] figures $figure]
        foreach duty {0.4 0.6} {
            foreach share {1.031 0.969 1.029 0.971} {
                lappend results [verdict [changed [passing] first fast_cold_high $duty 0 $figure \
                    [expr {$middle * $share}]]]
            }
        }
    }
    set results
} -result {1 1 0 0 1 1 0 0 1 1 0 0 1 1 0 0}

# Headroom, rest current, rail, gates and supply current

test pulsegen_spike-3.1 {a tail with 1 mV less VCE than it needs is refused, 1 mV more accepted} -body {
    lmap emitter {0.189 0.191} {
        verdict [passing] [dict replace $budget_headroom slow_hot_low [dict create emitter $emitter needed 0.19]]
    }
} -result {1 0}

test pulsegen_spike-3.2 {a rest current just above a third of the critical current is refused, first or last} -body {
    set third [expr {2.013e-3 / 3.0 * 1e6}]
    lmap {position share} {first 1.001 last 1.001 first 0.999 last 0.999} {
        verdict [changed [passing] $position fast_cold_high "" 0 rest_ua [expr {$third * $share}]]
    }
} -result {1 1 0 0}

test pulsegen_spike-3.3 {a rail 1.01 % off its target is refused either way, 0.99 % accepted} -body {
    set target [rail_target slow_hot_low]
    lmap share {0.9899 1.0101 0.9901 1.0099} {
        verdict [changed [passing] last slow_hot_low "" 0 rail_v [expr {$target * $share}]]
    }
} -result {1 1 0 0}

test pulsegen_spike-3.4 {a gate at 1.651 V is refused, 1.649 V accepted} -body {
    lmap value {1.651 1.649} {
        verdict [changed [passing] first typical "" 0 gate_high $value]
    }
} -result {1 0}

test pulsegen_spike-3.5 {a supply current above the spike charge rate plus bias is refused} -body {
    set bound [expr {(6.3e-12 * 200e6 + 0.3e-3) * 1e6}]
    lmap share {1.001 0.999} {
        verdict [changed [passing] last typical "" 0 supply_ua [expr {$bound * $share}]]
    }
} -result {1 0}

test pulsegen_spike-3.6 {no sampled run, no run at a corner or no run at a duty stops the check} -body {
    set unsampled [lmap record [passing] {expr {[dict get $record seed] eq "" ? $record : [continue]}}]
    set uncornered [lmap record [passing] {expr {[dict get $record corner] ne "slow_hot_low" ? $record : [continue]}}]
    set undutied [lmap record [passing] {expr {[dict get $record corner] ne "typical" || [dict get $record duty] != 0.4 ? $record : [continue]}}]
    list [budgets $unsampled] [budgets $uncornered] [budgets $undutied]
} -match glob -result {{1 {pulsegen_spike: no spike runs at typical, slow_hot_low, fast_cold_high with samples}} {1 *no spike runs at slow_hot_low*} {1 {pulsegen_spike: no spike run at typical with duty 0.4}}}

# Run plan, kept figures, headroom deck and printed labels

test pulsegen_spike-7.1 {the final bench runs every corner and slow_cold at every clock, then 20 samples at typical on the sine clock} -body {
    set plan [pulsegen_spike::run_plan final.spice $limits]
    set expected {}
    foreach corner {typical slow_hot_low fast_cold_high slow_cold} {
        foreach duty {0 0.4 0.5 0.6} {
            lappend expected [list final.spice $corner $duty ""]
        }
    }
    for {set seed 1} {$seed <= 20} {incr seed} {
        lappend expected [list final.spice typical 0 $seed]
    }
    set corners [dict create slow_cold {name slow_cold process ss res wcs cap wcs hbt wcs vdd 2.7 temp -40}]
    foreach corner [dict get $limits corners] {
        dict set corners [dict get $corner name] $corner
    }
    set wrong {}
    foreach item $plan want $expected {
        lassign $item bench corner duty seed
        set run [list $bench [dict get $corner name] $duty $seed]
        if {$run ne $want} {
            lappend wrong "$run, not $want"
        } elseif {[lsort -stride 2 $corner] ne [lsort -stride 2 [dict get $corners [dict get $corner name]]]} {
            lappend wrong "$run at the corner $corner"
        }
    }
    list [llength $plan] $wrong
} -result {36 {}}

# Runs at every corner and clock and 20 samples, with every figure its own
# value. Rising: the figures grow with the clock's place in {0 0.4 0.5 0.6}
# and with the seed; falling: they shrink.
proc stepped {order} {
    set names {i0_ma t0_ps ctail_pf fit_error charge_pc rest_ua rail_v supply_ua}
    set records {}
    set corner_index 0
    foreach corner {typical slow_hot_low fast_cold_high slow_cold} {
        set place 0
        foreach duty {0 0.4 0.5 0.6} {
            set step [expr {$order eq "rising" ? $place : 3 - $place}]
            set figures {}
            set figure_index 0
            foreach name $names {
                dict set figures $name [expr {10.0 * [incr figure_index] + $corner_index + 0.1 * $step}]
            }
            lappend records [record $corner $duty "" {*}$figures]
            incr place
        }
        incr corner_index
    }
    for {set seed 1} {$seed <= 20} {incr seed} {
        set step [expr {$order eq "rising" ? $seed : 21 - $seed}]
        lappend records [record typical 0 $seed i0_ma [expr {19.0 + 0.1 * $step}] ctail_pf [expr {70.0 + 0.5 * $step}]]
    }
    return $records
}

# The kept figures: I0 at each corner, whether every corner figure is the
# sine run's, and I0's and I0 t0 / VT's least, greatest and sigma over the samples
proc kept {records} {
    set kept [pulsegen_spike::spike_figures $records]
    set sine 1
    foreach record $records {
        if {[dict get $record duty] == 0 && [dict get $record seed] eq ""} {
            dict for {name value} [dict get $record figures] {
                if {$name ne "gate_high" && [dict get $kept spike_${name}_[dict get $record corner]] != $value} {
                    set sine 0
                }
            }
        }
    }
    set result [list [lmap corner {typical slow_hot_low fast_cold_high slow_cold} {dict get $kept spike_i0_ma_$corner}] $sine]
    foreach name {i0_ma ctail_pf} {
        lappend result [format "%.2f %.2f %.4f" [dict get $kept spike_${name}_sample_least] \
            [dict get $kept spike_${name}_sample_greatest] [dict get $kept spike_${name}_sample_sigma]]
    }
    return $result
}

test pulsegen_spike-7.2 {the sizes keep each corner's sine run and the samples' spread, figures rising with the clock and the seed} -body {
    kept [stepped rising]
} -result {{10.0 11.0 12.0 13.0} 1 {19.10 21.00 0.5916} {70.50 80.00 2.9580}}

test pulsegen_spike-7.3 {the sizes keep each corner's sine run and the samples' spread, figures falling with the clock and the seed} -body {
    kept [stepped falling]
} -result {{10.3 11.3 12.3 13.3} 1 {19.10 21.00 0.5916} {70.50 80.00 2.9580}}

test pulsegen_spike-7.4 {the headroom deck biases the pair at VREG less half the phase offset scaled by absolute temperature} -body {
    set sizes {phase_offset 0.1 spike_reference_temperature 27 base_res_ohms 1000.0 pair_nx 8 tail_units 32}
    lmap {corner kelvin} {slow_hot_low 358.15 fast_cold_high 233.15} {
        set deck [pulsegen_spike::headroom_deck $sizes [wellsizer::limits::corner $limits $corner] 1.455 24e-3]
        if {![regexp -line {^VB bias 0 dc (\S+)$} $deck -> bias]} {
            error "the headroom deck at $corner has no VB line"
        }
        set hand [expr {1.455 - 0.1 / 2.0 * $kelvin / 300.15}]
        list $corner [format %.6f $bias] [expr {abs($bias - $hand) < 1e-9}]
    }
} -result {{slow_hot_low 1.395338 1} {fast_cold_high 1.416161 1}}

# The rows the budget check prints, as {name figure} each, its table header
# dropped. A failed check or a row that does not parse stops the test.
proc printed {records} {
    lassign [budgets $records] status message
    if {$status} {
        error "the budget check failed: $message"
    }
    set lines [lassign $::printed_lines header]
    if {![regexp {^budget +figure +bound +margin$} $header]} {
        error "the budget table begins with \"$header\", not its header"
    }
    set rows {}
    foreach line $lines {
        if {![regexp {^(.*?) +(\S+ \S*) +(>=|<=) +(\S+ \S*) +(-?[0-9.]+)%$} $line -> name figure]} {
            error "unparsed budget line: $line"
        }
        lappend rows $name [string trim $figure]
    }
    return $rows
}

# Passing runs with a single least and greatest I0 and I0 t0 / VT at the
# corners and over the samples, and 40 % and 60 % duty off 50 % by unequal
# amounts; swapped exchanges each least with its greatest
proc extremes {order} {
    set changes {
        last slow_hot_low 0.4 0 i0_ma 20.5 19.6
        first fast_cold_high 0.6 0 i0_ma 19.6 20.5
        first typical 0.4 0 i0_ma 20.2 19.7
        first typical 0.6 0 i0_ma 19.7 20.2
        first typical 0.5 0 ctail_pf 72.0 75.0
        first slow_hot_low 0 0 ctail_pf 75.0 72.0
        first typical "" 1 i0_ma 19.0 21.5
        last typical "" 1 i0_ma 21.5 19.0
        last typical "" 1 ctail_pf 70.0 77.0
        first typical "" 1 ctail_pf 77.0 70.0
    }
    set records [passing]
    foreach {position corner duty sampled figure value swapped} $changes {
        set records [changed $records $position $corner $duty $sampled $figure \
            [expr {$order eq "swapped" ? $swapped : $value}]]
    }
    return $records
}

# The printed names of the window rows and the duty rows, one a line
proc labels {records} {
    set names {}
    foreach {name figure} [printed $records] {
        if {[regexp {^(least|greatest) I0 } $name] || [regexp {^(i0_ma|t0_ps) } $name]} {
            lappend names $name
        }
    }
    return [join $names \n]
}

test pulsegen_spike-7.5 {the window rows name their least and greatest run and the duty rows their clocks, as printed} -body {
    labels [extremes straight]
} -result {least I0 at the corners (fast_cold_high, duty 0.6) against the window's low end
greatest I0 at the corners (slow_hot_low, duty 0.4) against the window's high end
least I0 t0 / VT at the corners (typical, duty 0.5) against the window's low end
greatest I0 t0 / VT at the corners (slow_hot_low, sine) against the window's high end
least I0 over the samples (typical, sine, sample 1) against the window's low end
greatest I0 over the samples (typical, sine, sample 20) against the window's high end
least I0 t0 / VT over the samples (typical, sine, sample 20) against the window's low end
greatest I0 t0 / VT over the samples (typical, sine, sample 1) against the window's high end
i0_ma at 40 % and 60 % duty against 50 % at typical
t0_ps at 40 % and 60 % duty against 50 % at typical
i0_ma at 40 % and 60 % duty against 50 % at slow_hot_low
t0_ps at 40 % and 60 % duty against 50 % at slow_hot_low
i0_ma at 40 % and 60 % duty against 50 % at fast_cold_high
t0_ps at 40 % and 60 % duty against 50 % at fast_cold_high}

test pulsegen_spike-7.6 {the printed labels follow the least and greatest runs when they are exchanged} -body {
    labels [extremes swapped]
} -result {least I0 at the corners (slow_hot_low, duty 0.4) against the window's low end
greatest I0 at the corners (fast_cold_high, duty 0.6) against the window's high end
least I0 t0 / VT at the corners (slow_hot_low, sine) against the window's low end
greatest I0 t0 / VT at the corners (typical, duty 0.5) against the window's high end
least I0 over the samples (typical, sine, sample 20) against the window's low end
greatest I0 over the samples (typical, sine, sample 1) against the window's high end
least I0 t0 / VT over the samples (typical, sine, sample 1) against the window's low end
greatest I0 t0 / VT over the samples (typical, sine, sample 20) against the window's high end
i0_ma at 40 % and 60 % duty against 50 % at typical
t0_ps at 40 % and 60 % duty against 50 % at typical
i0_ma at 40 % and 60 % duty against 50 % at slow_hot_low
t0_ps at 40 % and 60 % duty against 50 % at slow_hot_low
i0_ma at 40 % and 60 % duty against 50 % at fast_cold_high
t0_ps at 40 % and 60 % duty against 50 % at fast_cold_high}

test pulsegen_spike-7.7 {each I0 duty row prints the larger of its two sides' deviations, whichever side it is on} -body {
    lmap order {straight swapped} {
        lmap {name figure} [printed [extremes $order]] {
            expr {[string match "i0_ma at *" $name] ? $figure : [continue]}
        }
    }
} -result {{{15 m} {25 m} {20 m}} {{15 m} {20 m} {25 m}}}

# The fresh cell in ngspice

# The netlists that `make signoff` wrote from the fresh views
proc fresh_bench {} {
    foreach name {pulsegen_spike.spice pulsegen_spike_tb_spike.spice} {
        fresh_netlist $name
    }
    return [file join $::root build pulsegen]
}

test pulsegen_spike-4.1 {the charge of a simulated spike agrees with I0 t0 ln(1 + T/t0) from its fit} -body {
    set folder [fresh_bench]
    set run [file join $::work typical_run]
    set deck [pulsegen_spike::bench_deck [file join $folder pulsegen_spike_tb_spike.spice] \
        [wellsizer::limits::corner $limits typical] 0.5 ""]
    wellsizer::spice::run $run $deck
    set figures [wellsizer::spike::measure $run]

    # the cut: the first sample after the peak below the rest current
    set values [dict get [wellsizer::waveform::read [file join $run spike.txt]] values]
    set rest [expr {[dict get $figures rest_ua] * 1e-6}]
    set peak [wellsizer::spike::peak $values]
    set cut $peak
    while {[lindex $values $cut] >= $rest} {
        incr cut
    }
    set i0 [expr {[dict get $figures i0_ma] * 1e-3}]
    set t0 [expr {[dict get $figures t0_ps] * 1e-12}]
    set hand [expr {$i0 * $t0 * log(1.0 + ($cut - $peak) * 1e-12 / $t0) / 1e-12}]
    set ratio [expr {[dict get $figures charge_pc] / $hand}]
    list [expr {$ratio > 0.8 && $ratio < 1.25}] [format %.2f $ratio]
} -match glob -result {1 *}

test pulsegen_spike-4.2 {the PTAT rail at typical is VT ln(128 / 8) times the resistor ratio and the gain} -body {
    set folder [fresh_bench]
    set fresh_spike [wellsizer::sizes::read [fresh_file pulsegen_spike.sizes]]
    set netlist [file join $folder pulsegen_spike.spice]
    set deck "* rail at typical\n[wellsizer::spice::corner_lines [wellsizer::limits::corner $limits typical]]\n"
    append deck ".include $netlist\nXDUT VREG 0 0 TAIL pulsegen_spike\nVSUP VREG 0 dc 1.5\nVT TAIL 0 dc 0.5\n"
    append deck ".control\nset num_threads=1\nop\nlet rail = v(xdut.rail)\nprint rail\n.endc\n.end\n"
    set rail [dict get [wellsizer::spice::values [wellsizer::spice::run [file join $::work rail] $deck] rail "rail"] rail]
    set hand [expr {[thermal 27] * log(double([dict get $fresh_spike ptat_many_units]) / [dict get $fresh_spike ptat_few_units]) \
        * [dict get $fresh_spike rail_res_ohms] / [dict get $fresh_spike ptat_res_ohms] * [dict get $fresh_spike rail_gain]}]
    set ratio [expr {$rail / $hand}]
    list [expr {abs($ratio - 1.0) < 0.05}] [format %.3f $ratio]
} -match glob -result {1 *}

test pulsegen_spike-4.3 {the reference starts from a 1 ns VREG ramp at ss and -40 C} -body {
    set folder [fresh_bench]
    set corner [dict create name cold process ss res wcs cap wcs hbt wcs temp -40]
    set netlist [file join $folder pulsegen_spike.spice]
    set deck "* start-up\n[wellsizer::spice::corner_lines $corner]\n.include $netlist\n"
    append deck "XDUT VREG 0 0 TAIL pulsegen_spike\nVSUP VREG 0 pwl(0 0 1n 1.455)\nVT TAIL 0 dc 0.5\n"
    append deck ".control\nset num_threads=1\ntran 1n 1u 0 10n uic\nmeas tran rest find i(vt) at=0.99u\n"
    append deck "let rest_ua = -rest * 1e6\nprint rest_ua\n.endc\n.end\n"
    set rest [dict get [wellsizer::spice::values [wellsizer::spice::run [file join $::work startup] $deck] rest_ua "start-up"] rest_ua]
    expr {$rest > 100.0}
} -result 1

# Refusals before any simulation

test pulsegen_spike-5.1 {a cell that the block does not have is refused and nothing is written} -body {
    set out [file join $work nocell]
    lassign [wellsizer size pulsegen -cells pulsegen_nocell -out $out -work [file join $out runs]] status output
    list $status [string match {*pulsegen has no cell named pulsegen_nocell*} $output] \
        [llength [glob -nocomplain -directory [file join $out runs] *]]
} -result {1 1 0}

test pulsegen_spike-5.2 {the spike path alone without the core's sizes is refused before it simulates} -body {
    set out [file join $work nocore]
    file mkdir $out
    lassign [wellsizer size pulsegen -cells pulsegen_spike -out $out -work [file join $out runs]] status output
    list $status [string match {*the core's sizes are needed first*} $output] [file exists [file join $out pulsegen_spike.sizes]] \
        [llength [glob -nocomplain -directory [file join $out runs] */*]]
} -result {1 1 0 0}

# The spike rows of signoff/pulsegen.toml against the committed core's sizes:
# the window 20 % either side of I0 and I0 t0 / VT, and the rest current
# under a third of the least critical current over the core's corners

# {min max} of a [[spec]] row of the sign-off configuration
proc row_bounds {name} {
    set text [read_text [file join $::root signoff pulsegen.toml]]
    set pattern "\\\[\\\[spec\\\]\\\]\nname = \"$name\"\n(.*?)\n\n"
    if {![regexp $pattern $text -> body]} {
        error "no spec row $name in signoff/pulsegen.toml"
    }
    set bounds {}
    foreach key {min max} {
        if {[regexp -line "^$key = (\\S+)$" $body -> value]} {
            dict set bounds $key $value
        }
    }
    return $bounds
}

test pulsegen_spike-9.1 {the window rows are 20 % either side of the core's I0 and I0 t0 / VT, to 0.05 %} -body {
    set core [wellsizer::sizes::read $committed_sizes]
    set i0 [expr {[dict get $core spike_peak_current] * 1e3}]
    set kelvin [expr {[dict get $core spike_reference_temperature] + 273.15}]
    set ctail [expr {[dict get $core spike_peak_current] * [dict get $core spike_t0] / (1.380649e-23 * $kelvin / 1.602176634e-19) * 1e12}]
    set window [dict get $core spike_window]
    set results {}
    foreach {row nominal} [list spike_peak_current $i0 spike_peak_current_samples $i0 \
            spike_tail_capacitance $ctail spike_tail_capacitance_samples $ctail] {
        set bounds [row_bounds $row]
        lappend results [expr {[ratio [dict get $bounds min] [expr {(1.0 - $window) * $nominal}]] < 5e-4
            && [ratio [dict get $bounds max] [expr {(1.0 + $window) * $nominal}]] < 5e-4}]
    }
    set results
} -result {1 1 1 1}

test pulsegen_spike-9.2 {the rest current row is a third of the least critical current, rounded down to the microampere} -body {
    set core [wellsizer::sizes::read $committed_sizes]
    set least [tcl::mathfunc::min {*}[lmap corner [pulsegen_core::corners [wellsizer::limits::read $limits_file]] {
        dict get $core critical_[dict get $corner name]
    }]]
    set third [expr {$least / 3.0 * 1e6}]
    set bound [dict get [row_bounds spike_rest_current] max]
    list [expr {$bound <= $third}] [expr {$bound > $third - 1.0}]
} -result {1 1}

test pulsegen_spike-9.3 {the project's corners that the core is sized at are those of signoff/pulsegen.toml} -body {
    set text [read_text [file join $::root signoff pulsegen.toml]]
    set corners {}
    foreach {whole body} [regexp -all -inline {\[\[corner\]\]\n((?:[a-z]+ = [^\n]+\n)+)} $text] {
        set corner {}
        foreach {line key value} [regexp -all -inline -line {^([a-z]+) = (.+)$} $body] {
            dict set corner $key [string trim $value \"]
        }
        lappend corners $corner
    }
    set expected [lmap corner $pulsegen_core::project_corners {lsort -stride 2 $corner}]
    list [llength $corners] [expr {[lmap corner $corners {lsort -stride 2 $corner}] eq $expected}]
} -result {2 1}

cleanupTests
