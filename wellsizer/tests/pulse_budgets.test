# The core's pulse budgets and the window check on recorded figures, just
# either side of each bound, with the worst run first and last

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set limits [wellsizer::limits::read $limits_file]
set corners {typical slow_hot_low fast_cold_high}

# A passing set of runs: every corner at three t0, nominal and quench
# tripled, and the four window corners. Figures are the fields given.
proc record {corner kind i0 ctail t0 fc bw fwhm vpp} {
    return [dict create corner $corner kind $kind i0_scale $i0 ctail_scale $ctail t0_scale $t0 \
        figures [dict create fc_ghz $fc bw10_mhz $bw fwhm_ns $fwhm vpp_mv $vpp]]
}

proc passing {} {
    set records {}
    foreach corner $::corners {
        foreach t0 {0.95 1.0 1.05} {
            lappend records [record $corner t0 1.0 1.0 $t0 6.0 4000 0.25 300]
            lappend records [record $corner quench 1.0 1.0 $t0 6.0 2500 0.40 500]
        }
        foreach {i0 ctail} {0.8 0.8 0.8 1.2 1.2 0.8 1.2 1.2} {
            lappend records [record $corner window $i0 $ctail 1.0 6.0 4000 0.30 280]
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

# {status message} of the budget check, its table swallowed
proc budgets {records} {
    rename ::puts ::table_puts
    proc ::puts {args} {}
    try {
        set status [catch {wellsizer::budget::check [pulsegen_core::pulse_budgets $records $::limits]} message]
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

test pulse_budgets-1.2 {three budgets name the worst run, with an authority line for each corner} -body {
    lmap budget [pulsegen_core::pulse_budgets [changed [passing] t0 last vpp_mv 290] $limits] {
        lassign $budget name figure bound sense
        list $name [format %.4g $figure] [format %.4g $bound] $sense
    }
} -result {{{least vpp (fast_cold_high, t0 x1.05) against 1.2 times the amplitude row} 0.29 0.24 min} {{greatest FWHM (typical, t0 x0.95) against 0.8 times the envelope_fwhm row} 2.5e-10 4e-10 max} {{quench authority at typical (t0 x0.95), tripled over nominal FWHM} 1.6 1.3 min} {{quench authority at slow_hot_low (t0 x0.95), tripled over nominal FWHM} 1.6 1.3 min} {{quench authority at fast_cold_high (t0 x0.95), tripled over nominal FWHM} 1.6 1.3 min}}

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

# FWHM at most 0.4 ns

foreach {number position value status} {
    3.1 first 0.401 1   3.2 last 0.401 1   3.3 first 0.399 0   3.4 last 0.399 0
} {
    test pulse_budgets-$number "FWHM of $value ns on the $position nominal run" -body {
        set records [changed [passing] t0 $position fwhm_ns $value]
        # the faulted runs keep their ratio, so only the FWHM budget moves
        lindex [budgets [changed $records quench $position fwhm_ns [expr {$value * 1.6}]]] 0
    } -result $status
}

test pulse_budgets-3.5 {a window edge's FWHM over the budget but under the row is no budget miss and no row miss} -body {
    # 0.462 ns at slow_hot_low on the window's long edge, where the half level
    # fell on a shoulder of the envelope (design review, finding 26)
    lmap position {first last} {
        set records [changed [passing] window $position fwhm_ns 0.462]
        list [lindex [budgets $records] 0] [pulsegen_core::window_misses $records $limits]
    }
} -result {{0 {}} {0 {}}}

# Quench authority at least 1.3 at every corner

foreach {number corner t0 ratio status} {
    4.1 typical 0.95 1.29 1   4.2 typical 1.05 1.29 1   4.3 fast_cold_high 0.95 1.29 1
    4.4 fast_cold_high 1.05 1.29 1   4.5 slow_hot_low 1.0 1.31 0   4.6 fast_cold_high 1.05 1.31 0
} {
    test pulse_budgets-$number "authority $ratio at $corner, t0 x$t0" -body {
        lindex [budgets [changed [passing] quench first fwhm_ns [expr {0.25 * $ratio}] $corner $t0]] 0
    } -result $status
}

test pulse_budgets-4.7 {authority is taken at the same t0, not against another t0's FWHM} -body {
    # t0 x1.05 stretches both the nominal and the faulted pulse: 0.33 and 0.42 give 1.27
    set records [changed [passing] t0 first fwhm_ns 0.33 typical 1.05]
    lindex [budgets [changed $records quench first fwhm_ns 0.42 typical 1.05]] 0
} -result 1

test pulse_budgets-4.8 {a quench run without its nominal run stops the budgets} -body {
    set records [lsearch -all -inline -not -exact [passing] [record typical t0 1.0 1.0 1.0 6.0 4000 0.25 300]]
    pulsegen_core::pulse_budgets $records $limits
} -returnCodes error -match glob -result {*quench run at typical, t0 x1 has no nominal run*}

test pulse_budgets-4.9 {no quench runs at all stop the budgets} -body {
    pulsegen_core::pulse_budgets [lsearch -all -inline -not -index 3 [passing] quench] $limits
} -returnCodes error -match glob -result {*no quench pulse runs*}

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

cleanupTests
