# The core's pulse budgets and the window check on recorded figures, just
# either side of each bound, with the worst run first and last

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [wellsizer::limits::read $limits_file]
set corners {typical slow_hot_low fast_cold_high}

# A passing set of runs: every corner at three t0 and the four window
# corners, each with the core nominal and with the quench resistor tripled.
# The faulted pulse ends 0.8 ns after the edge (0.9 ns into the window),
# against a cut at 1 ns.
set cut 1e-9

proc record {corner kind i0 ctail t0 fc bw fwhm vpp {end 0.45} {draw 1.0}} {
    return [dict create corner $corner kind $kind i0_scale $i0 ctail_scale $ctail t0_scale $t0 \
        figures [dict create fc_ghz $fc bw10_mhz $bw fwhm_ns $fwhm vpp_mv $vpp fwhm_end_ns $end vreg_ma $draw]]
}

proc passing {} {
    set records {}
    foreach corner $::corners {
        foreach t0 {0.95 1.0 1.05} {
            lappend records [record $corner t0 1.0 1.0 $t0 6.0 4000 0.25 300]
            lappend records [record $corner quench 1.0 1.0 $t0 6.0 2500 0.60 500 0.9]
        }
        foreach {i0 ctail} {0.8 0.8 0.8 1.2 1.2 0.8 1.2 1.2} {
            lappend records [record $corner window $i0 $ctail 1.0 6.0 4000 0.30 280]
        }
        foreach {i0 ctail} {0.8 0.8 0.8 1.2 1.2 0.8 1.2 1.2} {
            lappend records [record $corner quench_window $i0 $ctail 1.0 6.0 2500 0.58 450 0.9]
        }
    }
    return $records
}

# The passing runs with one run's figure changed: the first or the last run
# of that kind, or the one at a corner and t0
proc changed {records kind position figure value {corner ""} {t0 ""}} {
    set indices {}
    set index 0
    foreach record $records {
        if {[dict get $record kind] eq $kind && ($corner eq "" || [dict get $record corner] eq $corner)
                && ($t0 eq "" || [dict get $record t0_scale] == $t0)} {
            lappend indices $index
        }
        incr index
    }
    set chosen [lindex $indices [expr {$position eq "first" ? 0 : "end"}]]
    lset records $chosen [dict replace [lindex $records $chosen] figures \
        [dict replace [dict get [lindex $records $chosen] figures] $figure $value]]
    return $records
}

# Every run of a kind, at one corner or at all, given one figure
proc all_of {records kind figure value {corner ""}} {
    lmap record $records {
        if {[dict get $record kind] eq $kind && ($corner eq "" || [dict get $record corner] eq $corner)} {
            dict set record figures $figure $value
        }
        set record
    }
}

# {status message} of the budget check, its table swallowed
proc budgets {records {cut ""}} {
    if {$cut eq ""} {
        set cut $::cut
    }
    rename ::puts ::table_puts
    proc ::puts {args} {}
    try {
        set status [catch {wellsizer::budget::check [pulsegen_core::pulse_budgets $records $::limits $cut]} message]
    } finally {
        rename ::puts {}
        rename ::table_puts ::puts
    }
    return [list $status $message]
}

# Budget figures

test pulse_budgets-1.1 {the passing runs meet every budget} -body {
    budgets [passing]
} -result {0 {}}

test pulse_budgets-1.2 {each budget names its worst run} -body {
    lmap budget [pulsegen_core::pulse_budgets [changed [passing] t0 last vpp_mv 290] $limits $cut] {
        lassign $budget name figure bound sense
        list $name [format %.4g $figure] [format %.4g $bound] $sense
    }
} -result {{{least vpp (fast_cold_high, t0 x1.05) against 1.2 times the amplitude row} 0.29 0.24 min} {{greatest FWHM (typical, t0 x0.95) against 0.8 times the envelope_fwhm row} 2.5e-10 4e-10 max} {{greatest draw from VREG (typical, t0 x0.95)} 0.001 0.0011 max} {{faulted FWHM at the longest corner (typical, t0 x0.95) against 1.1 times the limit} 6e-10 5.5e-10 min} {{faulted FWHM at a window edge (typical, I0 x0.8, I0 t0/VT x0.8) against 1.05 times the limit} 5.8e-10 5.25e-10 min} {{faulted pulse's trailing half level after the edge (typical, t0 x0.95) against the cut} 8e-10 1e-09 max}}

# vpp at least 240 mV

foreach {number position value status} {
    2.1 first 239.9 1   2.2 last 239.9 1   2.3 first 240.1 0   2.4 last 240.1 0
} {
    test pulse_budgets-$number "vpp of $value mV on the $position nominal run" -body {
        lindex [budgets [changed [passing] t0 $position vpp_mv $value]] 0
    } -result $status
}

test pulse_budgets-2.5 {a window or quench run's low vpp is not the nominal budget's} -body {
    lindex [budgets [changed [changed [passing] quench first vpp_mv 100] window last vpp_mv 239]] 0
} -result 0

# FWHM at most 0.4 ns on the nominal spike

foreach {number position value status} {
    3.1 first 0.401 1   3.2 last 0.401 1   3.3 first 0.399 0   3.4 last 0.399 0
} {
    test pulse_budgets-$number "FWHM of $value ns on the $position nominal run" -body {
        lindex [budgets [changed [passing] t0 $position fwhm_ns $value]] 0
    } -result $status
}

# The window's edges hold the row, not the 0.8 budget: 0.462 ns was seen at
# slow_hot_low on the long edge, where the half level fell on a shoulder of
# the envelope (design review, finding 26)
foreach {number value budget misses} {3.5 0.462 0 0   3.6 0.499 0 0   3.7 0.501 0 1} {
    test pulse_budgets-$number "a window edge's FWHM of $value ns, first and last" -body {
        lmap position {first last} {
            set records [changed [passing] window $position fwhm_ns $value]
            list [lindex [budgets $records] 0] [llength [pulsegen_core::window_misses $records $limits]]
        }
    } -result [list [list $budget $misses] [list $budget $misses]]
}

# Draw from VREG at most 1.1 mA with the nominal spike

foreach {number position value status} {
    4.1 first 1.101 1   4.2 last 1.101 1   4.3 first 1.099 0   4.4 last 1.099 0
} {
    test pulse_budgets-$number "a draw of $value mA on the $position nominal run" -body {
        lindex [budgets [changed [passing] t0 $position vreg_ma $value]] 0
    } -result $status
}

test pulse_budgets-4.5 {a window run's draw is not the nominal spike's} -body {
    lindex [budgets [changed [passing] window last vreg_ma 1.3]] 0
} -result 0

# Faulted FWHM at least 0.55 ns at the corner where it is longest. The
# other corners sit at 0.52 ns, so the chosen corner is the longest.

proc longest_at {records corner} {
    all_of [all_of $records quench fwhm_ns 0.52] quench fwhm_ns 0.60 $corner
}

foreach {number corner value status} {
    5.1 typical 0.549 1   5.2 fast_cold_high 0.549 1   5.3 typical 0.551 0   5.4 fast_cold_high 0.551 0
} {
    test pulse_budgets-$number "faulted FWHM of $value ns at $corner, the longest corner" -body {
        set records [changed [longest_at [passing] $corner] quench first fwhm_ns $value $corner 1.0]
        set result [budgets $records]
        list [lindex $result 0] [string match "*($corner, t0 x1)*" [lindex $result 1]]
    } -result [list $status $status]
}

test pulse_budgets-5.5 {the longest corner is the one whose least faulted FWHM over t0 is greatest} -body {
    # typical reaches 0.70 at one t0 but 0.50 at another, slow_hot_low 0.56 at every t0
    set records [all_of [passing] quench fwhm_ns 0.52]
    set records [all_of $records quench fwhm_ns 0.56 slow_hot_low]
    set records [changed [changed $records quench first fwhm_ns 0.70 typical 1.0] quench first fwhm_ns 0.50 typical 1.05]
    dict get [pulsegen_core::longest $records] corner
} -result slow_hot_low

# Faulted FWHM at least 0.525 ns at each window edge, at the longest corner

foreach {number position value status} {
    5.6 first 0.524 1   5.7 last 0.524 1   5.8 first 0.526 0   5.9 last 0.526 0
} {
    test pulse_budgets-$number "a faulted window edge of $value ns, $position at the longest corner" -body {
        lindex [budgets [changed [longest_at [passing] fast_cold_high] quench_window $position fwhm_ns $value fast_cold_high]] 0
    } -result $status
}

test pulse_budgets-5.10 {a faulted window edge at another corner is not the budget's} -body {
    lindex [budgets [changed [longest_at [passing] typical] quench_window last fwhm_ns 0.45 fast_cold_high]] 0
} -result 0

test pulse_budgets-5.11 {no faulted window run at the longest corner stops the budgets} -body {
    set records [lmap record [passing] {
        if {[dict get $record kind] eq "quench_window" && [dict get $record corner] eq "typical"} {
            continue
        }
        set record
    }]
    pulsegen_core::pulse_budgets $records $limits $cut
} -returnCodes error -match glob -result {*no quench_window pulse run*}

test pulse_budgets-5.12 {no quench runs at all stop the budgets} -body {
    pulsegen_core::pulse_budgets [lsearch -all -inline -not -index 3 [passing] quench] $limits $cut
} -returnCodes error -match glob -result {*no quench pulse runs*}

test pulse_budgets-5.13 {a run without the trailing half level stops the budgets} -body {
    set records [passing]
    set record [lindex $records end]
    dict unset record figures fwhm_end_ns
    pulsegen_core::pulse_budgets [lreplace $records end end $record] $limits $cut
} -returnCodes error -match glob -result {*fwhm_end_ns*}

# The cut after the faulted pulse's trailing half level. The window opens
# 0.1 ns before the edge, so 1.101 ns into the window is 1 ps after a 1 ns cut.

foreach {number kind position value status} {
    6.1 quench first 1.101 1   6.2 quench_window last 1.101 1
    6.3 quench first 1.099 0   6.4 quench_window last 1.099 0
} {
    test pulse_budgets-$number "a faulted pulse ending $value ns into the window ($kind, $position)" -body {
        lindex [budgets [changed [passing] $kind $position fwhm_end_ns $value]] 0
    } -result $status
}

test pulse_budgets-6.5 {the cut 1 ps before and 1 ps after the latest trailing half level} -body {
    set records [changed [passing] quench last fwhm_end_ns 1.0]
    list [lindex [budgets $records 0.899e-9] 0] [lindex [budgets $records 0.901e-9] 0]
} -result {1 0}

# Quench authority: printed, no longer a gate

test pulse_budgets-7.1 {an authority of 1.0 meets every budget and is kept in the sizes' figures} -body {
    set records [changed [passing] quench first fwhm_ns 0.25 typical 1.0]
    list [lindex [budgets $records] 0] [format %.3f [dict get [pulsegen_core::pulse_figures $records] pulse_authority_typical]]
} -result {0 1.000}

test pulse_budgets-7.2 {authority is taken at the same t0, not against another t0's FWHM} -body {
    # t0 x1.05 stretches both the nominal and the faulted pulse: 0.33 and 0.42 give 1.27
    set records [changed [passing] t0 first fwhm_ns 0.33 typical 1.05]
    set records [changed $records quench first fwhm_ns 0.42 typical 1.05]
    format %.3f [dict get [pulsegen_core::pulse_figures $records] pulse_authority_typical]
} -result 1.273

test pulse_budgets-7.3 {a quench run without its nominal run stops the figures} -body {
    set records [lsearch -all -inline -not -exact [passing] [record typical t0 1.0 1.0 1.0 6.0 4000 0.25 300]]
    pulsegen_core::pulse_figures $records
} -returnCodes error -match glob -result {*quench run at typical, t0 x1 has no nominal run*}

test pulse_budgets-7.4 {the figures kept per corner} -body {
    set figures [pulsegen_core::pulse_figures [changed [passing] quench_window last fwhm_ns 0.53 fast_cold_high]]
    set keys [lmap key [dict keys $figures] {
        if {![regsub {_fast_cold_high$} $key {} key]} {
            continue
        }
        set key
    }]
    list [lsort $keys] [dict get $figures pulse_quench_window_fwhm_ns_fast_cold_high] \
        [format %.3f [dict get $figures pulse_quench_end_ns_typical]]
} -result {{pulse_authority pulse_bw10_mhz pulse_fc_ghz pulse_fwhm_ns pulse_nominal_fwhm_ns pulse_quench_end_ns pulse_quench_fwhm_ns pulse_quench_window_fwhm_ns pulse_vpp_mv pulse_vreg_ma} 0.53 0.800}

# Every pulse row across the window

foreach {number position figure value misses} {
    5.1 first vpp_mv 199.9 1   5.2 last vpp_mv 199.9 1   5.3 first vpp_mv 200.1 0
    5.4 first fwhm_ns 0.501 1  5.5 last fwhm_ns 0.499 0
    5.6 first fc_ghz 4.99 1    5.7 last fc_ghz 5.01 0
    5.8 first fc_ghz 7.01 1    5.9 last fc_ghz 6.99 0
    5.10 first bw10_mhz 499 1  5.11 last bw10_mhz 501 0
} {
    test pulse_budgets-$number "a window run with $figure $value ($position)" -body {
        llength [pulsegen_core::window_misses [changed [passing] window $position $figure $value] $limits]
    } -result $misses
}

test pulse_budgets-5.12 {a window miss names the run, the row and the figure} -body {
    pulsegen_core::window_misses [changed [passing] window last vpp_mv 199.9] $limits
} -result {{fast_cold_high, I0 x1.2, I0 t0/VT x1.2 misses amplitude: vpp_mv = 199.9 against at least 200}}

test pulse_budgets-5.13 {a nominal run's miss is not a window miss} -body {
    pulsegen_core::window_misses [changed [passing] t0 first vpp_mv 150] $limits
} -result {}

test pulse_budgets-5.14 {no window runs stop the check} -body {
    pulsegen_core::window_misses [lsearch -all -inline -not -index 3 [passing] window] $limits
} -returnCodes error -match glob -result {*no window pulse runs*}

# The quench fault's sizes

test pulse_budgets-6.1 {the tripled quench resistor is three times the drawn one, and its length agrees} -body {
    set sizes [wellsizer::sizes::read $committed_sizes]
    set faulted [pulsegen_core::quench_tripled $sizes]
    set ohms [wellsizer::devices::poly_ohms [dict get $sizes device_quench_short] \
        [dict get $sizes device_quench_long] [dict get $faulted quench_l]]
    list [expr {abs([dict get $faulted quench_ohms] / [dict get $sizes quench_ohms] / 3.0 - 1.0) < 0.01}] \
        [expr {[ratio $ohms [dict get $faulted quench_ohms]] < 1e-6}]
} -result {1 1}

# The signoff fault's patch plants exactly what quench_tripled draws
test pulse_budgets-6.2 {the quench fault's patch gives the committed sizes' quench resistor as quench_tripled draws it} -body {
    set copy [file join $root build tests pulse_budgets patched]
    file delete -force $copy
    file mkdir [file join $copy blocks pulsegen]
    file copy $committed_sizes [file join $copy blocks pulsegen pulsegen_core.sizes]
    exec patch -s -p1 -d $copy -i [file join $root tests faults quench_tripled.patch]
    set patched [wellsizer::sizes::read [file join $copy blocks pulsegen pulsegen_core.sizes]]
    set drawn [pulsegen_core::quench_tripled [wellsizer::sizes::read $committed_sizes]]
    lmap key {quench_l quench_ohms quench_loss} {
        expr {[ratio [dict get $patched $key] [dict get $drawn $key]] < 1e-9}
    }
} -result {1 1 1}

cleanupTests
