# Figures of one spike in the tail current of the pulse generator's mirror

package require Tcl 8.6
package provide wellsizer::spike 0.1

namespace eval ::wellsizer::spike {
    variable step 1e-12
    variable step_tolerance 1e-3
    variable rest_span 100e-12
    variable quiet 0.02
    variable least_spike 1e-6
    variable spike_over_rest 10.0
    variable fraction 0.1
    variable least_fitted 20
    variable fit_limit 0.10
    variable grid 80
    variable reach 100.0
    variable cut_margin 100e-12
    variable boltzmann 1.380649e-23
    variable elementary_charge 1.602176634e-19
}

proc ::wellsizer::spike::fail {message} {
    return -code error -errorcode {WELLSIZER SPIKE} "spike: $message"
}

# Index of the largest value, the first one where several are equal
proc ::wellsizer::spike::peak {values} {
    set peak 0
    set index 0
    foreach value $values {
        if {$value > [lindex $values $peak]} {
            set peak $index
        }
        incr index
    }
    return $peak
}

# Degrees Celsius from a file holding one `temperature NUMBER` line
proc ::wellsizer::spike::temperature {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[string index $text end] eq "\n"} {
        set text [string range $text 0 end-1]
    }
    if {[string first \n $text] >= 0 || ![regexp {^\s*temperature\s+(\S+)\s*$} $text -> value]
            || ![wellsizer::design::number $value]} {
        fail "$path: not exactly one `temperature NUMBER` line"
    }
    if {$value <= -273.15} {
        fail "$path: temperature $value is not above absolute zero"
    }
    return [expr {double($value)}]
}

# Relative error of I0 / (1 + t/t0) against the excess at one t0, with the
# I0 that makes it least (closed form): {i0 AMPERES error FRACTION}
proc ::wellsizer::spike::relative {times values t0} {
    set sum 0.0
    set squares 0.0
    foreach time $times value $values {
        set ratio [expr {1.0 / ((1.0 + $time / $t0) * $value)}]
        set sum [expr {$sum + $ratio}]
        set squares [expr {$squares + $ratio * $ratio}]
    }
    set mean [expr {max(0.0, 1.0 - $sum * $sum / ([llength $values] * $squares))}]
    return [list [expr {$sum / $squares}] [expr {sqrt($mean)}]]
}

# Least squares of the relative error of rest + I0 / (1 + t/t0) from the
# peak up to the last sample above `fraction` of the peak excess. Relative
# error weighs the tail as much as the peak, which is where the core's
# critical current falls. t0 is searched on a logarithmic grid and refined
# by golden section: {i0 AMPERES t0 SECONDS error FRACTION end INDEX}
proc ::wellsizer::spike::fit {excess step peak} {
    variable fraction
    variable least_fitted
    variable grid
    variable reach
    set floor [expr {$fraction * [lindex $excess $peak]}]
    set end $peak
    while {$end < [llength $excess] && [lindex $excess $end] > $floor} {
        incr end
    }
    if {$end == [llength $excess]} {
        fail "the spike does not fall to [format %g [expr {100.0 * $fraction}]] % of its peak within the window"
    }
    set count [expr {$end - $peak}]
    if {$count < $least_fitted} {
        fail "the spike falls to [format %g [expr {100.0 * $fraction}]] % of its peak in $count samples,\
            fewer than the $least_fitted a fit needs"
    }
    set values [lrange $excess $peak $end-1]
    set times {}
    for {set i 0} {$i < $count} {incr i} {
        lappend times [expr {$i * $step}]
    }

    # grid over t0 from the span / reach to the span * reach
    set span [expr {$count * $step}]
    set low [expr {log($span / $reach)}]
    set high [expr {log($span * $reach)}]
    set best 0
    set errors {}
    for {set i 0} {$i <= $grid} {incr i} {
        set t0 [expr {exp($low + ($high - $low) * $i / $grid)}]
        lappend errors [lindex [relative $times $values $t0] 1]
        if {[lindex $errors $i] < [lindex $errors $best]} {
            set best $i
        }
    }
    if {$best == 0 || $best == $grid} {
        fail "poor fit to a hyperbola: the least error lies at the end of the searched t0,\
            [format %.3g [expr {exp($best == 0 ? $low : $high)}]] s"
    }

    # golden section between the grid's neighbours of the least
    set left [expr {$low + ($high - $low) * ($best - 1) / $grid}]
    set right [expr {$low + ($high - $low) * ($best + 1) / $grid}]
    set golden [expr {(sqrt(5.0) - 1.0) / 2.0}]
    for {set i 0} {$i < 60} {incr i} {
        set inner [expr {$right - $golden * ($right - $left)}]
        set outer [expr {$left + $golden * ($right - $left)}]
        if {[lindex [relative $times $values [expr {exp($inner)}]] 1] < [lindex [relative $times $values [expr {exp($outer)}]] 1]} {
            set right $outer
        } else {
            set left $inner
        }
    }
    set t0 [expr {exp(($left + $right) / 2.0)}]
    lassign [relative $times $values $t0] i0 error
    return [dict create i0 $i0 t0 $t0 error $error end $end]
}

# The six figures of a waveform from wellsizer::waveform::read at a
# temperature in degrees Celsius
proc ::wellsizer::spike::figures {waveform celsius} {
    variable step
    variable step_tolerance
    variable rest_span
    variable quiet
    variable least_spike
    variable spike_over_rest
    variable fraction
    variable fit_limit
    variable cut_margin
    variable boltzmann
    variable elementary_charge
    if {[dict get $waveform vector] ne "itail"} {
        fail "the vector is [dict get $waveform vector], not itail"
    }
    set spacing [dict get $waveform step]
    if {abs($spacing / $step - 1.0) > $step_tolerance} {
        fail "the time step is [format %g $spacing] s, not [format %g $step] s"
    }
    set values [dict get $waveform values]

    # rest and peak
    set count [expr {int(round($rest_span / $step))}]
    set opening [lrange $values 0 $count-1]
    set rest [expr {[tcl::mathop::+ {*}$opening] / $count}]
    set peak [peak $values]
    set excess [lmap value $values {expr {$value - $rest}}]
    set height [lindex $excess $peak]
    if {$height <= $least_spike} {
        fail "no spike: the peak is [format %.3g [expr {$height / 1e-6}]] uA above the rest current,\
            not above [format %g [expr {$least_spike / 1e-6}]] uA"
    }
    if {$peak < $count} {
        fail "the peak lies in the first [format %g [expr {$rest_span / 1e-12}]] ps,\
            where the rest current is taken"
    }
    if {$rest <= 0.0} {
        fail "the rest current [format %.3g [expr {$rest / 1e-6}]] uA is not above zero"
    }
    if {$height <= $spike_over_rest * $rest} {
        fail "no spike: the peak is [format %.3g [expr {$height / $rest}]] times the rest current above it,\
            not above [format %g $spike_over_rest]"
    }
    set spread [expr {[tcl::mathfunc::max {*}$opening] - [tcl::mathfunc::min {*}$opening]}]
    if {$spread > $quiet * $height} {
        fail "the rest current is not quiet: it spreads over [format %.3g [expr {100.0 * $spread / $height}]] %\
            of the peak excess in the first [format %g [expr {$rest_span / 1e-12}]] ps,\
            above [format %g [expr {100.0 * $quiet}]] %"
    }

    # hyperbolic decay and its cut
    # A spike cut before it has decayed to the floor puts the falling edge
    # into the fit, which still fits fairly well but skews I0 and t0. The cut
    # must come at least `cut_margin` after the fitted run ends to avoid that.
    set fit [fit $excess $spacing $peak]
    set end [dict get $fit end]
    set cut $end
    while {$cut < [llength $excess] && [lindex $excess $cut] >= 0.0} {
        incr cut
    }
    if {$cut == [llength $excess]} {
        fail "the spike is not cut within the window: the current stays at or above rest to its end"
    }
    if {($cut - $end) * $spacing < $cut_margin} {
        fail "the spike is cut [format %.0f [expr {($cut - $end) * $spacing / 1e-12}]] ps after it falls to\
            [format %g [expr {100.0 * $fraction}]] % of its peak, less than\
            [format %g [expr {$cut_margin / 1e-12}]] ps, so the fit would hold the cut"
    }
    if {[dict get $fit error] > $fit_limit} {
        fail "poor fit to a hyperbola: rms error [format %.4f [dict get $fit error]], above $fit_limit"
    }

    # charge from the rise to the cut
    # The quiet rest keeps every sample of the first 100 ps below the floor,
    # so this walk stops before the start of the window.
    set floor [expr {$fraction * $height}]
    set rise $peak
    while {[lindex $excess $rise] >= $floor} {
        incr rise -1
    }
    set charge 0.0
    foreach left [lrange $excess $rise $cut-1] right [lrange $excess $rise+1 $cut] {
        set charge [expr {$charge + ($left + $right) / 2.0 * $spacing}]
    }

    set thermal [expr {$boltzmann * ($celsius + 273.15) / $elementary_charge}]
    set i0 [dict get $fit i0]
    set t0 [dict get $fit t0]
    return [dict create \
        i0_ma [expr {$i0 / 1e-3}] \
        t0_ps [expr {$t0 / 1e-12}] \
        ctail_pf [expr {$i0 * $t0 / $thermal / 1e-12}] \
        fit_error [dict get $fit error] \
        charge_pc [expr {$charge / 1e-12}] \
        rest_ua [expr {$rest / 1e-6}]]
}

# The figures of a testbench's run folder, each error naming its file
proc ::wellsizer::spike::measure {folder} {
    set path [file join $folder spike.txt]
    try {
        set waveform [wellsizer::waveform::read $path]
    } trap {WELLSIZER WAVEFORM} {message} {
        fail [regsub {^waveform: } $message ""]
    }
    set celsius [temperature [file join $folder temperature.txt]]
    try {
        return [figures $waveform $celsius]
    } trap {WELLSIZER SPIKE} {message} {
        return -code error -errorcode {WELLSIZER SPIKE} [regsub {^spike: } $message "spike: $path: "]
    }
}
