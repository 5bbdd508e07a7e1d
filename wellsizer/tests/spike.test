# wellsizer measure spike against closed-form tail currents, and the runs it refuses

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests spike]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

# The nominal spike: currents in amperes, times in ps from the window's
# opening. The current sits at rest, ramps linearly over `rise` to rest + i0
# at `peak`, decays from there, and `cut` ps after the peak falls linearly
# over `fall` to `floor`. An empty cut leaves the decay running to the end.
set nominal {rest 0.3e-3 i0 20e-3 t0 95.0 shape hyperbola peak 300 rise 30 cut 2300 fall 40 floor 0.1e-3
    ripple 0.0 period 100.0 length 5000}

proc decay {shape i0 t0 ripple period x} {
    if {$shape eq "hyperbola"} {
        set excess [expr {$i0 / (1.0 + $x / $t0)}]
    } else {
        set excess [expr {$i0 * exp(-$x / $t0)}]
    }
    expr {$excess * (1.0 + $ripple * sin(2.0 * $::pi * $x / $period))}
}

# Samples at 1 ps of the nominal spike with some settings changed
proc spike {args} {
    set settings [dict merge $::nominal $args]
    dict with settings {}
    set values {}
    for {set i 0} {$i < $length} {incr i} {
        set x [expr {$i - $peak}]
        if {$i < $peak - $rise} {
            set value $rest
        } elseif {$i < $peak} {
            set value [expr {$rest + $i0 * ($i - $peak + $rise) / double($rise)}]
        } elseif {$cut ne "" && $x > $cut} {
            set level [expr {$rest + [decay $shape $i0 $t0 $ripple $period $cut]}]
            set value [expr {$level + min(1.0, ($x - $cut) / double($fall)) * ($floor - $level)}]
        } else {
            set value [expr {$rest + [decay $shape $i0 $t0 $ripple $period $x]}]
        }
        lappend values $value
    }
    return $values
}

# A testbench folder holding spike.txt and temperature.txt as the deck writes them
proc bench {name values {celsius 27} {step 1e-12}} {
    set lines [list " time            itail"]
    set i 0
    foreach value $values {
        lappend lines [format " %.8e  %.8e " [expr {20e-9 + $i * $step}] $value]
        incr i
    }
    lappend lines "samples [llength $values]"
    set folder [file join $::work $name]
    write_text [file join $folder spike.txt] [join $lines \n]\n
    write_text [file join $folder temperature.txt] "temperature $celsius\n"
    return $folder
}

# The measure command in a child, its two streams kept apart: {status stdout stderr}
proc measure {args} {
    set out [file join $::work stdout.txt]
    set errors [file join $::work stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root wellsizer wellsizer] measure {*}$args \
            >$out 2>$errors} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return -options $options $message
        }
        set status [lindex $code 2]
    }
    return [list $status [read_text $out] [read_text $errors]]
}

# A refusal: exit status 1, nothing on stdout, and stderr matching a pattern
proc refused {pattern args} {
    lassign [measure {*}$args] status out errors
    list $status $out [string match "wellsizer: spike: *" $errors] [regexp -- $pattern $errors]
}

# `name = number` lines as a dict, failing on any other line
proc figures {output} {
    set figures {}
    foreach line [split [string trimright $output \n] \n] {
        if {![regexp {^([a-z0-9_]+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "not a figure line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# The figures of a folder that must measure
proc measured {folder} {
    lassign [measure spike $folder] status out errors
    if {$status != 0 || $errors ne ""} {
        error "spike measure of $folder failed: $errors"
    }
    return [figures $out]
}

proc thermal {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# Charge of the spike in pC from the printed I0 and t0: the hyperbola cut at
# the first sample below rest, plus the linear rise
proc expected_charge {figures values rest peak rise} {
    set cut $peak
    while {[lindex $values $cut] >= $rest} {
        incr cut
    }
    set i0 [expr {[dict get $figures i0_ma] * 1e-3}]
    set t0 [expr {[dict get $figures t0_ps] * 1e-12}]
    set span [expr {($cut - $peak) * 1e-12}]
    expr {($i0 * $t0 * log(1.0 + $span / $t0) + $i0 * $rise * 1e-12 / 2.0) / 1e-12}
}

# Least rms of (I0 / (1 + t/t0) / excess - 1) over the samples from the peak
# that stay above a tenth of the peak excess, by a plain scan of t0 in steps
# of 0.1 % with I0 solved at each
proc scanned_fit_error {values rest peak} {
    set excess [lmap value [lrange $values $peak end] {expr {$value - $rest}}]
    set floor [expr {0.1 * [lindex $excess 0]}]
    set kept {}
    foreach value $excess {
        if {$value <= $floor} {
            break
        }
        lappend kept $value
    }
    set least 1e9
    for {set t0 5.0} {$t0 < 2000.0} {set t0 [expr {$t0 * 1.001}]} {
        set a 0.0
        set b 0.0
        set i 0
        foreach value $kept {
            set g [expr {1.0 / ((1.0 + $i / $t0) * $value)}]
            set a [expr {$a + $g}]
            set b [expr {$b + $g * $g}]
            incr i
        }
        set i0 [expr {$a / $b}]
        set sum 0.0
        set i 0
        foreach value $kept {
            set sum [expr {$sum + ($i0 / ((1.0 + $i / $t0) * $value) - 1.0)**2}]
            incr i
        }
        set least [expr {min($least, sqrt($sum / [llength $kept]))}]
    }
    return $least
}

# Root of a function between two points where it has opposite signs
proc bisect {function low high} {
    set negative [expr {[{*}$function $low] < 0}]
    for {set i 0} {$i < 50} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {([{*}$function $middle] < 0) == $negative} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Fit error of the nominal spike with a ripple on its decay
proc ripple_error {ripple} {
    set excess [lmap value [spike ripple $ripple] {expr {$value - 0.3e-3}}]
    dict get [wellsizer::spike::fit $excess 1e-12 300] error
}

# The nominal spike and its figures

set nominal_values [spike]
set nominal_folder [bench nominal $nominal_values]

test spike-1.1 {the command prints the six figures in order and nothing else} -body {
    lassign [measure spike $nominal_folder] status out errors
    list $status [dict keys [figures $out]] $errors
} -result {0 {i0_ma t0_ps ctail_pf fit_error charge_pc rest_ua} {}}

test spike-1.2 {I0, t0, the rest current and the fit error of the nominal spike} -body {
    set figures [measured $nominal_folder]
    list [expr {[ratio [dict get $figures i0_ma] 20.0] < 0.02}] [expr {[ratio [dict get $figures t0_ps] 95.0] < 0.02}] \
        [expr {[ratio [dict get $figures rest_ua] 300.0] < 0.01}] [expr {[dict get $figures fit_error] < 0.001}]
} -result {1 1 1 1}

test spike-1.3 {the tail capacitance is I0 t0 / VT} -body {
    set figures [measured $nominal_folder]
    expr {[ratio [dict get $figures ctail_pf] [expr {20e-3 * 95e-12 / [thermal 27] / 1e-12}]] < 0.02}
} -result 1

test spike-1.4 {twice the t0 reads twice the t0} -body {
    set single [measured $nominal_folder]
    set double [measured [bench double_t0 [spike t0 190.0]]]
    list [expr {[ratio [dict get $double t0_ps] [expr {2.0 * [dict get $single t0_ps]}]] < 0.02}] \
        [expr {[ratio [dict get $double i0_ma] [dict get $single i0_ma]] < 0.02}]
} -result {1 1}

test spike-1.5 {one capacitance at -40 C and 85 C: the same ctail, t0 in the ratio of absolute temperatures} -body {
    set capacitance [expr {20e-3 * 95e-12 / [thermal 27]}]
    foreach celsius {-40 85} {
        set t0 [expr {$capacitance * [thermal $celsius] / 20e-3 / 1e-12}]
        set at($celsius) [measured [bench fixed_$celsius [spike t0 $t0] $celsius]]
    }
    set cold [dict get $at(-40) ctail_pf]
    set hot [dict get $at(85) ctail_pf]
    list [expr {[ratio $cold [expr {$capacitance / 1e-12}]] < 0.02}] [expr {[ratio $hot $cold] < 0.02}] \
        [expr {[ratio [expr {[dict get $at(85) t0_ps] / [dict get $at(-40) t0_ps]}] [expr {358.15 / 233.15}]] < 0.02}]
} -result {1 1 1}

test spike-1.6 {the charge of the nominal spike is the cut hyperbola's and the rise's} -body {
    set figures [measured $nominal_folder]
    expr {[ratio [dict get $figures charge_pc] [expected_charge $figures $nominal_values 0.3e-3 300 30]] < 0.02}
} -result 1

test spike-1.7 {a spike cut at half the time gives the smaller charge of its shorter hyperbola} -body {
    set values [spike cut 1150]
    set figures [measured [bench half_cut $values]]
    set full [measured $nominal_folder]
    list [expr {[ratio [dict get $figures charge_pc] [expected_charge $figures $values 0.3e-3 300 30]] < 0.02}] \
        [expr {[dict get $figures charge_pc] < 0.9 * [dict get $full charge_pc]}]
} -result {1 1}

test spike-1.8 {a spike starting 400 ps late measures the same} -body {
    set late [measured [bench late [spike peak 700]]]
    set figures [measured $nominal_folder]
    lmap name {i0_ma t0_ps charge_pc} {expr {[ratio [dict get $late $name] [dict get $figures $name]] < 0.001}}
} -result {1 1 1}

test spike-1.9 {the fit error of a rippled decay agrees with a plain scan of t0} -body {
    set values [spike ripple 0.04]
    set figures [measured [bench rippled $values]]
    list [expr {[dict get $figures fit_error] > 0.01}] \
        [expr {[ratio [dict get $figures fit_error] [scanned_fit_error $values 0.3e-3 300]] < 1e-3}]
} -result {1 1}

# Shapes and runs the command refuses

test spike-2.1 {an exponential decay with the same peak is refused as a poor fit} -body {
    refused {poor fit to a hyperbola} spike [bench exponential [spike shape exponential t0 300.0]]
} -result {1 {} 1 1}

test spike-2.2 {a missing spike.txt is refused} -body {
    write_text [file join $work missing temperature.txt] "temperature 27\n"
    refused {cannot read .*missing/spike.txt} spike [file join $work missing]
} -result {1 {} 1 1}

test spike-2.3 {an empty spike.txt is refused} -body {
    set folder [bench empty $nominal_values]
    write_text [file join $folder spike.txt] ""
    refused {spike.txt:1: no header line} spike $folder
} -result {1 {} 1 1}

test spike-2.4 {a spike.txt cut short is refused} -body {
    set folder [bench truncated $nominal_values]
    set lines [split [read_text [file join $folder spike.txt]] \n]
    write_text [file join $folder spike.txt] [join [lrange $lines 0 2500] \n]\n
    refused {spike.txt: no `samples N` line} spike $folder
} -result {1 {} 1 1}

test spike-2.5 {a garbled number is refused} -body {
    set folder [bench garbled $nominal_values]
    set lines [split [read_text [file join $folder spike.txt]] \n]
    lset lines 150 " 2.01490000e-08  3.0000x000e-04 "
    write_text [file join $folder spike.txt] [join $lines \n]
    refused {spike.txt:151: not a pair of plain numbers} spike $folder
} -result {1 {} 1 1}

test spike-2.6 {a vector other than itail is refused} -body {
    set folder [bench vector $nominal_values]
    set text [read_text [file join $folder spike.txt]]
    write_text [file join $folder spike.txt] [string map {itail vtail} $text]
    refused {the vector is vtail, not itail} spike $folder
} -result {1 {} 1 1}

test spike-2.7 {a 2 ps step is refused} -body {
    refused {the time step is 2e-12 s, not 1e-12 s} spike [bench coarse $nominal_values 27 2e-12]
} -result {1 {} 1 1}

test spike-2.8 {a missing temperature.txt is refused} -body {
    set folder [bench no_temperature $nominal_values]
    file delete [file join $folder temperature.txt]
    refused {cannot read .*no_temperature/temperature.txt} spike $folder
} -result {1 {} 1 1}

foreach {number name text pattern} {
    2.9  empty          ""                                   {not exactly one `temperature NUMBER` line}
    2.10 word           "temperature warm\n"                 {not exactly one `temperature NUMBER` line}
    2.11 two_lines      "temperature 27\ntemperature 27\n"   {not exactly one `temperature NUMBER` line}
    2.12 nan            "temperature nan\n"                  {not exactly one `temperature NUMBER` line}
    2.13 bare_number    "27\n"                               {not exactly one `temperature NUMBER` line}
    2.14 blank_after    "temperature 27\n\n"                 {not exactly one `temperature NUMBER` line}
    2.15 absolute_zero  "temperature -273.15\n"              {temperature -273.15 is not above absolute zero}
} {
    test spike-$number "a temperature.txt holding $name is refused" -body {
        set folder [bench temperature_$name $nominal_values]
        write_text [file join $folder temperature.txt] $text
        refused "temperature.txt: $pattern" spike $folder
    } -result {1 {} 1 1}
}

test spike-2.16 {a temperature without a final newline or as an exponent reads} -body {
    set folder [bench temperature_forms $nominal_values]
    lmap text {"temperature 27" "  temperature   2.7e+01  \n"} {
        write_text [file join $folder temperature.txt] $text
        format %.1f [dict get [measured $folder] ctail_pf]
    }
} -result {73.5 73.5}

test spike-2.17 {a flat run is refused} -body {
    refused {no spike: the peak is \S+ uA above the rest current} spike [bench flat [lrepeat 5000 0.3e-3]]
} -result {1 {} 1 1}

test spike-2.18 {a spike that never falls to a tenth of its peak is refused} -body {
    refused {does not fall to 10 % of its peak within the window} spike [bench slow [spike t0 1000.0 cut {}]]
} -result {1 {} 1 1}

test spike-2.19 {a spike that is never cut is refused} -body {
    refused {the spike is not cut within the window} spike [bench uncut [spike cut {}]]
} -result {1 {} 1 1}

test spike-2.20 {a peak in the first 100 ps is refused} -body {
    refused {the peak lies in the first 100 ps} spike [bench early [spike peak 70]]
} -result {1 {} 1 1}

test spike-2.21 {a noisy rest is refused} -body {
    set values [spike]
    for {set i 0} {$i < 100} {incr i} {
        lset values $i [expr {0.3e-3 + ($i % 2 ? 0.5e-3 : -0.5e-3)}]
    }
    refused {the rest current is not quiet: it spreads over 5 %} spike [bench noisy $values]
} -result {1 {} 1 1}

test spike-2.22 {a current of the wrong sign is refused} -body {
    refused {the rest current -300 uA is not above zero} spike [bench negative [lmap value $nominal_values {expr {-$value}}]]
} -result {1 {} 1 1}

test spike-2.23 {an unknown bench is refused and the known ones named} -body {
    lassign [measure nokit $nominal_folder] status out errors
    list $status $out [string trim $errors]
} -result {1 {} {wellsizer: no bench named nokit (known: pulse, spike)}}

# Either side of each limit

test spike-3.1 {a fit error just below 0.1 is measured} -body {
    set ripple [bisect {apply {{ripple} {expr {[ripple_error $ripple] - 0.099}}}} 0.0 0.4]
    set figures [measured [bench ripple_inside [spike ripple $ripple]]]
    format %.3f [dict get $figures fit_error]
} -result 0.099

test spike-3.2 {a fit error just above 0.1 is refused} -body {
    set ripple [bisect {apply {{ripple} {expr {[ripple_error $ripple] - 0.101}}}} 0.0 0.4]
    refused {poor fit to a hyperbola: rms error 0.1010, above 0.1} spike [bench ripple_outside [spike ripple $ripple]]
} -result {1 {} 1 1}

test spike-3.3 {a decay over 20 samples is fitted, over 19 refused} -body {
    set fitted [measured [bench twenty [spike t0 2.2]]]
    list [expr {[ratio [dict get $fitted t0_ps] 2.2] < 0.02}] \
        [refused {falls to 10 % of its peak in 19 samples, fewer than the 20} spike [bench nineteen [spike t0 2.1]]]
} -result {1 {1 {} 1 1}}

test spike-3.4 {a rest spread of 1.9 % of the peak excess is quiet, either order} -body {
    lmap order {1 -1} {
        set values [spike]
        for {set i 0} {$i < 100} {incr i} {
            lset values $i [expr {0.3e-3 + ($i % 2 ? $order : -$order) * 0.19e-3}]
        }
        format %.1f [dict get [measured [bench quiet $values]] rest_ua]
    }
} -result {300.0 300.0}

test spike-3.5 {a rest spread of 2.1 % of the peak excess is refused, either order} -body {
    lmap order {1 -1} {
        set values [spike]
        for {set i 0} {$i < 100} {incr i} {
            lset values $i [expr {0.3e-3 + ($i % 2 ? $order : -$order) * 0.21e-3}]
        }
        refused {spreads over 2.1 %} spike [bench loud $values]
    }
} -result {{1 {} 1 1} {1 {} 1 1}}

test spike-3.6 {one sample 1.9 % above the rest at either end of the first 100 ps is quiet, 2.1 % is not} -body {
    set results {}
    foreach index {0 99} {
        foreach share {0.019 0.021} {
            set values [spike]
            lset values $index [expr {0.3e-3 + $share * 20e-3}]
            lappend results [catch {measured [bench lone_sample $values]}]
        }
    }
    set results
} -result {0 1 0 1}

test spike-3.7 {a peak 10.1 times the rest above it is measured, 9.9 times refused} -body {
    set measured [measured [bench tall [spike i0 3.03e-3]]]
    list [format %.3f [dict get $measured i0_ma]] \
        [refused {no spike: the peak is 9.9 times the rest current above it, not above 10} spike [bench short [spike i0 2.97e-3]]]
} -result {3.030 {1 {} 1 1}}

test spike-3.8 {a peak 1.01 uA above a tiny rest is measured, 0.99 uA refused} -body {
    set small {rest 0.05e-6 floor 0.01e-6}
    set measured [measured [bench tiny [spike {*}$small i0 1.01e-6]]]
    list [format %.3f [expr {[dict get $measured i0_ma] * 1e3}]] \
        [refused {no spike: the peak is 0.99 uA above the rest current, not above 1 uA} spike [bench tinier [spike {*}$small i0 0.99e-6]]]
} -result {1.010 {1 {} 1 1}}

test spike-3.9 {a peak at sample 100 is measured, at sample 99 refused} -body {
    set measured [measured [bench edge_after [spike peak 100 rise 1]]]
    list [expr {[ratio [dict get $measured t0_ps] 95.0] < 0.02}] \
        [refused {the peak lies in the first 100 ps} spike [bench edge_inside [spike peak 99 rise 1]]]
} -result {1 {1 {} 1 1}}

test spike-3.10 {a time step 0.9e-3 off 1 ps is measured, 1.1e-3 off refused} -body {
    set measured [measured [bench step_inside $nominal_values 27 1.0009e-12]]
    list [expr {[ratio [dict get $measured t0_ps] [expr {95.0 * 1.0009}]] < 0.02}] \
        [refused {the time step is 1.0011e-12 s} spike [bench step_outside $nominal_values 27 1.0011e-12]]
} -result {1 {1 {} 1 1}}

# With t0 at 95.05 ps the excess first falls to a tenth 856 ps after the
# peak, and a step cut at `cut` puts the first sample below rest at cut + 1.

test spike-3.11 {a cut 101 ps after the decay reaches a tenth is measured, 99 ps refused} -body {
    set measured [measured [bench cut_after [spike t0 95.05 cut 956 fall 1]]]
    list [expr {[ratio [dict get $measured t0_ps] 95.05] < 0.02}] \
        [refused {the spike is cut 99 ps after it falls to 10 % of its peak, less than 100 ps} \
            spike [bench cut_close [spike t0 95.05 cut 954 fall 1]]]
} -result {1 {1 {} 1 1}}

test spike-3.12 {a spike cut before it decays to a tenth is refused} -body {
    refused {the spike is cut \d+ ps after it falls to 10 % of its peak} spike [bench cut_early [spike t0 190.0 cut 1150]]
} -result {1 {} 1 1}

# The peak and the fit on their own

test spike-4.1 {the peak is the larger of two, either order, and the first of equal ones} -body {
    lmap values {{0.0 3.0 0.0 2.0 0.0} {0.0 2.0 0.0 3.0 0.0} {0.0 3.0 0.0 3.0 0.0}} {wellsizer::spike::peak $values}
} -result {1 3 1}

test spike-4.2 {an excess rising with time is refused as a poor fit} -body {
    set excess {}
    for {set i 0} {$i < 40} {incr i} {
        lappend excess [expr {1e-3 * (1.0 + $i / 40.0)}]
    }
    wellsizer::spike::fit [concat $excess {0.0}] 1e-12 0
} -returnCodes error -match glob -result {spike: poor fit to a hyperbola: the least error lies at the end of the searched t0*}

cleanupTests
