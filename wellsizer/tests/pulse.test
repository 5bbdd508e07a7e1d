# wellsizer measure pulse against closed-form pulses, and the waveforms it refuses

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests pulse]
set cases [file join $root tests cases pulse]
file delete -force $work
file mkdir $work
set pi [expr {acos(-1)}]

# Sum of Gaussian-enveloped tones sampled at 1 ps from 10 ns. Each tone is
# {amplitude centre sigma frequency ?phase_time?} and its carrier is a cosine
# with its crest at phase_time, the centre unless given.
proc tones {span args} {
    set count [expr {int(round($span / 1e-12)) + 1}]
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {10e-9 + $i * 1e-12}]
        set value 0.0
        foreach tone $args {
            lassign $tone amplitude centre sigma frequency phase_time
            if {$phase_time eq ""} {
                set phase_time $centre
            }
            set value [expr {$value + $amplitude * exp(-(($time - $centre)**2) / (2.0 * $sigma**2))
                * cos(2.0 * $::pi * $frequency * ($time - $phase_time))}]
        }
        lappend values $value
    }
    return $values
}

# A testbench folder holding pulse.txt as the deck writes it, with VREG
# delivering a steady 1 mA
proc bench {name values {start 10e-9} {step 1e-12}} {
    set lines [list " time            vd              ivreg"]
    set i 0
    foreach value $values {
        lappend lines [format " %.8e  %.8e  %.8e " [expr {$start + $i * $step}] $value 1e-3]
        incr i
    }
    lappend lines "samples [llength $values]"
    write_text [file join $::work $name pulse.txt] [join $lines \n]\n
    return [file join $::work $name]
}

# A committed reader case copied into a folder of its own as pulse.txt
proc case {name} {
    set folder [file join $::work case_$name]
    file mkdir $folder
    file copy -force [file join $::cases $name.txt] [file join $folder pulse.txt]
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
    list $status $out [string match "wellsizer: *" $errors] [regexp -- $pattern $errors]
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

# Root of a function between two points where it has opposite signs
proc bisect {function low high} {
    set negative [expr {[{*}$function $low] < 0}]
    for {set i 0} {$i < 60} {incr i} {
        set middle [expr {($low + $high) / 2.0}]
        if {([{*}$function $middle] < 0) == $negative} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# Where a function with one extreme between two points has it, sense 1 for
# a maximum and -1 for a minimum
proc extreme {function low high sense} {
    for {set i 0} {$i < 80} {incr i} {
        set left [expr {$low + ($high - $low) / 3.0}]
        set right [expr {$high - ($high - $low) / 3.0}]
        if {$sense * [{*}$function $left] < $sense * [{*}$function $right]} {
            set low $left
        } else {
            set high $right
        }
    }
    return [expr {($low + $high) / 2.0}]
}

proc shifted {function offset x} {
    expr {[{*}$function $x] - $offset}
}

# Closed-form amplitude spectrum of two tones with Gaussian envelopes of the
# same sigma and centre: the phases agree, so the lobes add
proc lobes {sigma main side ratio frequency} {
    set alpha [expr {2.0 * $::pi**2 * $sigma**2}]
    expr {exp(-$alpha * ($frequency - $main)**2) + $ratio * exp(-$alpha * ($frequency - $side)**2)}
}

# Closed-form envelope of two humps on one carrier
proc humps {sigma main side ratio time} {
    expr {exp(-(($time - $main)**2) / (2.0 * $sigma**2)) + $ratio * exp(-(($time - $side)**2) / (2.0 * $sigma**2))}
}

# Dip between two lobes or humps and the larger crest: {dip crest}, both as
# positions, for a function whose larger crest lies near `main`
proc dip_and_crest {function main side reach} {
    set low [expr {min($main, $side)}]
    set high [expr {max($main, $side)}]
    set dip [extreme $function $low $high -1]
    if {$side > $main} {
        set crest [extreme $function [expr {$main - $reach}] $dip 1]
    } else {
        set crest [extreme $function $dip [expr {$main + $reach}] 1]
    }
    return [list $dip $crest]
}

# Depth of the dip below the crest as a fraction of the crest
proc depth {kind sigma main side ratio} {
    if {$kind eq "lobes"} {
        set function [list lobes $sigma $main $side $ratio]
        set reach 1e9
    } else {
        set function [list humps $sigma $main $side $ratio]
        set reach 0.5e-9
    }
    lassign [dip_and_crest $function $main $side $reach] dip crest
    expr {[{*}$function $dip] / [{*}$function $crest]}
}

# The smaller lobe or hump's ratio that puts the dip at a given depth
proc ratio_for {kind sigma main side target} {
    bisect [list apply {{kind sigma main side target ratio} {
        expr {[depth $kind $sigma $main $side $ratio] - $target}
    }} $kind $sigma $main $side $target] 0.2 1.0
}

# Crossings of a level around the larger crest: {lower upper}. When joined,
# the run spans both crests, otherwise it stops at the dip.
proc crossings {function main side reach level joined} {
    lassign [dip_and_crest $function $main $side $reach] dip crest
    set threshold [expr {$level * [{*}$function $crest]}]
    set target [list shifted $function $threshold]
    set low [expr {min($main, $side)}]
    set high [expr {max($main, $side)}]
    if {$joined} {
        return [list [bisect $target [expr {$low - 3 * $reach}] $low] \
            [bisect $target $high [expr {$high + 3 * $reach}]]]
    }
    if {$side > $main} {
        return [list [bisect $target [expr {$main - 3 * $reach}] $crest] [bisect $target $crest $dip]]
    }
    return [list [bisect $target $dip $crest] [bisect $target $crest [expr {$main + 3 * $reach}]]]
}

# The Gaussian: 6 GHz under an envelope of sigma 0.125 ns (FWHM 0.294 ns),
# 0.2 V at its crest, in the middle of a 5 ns window

set sigma 0.125e-9
set gaussian [bench gaussian [tones 5e-9 [list 0.2 12.5e-9 $sigma 6e9]]]
set fwhm_closed [expr {2.0 * $sigma * sqrt(2.0 * log(2.0))}]
set bw_closed [expr {sqrt(log(10.0)) / ($pi * $sigma)}]

test pulse-1.1 {the command prints the five figures in order and nothing else} -body {
    lassign [measure pulse $gaussian] status out errors
    set ::measured [figures $out]
    list $status [dict keys $::measured] $errors
} -result {0 {fc_ghz bw10_mhz fwhm_ns vpp_mv fwhm_end_ns vreg_ma} {}}

test pulse-1.2 {figures are plain decimals with four significant digits} -body {
    lmap value [dict values $measured] {
        expr {[regexp {^[0-9]+(\.[0-9]+)?$} $value]
            && [string length [string trimleft [string map {. {}} $value] 0]] == 4}
    }
} -result {1 1 1 1 1 1}

test pulse-1.10 {a steady 1 mA delivered by VREG reads as vreg_ma 1} -body {
    dict get $measured vreg_ma
} -result 1.000

# The window opens at 10 ns and the crest is at 12.5 ns, so the trailing
# half level falls 2.5 ns + sigma sqrt(2 ln 2) = 2.647 ns into the window
test pulse-1.11 {the trailing half-level crossing within 1 ps of the closed form, counted from the window's start} -body {
    set closed [expr {2.5e-9 + $sigma * sqrt(2.0 * log(2.0))}]
    expr {abs([dict get $measured fwhm_end_ns] * 1e-9 - $closed) < 1e-12}
} -result 1

test pulse-1.3 {centre frequency within 2 % of the carrier} -body {
    expr {[ratio [expr {[dict get $measured fc_ghz] * 1e9}] 6e9] < 0.02}
} -result 1

test pulse-1.4 {-10 dB bandwidth within 2 % of sqrt(ln 10) / (pi sigma)} -body {
    expr {[ratio [expr {[dict get $measured bw10_mhz] * 1e6}] $bw_closed] < 0.02}
} -result 1

test pulse-1.5 {FWHM within 2 % of 2 sigma sqrt(2 ln 2)} -body {
    expr {[ratio [expr {[dict get $measured fwhm_ns] * 1e-9}] $fwhm_closed] < 0.02}
} -result 1

# The carrier puts the troughs beside the crest at about 0.8 of it, so the
# swing is checked against the closed form's crest minus its trough rather
# than against twice the crest.
test pulse-1.6 {swing within 0.2 % of the closed form's crest to trough} -body {
    set wave {apply {{sigma time} {
        expr {0.2 * exp(-($time**2) / (2.0 * $sigma**2)) * cos(2.0 * $::pi * 6e9 * $time)}
    }}}
    set trough [extreme [list {*}$wave $sigma] 0.0 [expr {1.0 / 6e9}] -1]
    set swing [expr {0.2 - [{*}$wave $sigma $trough]}]
    list [expr {$swing < 0.39}] [expr {[ratio [expr {[dict get $measured vpp_mv] * 1e-3}] $swing] < 0.002}]
} -result {1 1}

test pulse-1.7 {centre frequency within 0.1 % of the carrier, so a bin or half a bin off would show} -body {
    expr {[ratio [expr {[dict get $measured fc_ghz] * 1e9}] 6e9] < 0.001}
} -result 1

test pulse-1.8 {FWHM within 0.1 % of the distance between the closed form's half points} -body {
    set half {apply {{sigma time} {expr {exp(-($time**2) / (2.0 * $sigma**2)) - 0.5}}}}
    set left [bisect [list {*}$half $sigma] [expr {-5.0 * $sigma}] 0.0]
    set right [bisect [list {*}$half $sigma] 0.0 [expr {5.0 * $sigma}]]
    expr {[ratio [expr {[dict get $measured fwhm_ns] * 1e-9}] [expr {$right - $left}]] < 0.001}
} -result 1

test pulse-1.9 {an envelope twice as wide reads twice the FWHM and half the bandwidth} -body {
    set wide [wellsizer::pulse::figures [wellsizer::waveform::read \
        [file join [bench wide [tones 5e-9 [list 0.2 12.5e-9 [expr {2.0 * $sigma}] 6e9]]] pulse.txt]]]
    set fwhm [expr {[dict get $wide fwhm_ns] / [dict get $measured fwhm_ns]}]
    set bandwidth [expr {[dict get $wide bw10_mhz] / [dict get $measured bw10_mhz]}]
    list [expr {[ratio $fwhm 2.0] < 0.02}] [expr {[ratio $bandwidth 0.5] < 0.02}] \
        [expr {[ratio [expr {[dict get $wide fc_ghz] * 1e9}] 6e9] < 0.001}]
} -result {1 1 1}

# Side lobes: a second tone 2 GHz from the 6 GHz one, same envelope (sigma
# 0.25 ns) and centre, sized so the dip between the two spectral lobes sits
# 0.3 dB either side of -10 dB. The smaller lobe peaks above -10 dB itself in
# every case, so only the dip decides whether it joins the band.

set lobe_sigma 0.25e-9

proc side_lobe {name side dip_db} {
    set main 6e9
    set joined [expr {$dip_db > -10.0}]
    set ratio [ratio_for lobes $::lobe_sigma $main $side [expr {sqrt(10.0**($dip_db / 10.0))}]]
    set folder [bench $name [tones 4e-9 [list 1.0 12e-9 $::lobe_sigma $main] [list $ratio 12e-9 $::lobe_sigma $side]]]
    set waveform [wellsizer::waveform::read [file join $folder pulse.txt]]
    set band [wellsizer::pulse::band [wellsizer::pulse::spectrum [dict get $waveform values] [dict get $waveform step]] 0.1]
    lassign [crossings [list lobes $::lobe_sigma $main $side $ratio] $main $side 1e9 [expr {sqrt(0.1)}] $joined] low high
    set low_band [dict get $band low]
    set high_band [dict get $band high]
    set spans [expr {$low_band < min($main, $side) && $high_band > max($main, $side)}]
    list [expr {20.0 * log10($ratio) > -10.0}] $spans \
        [expr {abs($low_band - $low) < 20e6}] [expr {abs($high_band - $high) < 20e6}]
}

test pulse-2.1 {lobe above the main one, dip at -9.7 dB: the band spans both} -body {
    side_lobe lobe_above_joined 8e9 -9.7
} -result {1 1 1 1}

test pulse-2.2 {lobe above the main one, dip at -10.3 dB: the band is the main lobe alone} -body {
    side_lobe lobe_above_apart 8e9 -10.3
} -result {1 0 1 1}

test pulse-2.3 {lobe below the main one, dip at -9.7 dB: the band spans both} -body {
    side_lobe lobe_below_joined 4e9 -9.7
} -result {1 1 1 1}

test pulse-2.4 {lobe below the main one, dip at -10.3 dB: the band is the main lobe alone} -body {
    side_lobe lobe_below_apart 4e9 -10.3
} -result {1 0 1 1}

# Two envelope humps 0.5 ns apart (three carrier periods, so the humps add
# in phase) with the dip between them at 0.52 and at 0.48 of the larger

set hump_sigma 0.17e-9

proc two_humps {name larger_first dip} {
    set joined [expr {$dip > 0.5}]
    set first 11.75e-9
    set second 12.25e-9
    if {$larger_first} {
        lassign [list $first $second] main side
    } else {
        lassign [list $second $first] main side
    }
    set ratio [ratio_for humps $::hump_sigma $main $side $dip]
    set folder [bench $name [tones 4e-9 [list 1.0 $main $::hump_sigma 6e9 $first] [list $ratio $side $::hump_sigma 6e9 $first]]]
    set waveform [wellsizer::waveform::read [file join $folder pulse.txt]]
    set step [dict get $waveform step]
    set half [wellsizer::pulse::crossings [wellsizer::pulse::envelope [dict get $waveform values]] $step 0.5]
    set measured [expr {[dict get $half upper] - [dict get $half lower]}]
    lassign [crossings [list humps $::hump_sigma $main $side $ratio] $main $side 0.5e-9 0.5 $joined] low high
    list [expr {$ratio > 0.5}] [expr {$measured > 0.5e-9}] [expr {[ratio $measured [expr {$high - $low}]] < 0.001}]
}

test pulse-3.1 {larger hump first, dip at 0.52: the width spans both humps} -body {
    two_humps humps_first_joined 1 0.52
} -result {1 1 1}

test pulse-3.2 {larger hump first, dip at 0.48: the width is the larger hump alone} -body {
    two_humps humps_first_apart 1 0.48
} -result {1 0 1}

test pulse-3.3 {larger hump last, dip at 0.52: the width spans both humps} -body {
    two_humps humps_last_joined 0 0.52
} -result {1 1 1}

test pulse-3.4 {larger hump last, dip at 0.48: the width is the larger hump alone} -body {
    two_humps humps_last_apart 0 0.48
} -result {1 0 1}

# Run around a peak, swing, and the number format

test pulse-4.1 {a point exactly at the threshold is in the run} -body {
    wellsizer::pulse::run {0.0 1.0 2.0 4.0 2.0 1.0 0.0} 0.5
} -result {peak 3 lower 2.0 upper 4.0}

test pulse-4.2 {points just below the threshold are not, and the edges are interpolated} -body {
    set run [wellsizer::pulse::run {0.0 1.0 1.99 4.0 1.99 1.0 0.0} 0.5]
    list [dict get $run peak] [format %.5f [dict get $run lower]] [format %.5f [dict get $run upper]]
} -result {3 2.00498 3.99502}

test pulse-4.3 {the run is around the larger peak, larger first} -body {
    dict get [wellsizer::pulse::run {0.0 3.0 0.0 2.0 0.0} 0.5] peak
} -result 1

test pulse-4.4 {the run is around the larger peak, larger last} -body {
    dict get [wellsizer::pulse::run {0.0 2.0 0.0 3.0 0.0} 0.5] peak
} -result 3

test pulse-4.5 {a run reaching either end has no edge there} -body {
    list [wellsizer::pulse::run {3.0 2.0 1.0 0.0} 0.5] [wellsizer::pulse::run {0.0 1.0 2.0 3.0} 0.5]
} -result {{peak 0 lower {} upper 1.5} {peak 3 lower 1.5 upper {}}}

test pulse-4.6 {a band reaching 0 Hz is refused} -body {
    wellsizer::pulse::band {resolution 1e6 power {1.0 10.0 9.0 0.5 0.2}} 0.1
} -returnCodes error -result {pulse: the -10 dB band reaches 0 Hz}

test pulse-4.7 {a band just clear of 0 Hz is measured} -body {
    set band [wellsizer::pulse::band {resolution 1e6 power {0.99 10.0 9.0 0.5 0.2}} 0.1]
    list [format %.0f [dict get $band low]] [format %.0f [dict get $band high]]
} -result {1110 2941176}

test pulse-4.8 {a band reaching the Nyquist frequency is refused} -body {
    wellsizer::pulse::band {resolution 1e6 power {0.2 0.5 9.0 10.0 1.0}} 0.1
} -returnCodes error -result {pulse: the -10 dB band reaches the Nyquist frequency}

test pulse-4.9 {swing with the larger excursion positive} -body {
    format %.3f [wellsizer::pulse::swing {0.0 0.3 -0.1 0.0}]
} -result 0.400

test pulse-4.10 {swing with the larger excursion negative} -body {
    format %.3f [wellsizer::pulse::swing {0.0 -0.3 0.1 0.0}]
} -result 0.400

test pulse-4.11 {swing with its extremes at the ends of the window} -body {
    list [format %.3f [wellsizer::pulse::swing {0.3 0.0 -0.1}]] [format %.3f [wellsizer::pulse::swing {-0.1 0.0 0.3}]]
} -result {0.400 0.400}

test pulse-4.12 {figures print with four significant digits and no exponent} -body {
    lmap value {5.99812 4715.4 12345.6 0.217149 328.64 0.00012346} {wellsizer::pulse::decimal $value}
} -result {5.998 4715 12346 0.2171 328.6 0.0001235}

# The reader: committed cases, each a good file with one fault

test pulse-5.1 {the good case reads} -body {
    set waveform [wellsizer::waveform::read [file join $cases good.txt]]
    list [dict get $waveform vector] [format %.4g [dict get $waveform start]] [format %.4g [dict get $waveform step]] \
        [llength [dict get $waveform values]]
} -result {vd 1e-08 1e-11 120}

foreach {number name pattern} {
    5.2  word_in_number     {pulse.txt:41: not a pair of plain numbers}
    5.3  three_columns      {pulse.txt:31: expected a time and a value}
    5.4  nan                {pulse.txt:51: not a pair of plain numbers}
    5.5  uneven_step        {pulse.txt:61: time step 1.2e-11 differs}
    5.6  decreasing_time    {pulse.txt:71: time 1.067e-08 does not increase}
    5.7  wrong_count        {pulse.txt:122: trailer states 119 samples but the file holds 120}
    5.8  text_after_trailer {pulse.txt:124: text after the `samples` line}
    5.9  bad_trailer        {pulse.txt:122: not a `samples N` line}
    5.10 cut_lines          {pulse.txt: no `samples N` line}
    5.11 cut_mid_number     {pulse.txt:62: not a pair of plain numbers}
    5.12 no_trailer         {pulse.txt: no `samples N` line}
    5.13 gap                {pulse.txt:52: time step 1.1e-10 differs}
    5.14 few_samples        {pulse.txt: 99 samples, fewer than 100}
    5.15 no_header          {pulse.txt:1: header is not `time NAME \.\.\.`}
} {
    test pulse-$number "$name is refused" -body {
        refused $pattern pulse [case $name]
    } -result {1 {} 1 1}
}

# The reader: generated cases

test pulse-6.1 {a missing file is refused} -body {
    file mkdir [file join $work missing]
    refused {cannot read .*missing/pulse.txt} pulse [file join $work missing]
} -result {1 {} 1 1}

test pulse-6.2 {an empty file is refused} -body {
    write_text [file join $work empty pulse.txt] ""
    refused {pulse.txt:1: no header line} pulse [file join $work empty]
} -result {1 {} 1 1}

test pulse-6.3 {a blank line among the samples is refused} -body {
    set folder [bench blank [tones 1e-9 {0.2 10.5e-9 0.1e-9 6e9}]]
    set text [read_text [file join $folder pulse.txt]]
    write_text [file join $folder pulse.txt] [regsub {\n} $text "\n\n"]
    refused {pulse.txt:2: blank line among the samples} pulse $folder
} -result {1 {} 1 1}

test pulse-6.4 {one time step 0.9e-3 off the first reads} -body {
    set lines [list " time vd"]
    for {set i 0} {$i < 120} {incr i} {
        set time [expr {10e-9 + $i * 1e-12 + ($i >= 60 ? 0.9e-15 : 0.0)}]
        lappend lines [format "%.10e %.3e" $time 0.1]
    }
    lappend lines "samples 120"
    set path [write_text [file join $work step_inside pulse.txt] [join $lines \n]\n]
    llength [dict get [wellsizer::waveform::read $path] values]
} -result 120

test pulse-6.5 {one time step 1.1e-3 off the first is refused} -body {
    set lines [list " time vd"]
    for {set i 0} {$i < 120} {incr i} {
        set time [expr {10e-9 + $i * 1e-12 + ($i >= 60 ? 1.1e-15 : 0.0)}]
        lappend lines [format "%.10e %.3e" $time 0.1]
    }
    lappend lines "samples 120"
    set path [write_text [file join $work step_outside pulse.txt] [join $lines \n]\n]
    wellsizer::waveform::read $path
} -returnCodes error -match glob -result {waveform: *step_outside/pulse.txt:62: time step 1.0011e-12 differs from the first step 1e-12}

test pulse-6.6 {100 samples read, 99 do not} -body {
    set enough [file join [bench enough [lrepeat 100 0.1]] pulse.txt]
    set short [file join [bench short [lrepeat 99 0.1]] pulse.txt]
    list [llength [dict get [wellsizer::waveform::read $enough] values]] [catch {wellsizer::waveform::read $short}]
} -result {100 1}

test pulse-6.7 {a trailer one above or one below the count is refused} -body {
    set folder [bench count [lrepeat 120 0.1]]
    set text [read_text [file join $folder pulse.txt]]
    lmap stated {121 119} {
        write_text [file join $folder pulse.txt] [string map [list "samples 120" "samples $stated"] $text]
        catch {wellsizer::waveform::read [file join $folder pulse.txt]}
    }
} -result {1 1}

# The current drawn from VREG: its column and its mean

test pulse-6.8 {a record without the VREG current is refused, naming the file} -body {
    refused {case_good/pulse.txt: no ivreg column, the current drawn from VREG} pulse [case good]
} -result {1 {} 1 1}

# The Gaussian's record with one line changed: number pattern replacement
proc changed {name number pattern replacement} {
    set lines [split [read_text [file join $::gaussian pulse.txt]] \n]
    set line [lindex $lines $number-1]
    if {![regsub $pattern $line $replacement line]} {
        error "line $number does not match $pattern"
    }
    write_text [file join $::work $name pulse.txt] [join [lreplace $lines $number-1 $number-1 $line] \n]
    return [file join $::work $name]
}

test pulse-6.9 {a garbled VREG current is refused with its line} -body {
    refused {garbled/pulse.txt:50: not 3 plain numbers} pulse [changed garbled 50 {1\.0+e-03 $} {1.0e-03.5 }]
} -result {1 {} 1 1}

test pulse-6.10 {a line without its VREG current is refused} -body {
    refused {short/pulse.txt:40: expected a time and 2 values \(vd, ivreg\)} pulse [changed short 40 {1\.0+e-03 $} {}]
} -result {1 {} 1 1}

test pulse-6.11 {a VREG current that is not a number is refused} -body {
    refused {nan_current/pulse.txt:60: not 3 plain numbers} pulse [changed nan_current 60 {1\.0+e-03 $} {nan }]
} -result {1 {} 1 1}

test pulse-6.12 {a record whose first column is not vd is refused} -body {
    refused {swapped/pulse.txt: the first vector is ivreg, not vd} pulse [changed swapped 1 {vd(\s+)ivreg} {ivreg\1vd}]
} -result {1 {} 1 1}

test pulse-6.13 {a header naming a column twice is refused} -body {
    refused {twice/pulse.txt:1: header is not `time NAME \.\.\.`} pulse [changed twice 1 {ivreg} {vd}]
} -result {1 {} 1 1}

test pulse-6.14 {the mean of a current counts the window's ends by half, larger first or last} -body {
    list [format %.4f [wellsizer::pulse::mean {3.0 1.0 1.0 1.0}]] [format %.4f [wellsizer::pulse::mean {1.0 1.0 1.0 3.0}]] \
        [format %.4f [wellsizer::pulse::mean {1.0 3.0 1.0 1.0}]]
} -result {1.3333 1.3333 1.6667}

test pulse-6.15 {a mean of one sample is refused} -body {
    wellsizer::pulse::mean {1.0}
} -returnCodes error -result {pulse: a mean needs two samples or more, not 1}

# Pulses the figures refuse

test pulse-7.1 {an all-zero window is refused as flat} -body {
    refused {the window is flat} pulse [bench zero [lrepeat 200 0.0]]
} -result {1 {} 1 1}

test pulse-7.2 {a pulse cut by the end of the window is refused} -body {
    refused {the end of the window, so the pulse is not inside the window} \
        pulse [bench cut_end [tones 4e-9 {0.2 13.95e-9 0.125e-9 6e9}]]
} -result {1 {} 1 1}

test pulse-7.3 {a pulse cut by the start of the window is refused} -body {
    wellsizer::pulse::measure [file join [bench cut_start [tones 4e-9 {0.2 10.05e-9 0.125e-9 6e9}]] pulse.txt]
} -returnCodes error -match glob -result {pulse: */cut_start/pulse.txt: the signal is at * at the start of the window, so the pulse is not inside the window}

test pulse-7.4 {a pulse cut by the end of the window at a zero of its carrier is refused} -body {
    wellsizer::pulse::figures [dict create values [tones 4e-9 {0.2 13.875e-9 0.125e-9 6e9}] step 1e-12]
} -returnCodes error -match glob -result {pulse: * within * samples of the end of the window, so the pulse is not inside the window}

test pulse-7.13 {a pulse cut by the start of the window at a zero of its carrier is refused} -body {
    wellsizer::pulse::figures [dict create values [tones 4e-9 {0.2 10.125e-9 0.125e-9 6e9}] step 1e-12]
} -returnCodes error -match glob -result {pulse: * within * samples of the start of the window, so the pulse is not inside the window}

test pulse-7.14 {a pulse starting 80 ps into the window passes the start guard} -body {
    set values [concat [lrepeat 80 0.0] [tones 3.92e-9 {0.2 10.4e-9 0.125e-9 6e9}]]
    format %.3f [dict get [wellsizer::pulse::figures [dict create values $values step 1e-12]] fc_ghz]
} -result 6.000

# The checks behind the last ones, on a pulse of 1.0 at sample 5 of 11

proc inside {values} {
    set envelope {0.0 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 0.0 0.0}
    if {[catch {wellsizer::pulse::inside $values $envelope 1 3 0.5} message]} {
        return $message
    }
    return inside
}

test pulse-7.5 {first and last samples just below a tenth of the maximum pass} -body {
    list [inside {0.099 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 0.0 0.0}] [inside {0.0 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 0.0 -0.099}]
} -result {inside inside}

test pulse-7.6 {a first sample just above a tenth of the maximum is refused} -body {
    inside {-0.101 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 0.0 0.0}
} -match glob -result {pulse: the signal is at 10.1 % * at the start of the window*}

test pulse-7.7 {a last sample just above a tenth of the maximum is refused} -body {
    inside {0.0 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 0.0 0.101}
} -match glob -result {pulse: the signal is at 10.1 % * at the end of the window*}

test pulse-7.8 {samples just below half in the end guard pass, and at half just before it} -body {
    list [inside {0.0 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.49 -0.49 0.0}] [inside {0.0 0.0 0.0 0.0 0.0 1.0 0.0 -0.5 0.0 0.0 0.0}]
} -result {inside inside}

test pulse-7.9 {a sample at half the maximum in the end guard is refused, either sign} -body {
    list [inside {0.0 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.5 0.0 0.0}] [inside {0.0 0.0 0.0 0.0 0.0 1.0 0.0 0.0 0.0 -0.5 0.0}]
} -match glob -result {{pulse: * within 3 samples of the end of the window*} {pulse: * within 3 samples of the end of the window*}}

test pulse-7.10 {a pulse without a carrier has its band at 0 Hz and is refused} -body {
    refused {the -10 dB band reaches 0 Hz} pulse [bench baseband [tones 4e-9 {0.2 12e-9 0.125e-9 0.0}]]
} -result {1 {} 1 1}

test pulse-7.11 {an unknown bench is refused} -body {
    refused {no bench named nokit} nokit $gaussian
} -result {1 {} 1 1}

test pulse-7.12 {a folder missing from the command line is a usage error} -body {
    lassign [measure pulse] status out errors
    list $status $out [string match "usage: *wellsizer measure BENCH DIR*" $errors]
} -result {2 {} 1}

# Measurement side by side, each file in a tclsh of its own

test pulse-8.1 {figures measured side by side equal those measured here, to the last digit} -body {
    set wide [bench wide_again [tones 5e-9 [list 0.2 12.5e-9 [expr {2.0 * $sigma}] 6e9]]]
    set measured [wellsizer::pulse::measure_all [list $gaussian $wide]]
    list [dict keys $measured] \
        [expr {[dict get $measured $gaussian] eq [wellsizer::pulse::measure [file join $gaussian pulse.txt]]}] \
        [expr {[dict get $measured $wide] eq [wellsizer::pulse::measure [file join $wide pulse.txt]]}]
} -result [list [list $gaussian [file join $work wide_again]] 1 1]

test pulse-8.2 {a refused file among good ones stops the measurement with its reason and name} -body {
    set cut [bench cut_again [tones 4e-9 {0.2 10.05e-9 0.125e-9 6e9}]]
    wellsizer::pulse::measure_all [list $gaussian $cut]
} -returnCodes error -match glob -result "pulse: [file join $work cut_again pulse.txt]: *not inside the window*"

test pulse-8.3 {a missing file stops the measurement with its name} -body {
    set empty [file join $work no_pulse]
    file mkdir $empty
    wellsizer::pulse::measure_all [list $empty $gaussian]
} -returnCodes error -match glob -result "*[file join $work no_pulse pulse.txt]*"

cleanupTests
