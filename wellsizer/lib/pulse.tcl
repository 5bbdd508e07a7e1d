# Figures of one pulse window and the signal processing behind them

package require Tcl 8.6
package require math::fourier
package provide wellsizer::pulse 0.1

namespace eval ::wellsizer::pulse {
    variable least_points 16384
    variable quiet 0.1
    variable library [file dirname [file normalize [info script]]]
}

proc ::wellsizer::pulse::fail {message} {
    return -code error -errorcode {WELLSIZER PULSE} "pulse: $message"
}

proc ::wellsizer::pulse::power_of_two {least} {
    set points 1
    while {$points < $least} {
        set points [expr {2 * $points}]
    }
    return $points
}

# The transform of a window zero padded to a power of two, which
# math::fourier computes as an FFT (any other length takes the slow DFT)
proc ::wellsizer::pulse::transform {values points} {
    set padding [expr {$points - [llength $values]}]
    return [math::fourier::dft [concat $values [lrepeat $padding 0.0]]]
}

# Energy spectrum |X(f)|^2 from 0 Hz up to the Nyquist frequency, padded to
# at least four times the window for fine bins: {resolution HZ power LIST}
proc ::wellsizer::pulse::spectrum {values step} {
    variable least_points
    set points [power_of_two [expr {max($least_points, 4 * [llength $values])}]]
    set power {}
    foreach bin [lrange [transform $values $points] 0 [expr {$points / 2}]] {
        lassign $bin real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
    }
    return [dict create resolution [expr {1.0 / ($points * $step)}] power $power]
}

# The contiguous run of points around the largest one that are at or above
# a fraction of it: {peak INDEX lower INDEX upper INDEX}. Both edges are
# interpolated linearly between the points on either side of the crossing.
# An edge is empty where the run reaches the end of the list.
proc ::wellsizer::pulse::run {values fraction} {
    set peak 0
    set largest [lindex $values 0]
    set index 0
    foreach value $values {
        if {$value > $largest} {
            set largest $value
            set peak $index
        }
        incr index
    }
    if {$largest <= 0.0} {
        fail "no point above zero to take a fraction of"
    }
    set threshold [expr {$fraction * $largest}]

    set lower {}
    set index $peak
    while {$index > 0 && [lindex $values $index-1] >= $threshold} {
        incr index -1
    }
    if {$index > 0} {
        set below [lindex $values $index-1]
        set above [lindex $values $index]
        set lower [expr {$index - ($above - $threshold) / ($above - $below)}]
    }

    set upper {}
    set last [expr {[llength $values] - 1}]
    set index $peak
    while {$index < $last && [lindex $values $index+1] >= $threshold} {
        incr index
    }
    if {$index < $last} {
        set above [lindex $values $index]
        set below [lindex $values $index+1]
        set upper [expr {$index + ($above - $threshold) / ($above - $below)}]
    }
    return [dict create peak $peak lower $lower upper $upper]
}

# Band of an energy spectrum around its peak, down to a fraction of the peak
# power: {low HZ high HZ}
proc ::wellsizer::pulse::band {spectrum fraction} {
    set run [run [dict get $spectrum power] $fraction]
    set level [format "%.0f dB" [expr {10.0 * log10($fraction)}]]
    if {[dict get $run lower] eq ""} {
        fail "the $level band reaches 0 Hz"
    }
    if {[dict get $run upper] eq ""} {
        fail "the $level band reaches the Nyquist frequency"
    }
    set resolution [dict get $spectrum resolution]
    return [dict create low [expr {[dict get $run lower] * $resolution}] \
        high [expr {[dict get $run upper] * $resolution}]]
}

# Magnitude of the analytic signal. The window is padded to at least twice
# its length, so the circular wrap-around of the inverse transform lands in
# the padding rather than on the window.
proc ::wellsizer::pulse::envelope {values} {
    set count [llength $values]
    set points [power_of_two [expr {2 * $count}]]
    set half [expr {$points / 2}]

    # one-sided spectrum
    set bins {}
    set index 0
    foreach bin [transform $values $points] {
        lassign $bin real imaginary
        if {$index == 0 || $index == $half} {
            lappend bins [list $real $imaginary]
        } elseif {$index < $half} {
            lappend bins [list [expr {2.0 * $real}] [expr {2.0 * $imaginary}]]
        } else {
            lappend bins {0.0 0.0}
        }
        incr index
    }

    set envelope {}
    foreach sample [lrange [math::fourier::inverse_dft $bins] 0 $count-1] {
        lassign $sample real imaginary
        lappend envelope [expr {hypot($real, $imaginary)}]
    }
    return $envelope
}

# Crossings of an envelope at a fraction of its maximum, in seconds from the
# window's first sample: {lower SECONDS upper SECONDS}
proc ::wellsizer::pulse::crossings {envelope step fraction} {
    set run [run $envelope $fraction]
    foreach edge {lower upper} end {start end} {
        if {[dict get $run $edge] eq ""} {
            fail "the envelope is still above [format %g [expr {100.0 * $fraction}]] % of its maximum\
                at the $end of the window, so the pulse is not inside the window"
        }
    }
    return [dict create lower [expr {[dict get $run lower] * $step}] upper [expr {[dict get $run upper] * $step}]]
}

# The transforms pad the window with zeros, so the output must be at rest
# where the window opens and closes. The first and last samples must stay
# below `quiet` times the envelope's maximum, and the analytic envelope droops
# towards a cut, so a cut that falls on a zero of the carrier is caught by
# guards: the first `start` and the last `end` samples must stay below
# `fraction` of the maximum. The start guard is short because a testbench
# opens its window only a little before the pulse (the core's, 100 ps).
proc ::wellsizer::pulse::inside {values envelope start end fraction} {
    variable quiet
    set largest [tcl::mathfunc::max {*}$envelope]
    foreach side {start end} value [list [lindex $values 0] [lindex $values end]] {
        if {abs($value) >= $quiet * $largest} {
            fail "the signal is at [format %.3g [expr {100.0 * abs($value) / $largest}]] % of the envelope's\
                maximum at the $side of the window, so the pulse is not inside the window"
        }
    }
    set start [expr {min($start, [llength $values])}]
    set end [expr {min($end, [llength $values])}]
    foreach side {start end} guarded [list [lrange $values 0 $start-1] [lrange $values end-[expr {$end - 1}] end]] \
            count [list $start $end] {
        foreach value $guarded {
            if {abs($value) >= $fraction * $largest} {
                fail "the signal reaches [format %g [expr {100.0 * $fraction}]] % of the envelope's maximum\
                    within $count samples of the $side of the window, so the pulse is not inside the window"
            }
        }
    }
}

proc ::wellsizer::pulse::swing {values} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {$high == $low} {
        fail "the window is flat at $high"
    }
    return [expr {$high - $low}]
}

# The figures of a waveform from wellsizer::waveform::read. The band is the
# FCC one, the -10 dB run of the energy spectrum around its peak, and the
# centre frequency is its midpoint. fwhm_end_ns is the envelope's trailing
# half-level crossing, counted from the window's first sample.
proc ::wellsizer::pulse::figures {waveform} {
    set values [dict get $waveform values]
    set step [dict get $waveform step]
    set swing [swing $values]
    set band [band [spectrum $values $step] 0.1]
    set low [dict get $band low]
    set high [dict get $band high]
    set centre [expr {($low + $high) / 2.0}]

    # guards of half a carrier period at the start and two at the end
    set envelope [envelope $values]
    set half [crossings $envelope $step 0.5]
    set period [expr {1.0 / ($centre * $step)}]
    inside $values $envelope [expr {int(ceil(0.5 * $period))}] [expr {int(ceil(2.0 * $period))}] 0.5

    return [dict create \
        fc_ghz [expr {$centre / 1e9}] \
        bw10_mhz [expr {($high - $low) / 1e6}] \
        fwhm_ns [expr {([dict get $half upper] - [dict get $half lower]) / 1e-9}] \
        vpp_mv [expr {$swing / 1e-3}] \
        fwhm_end_ns [expr {[dict get $half upper] / 1e-9}]]
}

# Mean of a current sampled on a uniform step over the whole window, by the
# trapezoidal rule, so that a window of one period counts each instant once
proc ::wellsizer::pulse::mean {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a mean needs two samples or more, not $count"
    }
    set sum [expr {([lindex $values 0] + [lindex $values end]) / 2.0}]
    foreach value [lrange $values 1 end-1] {
        set sum [expr {$sum + $value}]
    }
    return [expr {$sum / ($count - 1)}]
}

# The figures of a pulse.txt from the testbench, each error naming the file.
# Its first column is the differential output vd, and its column ivreg the
# current that VREG delivers, whose mean over the window is vreg_ma.
proc ::wellsizer::pulse::measure {path} {
    set waveform [wellsizer::waveform::read $path]
    try {
        if {[dict get $waveform vector] ne "vd"} {
            fail "the first vector is [dict get $waveform vector], not vd"
        }
        if {![dict exists $waveform columns ivreg]} {
            fail "no ivreg column, the current drawn from VREG, so vreg_ma cannot be measured"
        }
        set figures [figures $waveform]
        dict set figures vreg_ma [expr {[mean [dict get $waveform columns ivreg]] / 1e-3}]
        return $figures
    } trap {WELLSIZER PULSE} {message} {
        return -code error -errorcode {WELLSIZER PULSE} [regsub {^pulse: } $message "pulse: $path: "]
    }
}

# The figures of the pulse.txt in each folder, each read by a tclsh of its
# own so that the transforms run side by side: {folder figures ...}
proc ::wellsizer::pulse::measure_all {folders} {
    variable library
    set runs {}
    foreach folder $folders {
        set script [string map [list @library [list $library] @path [list [file join $folder pulse.txt]]] {
            foreach name {design waveform pulse} {
                source [file join @library $name.tcl]
            }
            if {[catch {wellsizer::pulse::measure @path} result]} {
                puts "refused $result"
                exit 1
            }
            puts "figures $result"
        }]
        lappend runs $folder $folder [list [info nameofexecutable] << $script]
    }
    set measured {}
    foreach {folder output} [wellsizer::spice::commands $runs] {
        if {[regexp -line {^refused (.*)$} $output -> message]} {
            return -code error -errorcode {WELLSIZER PULSE} $message
        }
        if {![regexp -line {^figures (.*)$} $output -> figures] || [catch {dict size $figures}]} {
            fail "[file join $folder pulse.txt]: the measurement gave no figures: [string trim $output]"
        }
        dict set measured $folder $figures
    }
    return $measured
}

# About four significant figures as a plain decimal, never with an exponent
proc ::wellsizer::pulse::decimal {value} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, 3 - int(floor(log10(abs($value)))))}]
    return [format %.*f $places $value]
}
