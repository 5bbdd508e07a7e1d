# Recipe of pulsegen, the generator's top cell: the spike path and the core joined at TAIL

namespace eval ::pulsegen {
    # The top cell sizes nothing of its own. It takes its bench's settings
    # from its two cells, which wellsizer sizes before it.
    variable choices {}
    variable parts {pulsegen_core pulsegen_spike}

    # Until phase control exists, BIASP and BIASN are ports driven by the bench
    variable ports {VREG inout VSS inout CLK in BIASP in BIASN in OUTP out OUTN out}
    variable here [file dirname [file normalize [info script]]]

    # Settings both cells were sized with, which must agree, and those taken
    # from one cell alone
    variable shared {supply clock_frequency spike_reference_temperature phase_offset}
    variable own {pulsegen_spike supply_band pulsegen_core load_resistance}
}

proc ::pulsegen::fail {message} {
    return -code error -errorcode {WELLSIZER PULSEGEN} "pulsegen: $message"
}

# The bench's settings from the two cells' sizes, given as {cell sizes ...}
proc ::pulsegen::settings {cells} {
    variable parts
    variable shared
    variable own
    foreach part $parts {
        if {![dict exists $cells $part]} {
            fail "the sizes of $part are needed first, since the top cell joins it"
        }
    }
    set sizes {}
    foreach key $shared {
        set values {}
        foreach part $parts {
            if {![dict exists $cells $part $key]} {
                fail "the sizes of $part have no $key"
            }
            lappend values [dict get $cells $part $key]
        }
        lassign $values first second
        if {abs(double($first) / $second - 1.0) > 1e-9} {
            fail "[lindex $parts 0] was sized with $key $first and [lindex $parts 1] with $second"
        }
        dict set sizes $key $first
    }
    foreach {part key} $own {
        if {![dict exists $cells $part $key]} {
            fail "the sizes of $part have no $key"
        }
        dict set sizes $key [dict get $cells $part $key]
    }
    return $sizes
}

proc ::pulsegen::size {design limits folder command} {
    variable parts
    set sizes [settings $::wellsizer::sized]
    puts "pulsegen: joins [join $parts { and }] at TAIL; its bench takes these settings from them:"
    dict for {key value} $sizes {
        puts [format "  %-28s %g" $key $value]
    }
    return $sizes
}

proc ::pulsegen::check {sizes where} {
    variable shared
    variable own
    wellsizer::sizes::require $sizes [concat $shared [dict values $own]] $where
}

# The pulse bench opens its window where the spike bench does, on the same
# clock and supplies
proc ::pulsegen::views {sizes command where} {
    variable ports
    variable here
    check $sizes $where
    set bench [dict merge $sizes [::pulsegen_spike::bench_window $sizes]]
    return [dict create \
        pulsegen.sch [wellsizer::xschem::fill [file join $here pulsegen_template.sch] $sizes $command $where] \
        pulsegen_tb_pulse.sch [wellsizer::xschem::fill [file join $here pulsegen_tb_pulse_template.sch] \
            $bench $command $where] \
        pulsegen.sym [wellsizer::xschem::symbol $command $ports]]
}
