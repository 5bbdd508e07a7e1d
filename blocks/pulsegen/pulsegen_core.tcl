# Sizing recipe of pulsegen_core, the pulse generator's oscillator core

namespace eval ::pulsegen_core {
    variable pi [expr {acos(-1)}]

    variable choices {
        centre_frequency inductor_turns inductor_width inductor_space inductor_diameter
        load_resistance tap_ratio tap_shunt_q quench_share quench_width
        pair_current coupling_ratio base_resistance base_width
        supply tune_current clock_frequency spike_peak_current spike_t0 spike_reference_temperature
        spike_rest_current spike_cut spike_cut_fall spike_window phase_offset
    }

    variable ports {VREG inout VSS inout TAIL inout BIASP in BIASN in OUTP out OUTN out}
    variable here [file dirname [file normalize [info script]]]

    # Critical-current search: bracket, rounds and points per round
    variable search_low 0.3e-3
    variable search_high 24e-3
    variable search_rounds 4
    variable search_points 4
    variable held_level 0.02

    # Pulse runs: t0 at nominal and 5 % either side, and the spike path's
    # window corners as {I0 I0*t0/VT} steps of one window each
    variable t0_scales {0.95 1.0 1.05}
    variable window_steps {{-1 -1} {-1 1} {1 -1} {1 1}}
    variable vpp_factor 1.2
    variable fwhm_factor 0.8
    variable quench_factor 1.1
    variable quench_window_factor 1.05
    variable draw_most 1.1e-3

    # Tank: Q without the quench resistor, and the quench resistor's share
    variable other_q_least 5.0
    variable share_least 0.6
    variable rest_share [expr {1.0 / 3.0}]

    # The pulse bench opens its window this long before the rising edge
    variable bench_lead 100e-12

    # The project's corners beyond the limits file's, as signoff/pulsegen.toml has them
    variable project_corners {
        {name slow_cold process ss res wcs cap wcs hbt wcs vdd 2.7 temp -40}
        {name fast_hot process ff res bcs cap bcs hbt bcs vdd 3.6 temp 85}
    }

    # Drawn MIMs by size key, and rppd by size key with the characterised width it was sized at
    variable mims {tank_cap cross_cap tap_series_cap tap_shunt_cap}
    variable resistors {quench quench base_res base}
}

proc ::pulsegen_core::fail {message} {
    return -code error -errorcode {WELLSIZER PULSEGEN_CORE} "pulsegen_core: $message"
}

proc ::pulsegen_core::project_corner {name} {
    variable project_corners
    foreach corner $project_corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    fail "no project corner named $name"
}

# Every corner the core is sized at: the limits file's, then the project's
proc ::pulsegen_core::corners {limits} {
    variable project_corners
    return [concat [dict get $limits corners] $project_corners]
}

# Every limit the sizing reads, taken before anything is simulated
proc ::pulsegen_core::bounds {limits} {
    wellsizer::limits::corner $limits typical
    set fc_min [wellsizer::limits::bound $limits centre_frequency min]
    set fc_max [wellsizer::limits::bound $limits centre_frequency max]
    return [dict create \
        hot [dict get [wellsizer::limits::hot $limits] name] \
        frequency_min [expr {$fc_min * 1e9}] \
        frequency_max [expr {$fc_max * 1e9}] \
        fc_min $fc_min fc_max $fc_max \
        bw10_min [wellsizer::limits::bound $limits bandwidth_10db min] \
        fwhm_max [wellsizer::limits::bound $limits envelope_fwhm max] \
        vpp_min [wellsizer::limits::bound $limits amplitude min]]
}

proc ::pulsegen_core::check_design {design path} {
    if {[dict get $design quench_share] >= 1.0 || [dict get $design coupling_ratio] >= 1.0} {
        fail "$path: quench_share and coupling_ratio must be below 1"
    }
    set period [expr {1.0 / [dict get $design clock_frequency]}]
    if {[dict get $design spike_cut] + [dict get $design spike_cut_fall] >= $period / 2.0} {
        fail "$path: spike_cut and spike_cut_fall must end within half a clock period"
    }
}

# The pair's Nx: the pair current in one device at most at its peak-fT current
proc ::pulsegen_core::pair_size {design ft_current} {
    set nx [expr {max(1, int(ceil([dict get $design pair_current] / $ft_current - 1e-9)))}]
    set most [dict get [wellsizer::devices::limits] npn_max_nx]
    if {$nx > $most} {
        fail [format "a pair current of %.3g mA needs npn13G2 Nx = %d, above the kit's %d" \
            [expr {[dict get $design pair_current] * 1e3}] $nx [expr {int($most)}]]
    }
    return $nx
}

# Passives and the fT sweep at the typical corner, then the pair device at its Nx
proc ::pulsegen_core::characterise {design limits folder} {
    set corner [wellsizer::limits::corner $limits typical]
    set widths [dict create quench [dict get $design quench_width] base [dict get $design base_width]]
    set figures [wellsizer::devices::characterise $corner [dict get $design supply] $widths \
        [dict get $design centre_frequency] [file join $folder passives]]
    set nx [pair_size $design [dict get $figures ft_current]]
    dict set figures nx $nx
    set bias [expr {[dict get $design tune_current] / 2.0}]
    return [dict merge $figures [wellsizer::devices::npn $corner $nx [dict get $design supply] $bias \
        [dict get $design centre_frequency] [file join $folder pair]]]
}

# Capacitance from one collector to the differential ground: its own well, its feedback
# capacitance with the Miller factor of the opposite swing, the coupling capacitor in
# series with the opposite base, and the tap
proc ::pulsegen_core::collector_side {figures cross coupling tap_parallel} {
    set feedback [dict get $figures feedback_cap]
    set well [expr {[dict get $figures collector_cap] - $feedback}]
    return [expr {$well + $feedback * (1.0 + $coupling) + $cross * (1.0 - $coupling) + $tap_parallel}]
}

# Tank, tap, quench resistor and base network from the design equations
proc ::pulsegen_core::equations {design figures} {
    variable pi
    set frequency [dict get $design centre_frequency]
    set omega [expr {2.0 * $pi * $frequency}]
    set sizes {}
    foreach key {inductor_turns inductor_width inductor_space inductor_diameter centre_frequency
            supply load_resistance tune_current clock_frequency spike_peak_current spike_t0
            spike_reference_temperature spike_rest_current spike_cut spike_cut_fall spike_window
            phase_offset base_resistance} {
        dict set sizes $key [dict get $design $key]
    }
    dict set sizes pair_nx [dict get $figures nx]

    # inductor
    set inductor [wellsizer::inductor::model [dict get $design inductor_turns] [dict get $design inductor_width] \
        [dict get $design inductor_space] [dict get $design inductor_diameter] $frequency]
    set inductance [dict get $inductor inductance]
    foreach key {inductance resistance capacitance quality half_coupling half_inductance} {
        dict set sizes inductor_$key [dict get $inductor $key]
    }

    # load tap: shunt C across the load, series C to the tank (an L-section of two capacitors)
    set load [dict get $design load_resistance]
    set ratio [dict get $design tap_ratio]
    set shunt_q [dict get $design tap_shunt_q]
    set series_r [expr {$load / (1.0 + $shunt_q**2)}]
    set tank_r [expr {$ratio * $load}]
    if {$tank_r <= $series_r} {
        fail "tap_ratio $ratio cannot be reached with tap_shunt_q $shunt_q"
    }
    set tank_q [expr {sqrt($tank_r / $series_r - 1.0)}]
    set series_x [expr {$tank_q * $series_r - $load * $shunt_q / (1.0 + $shunt_q**2)}]
    if {$series_x <= 0} {
        fail "tap_shunt_q $shunt_q leaves no series capacitor for tap_ratio $ratio"
    }
    set tap_shunt [expr {$shunt_q / ($omega * $load)}]
    set tap_series [expr {1.0 / ($omega * $series_x)}]
    set tap_parallel [expr {$tank_q / ($omega * $tank_r)}]

    # pair and cross-coupling: k = (Ccc - Cbc) / (Ccc + Cb) on the opposite base
    set base_cap [dict get $figures base_cap]
    set feedback_cap [dict get $figures feedback_cap]
    set coupling [dict get $design coupling_ratio]
    set cross [expr {($coupling * $base_cap + $feedback_cap) / (1.0 - $coupling)}]

    # losses across the tank, differential conductances
    set tap_loss [expr {1.0 / (2.0 * $tank_r)}]
    set inductor_loss [expr {[dict get $inductor resistance] / ($omega * $inductance)**2}]
    set base_loss [expr {$coupling**2 / (2.0 * [dict get $design base_resistance])}]
    set share [dict get $design quench_share]
    set quench_loss [expr {$share / (1.0 - $share) * ($tap_loss + $inductor_loss + $base_loss)}]
    set quench [expr {1.0 / $quench_loss}]

    # tank capacitor: what the inductor needs less what the devices and tap bring
    set side [collector_side $figures $cross $coupling $tap_parallel]
    set needed [expr {1.0 / ($omega**2 * $inductance)}]
    set tank [expr {$needed - $side / 2.0 - [dict get $inductor capacitance]}]
    if {$tank <= 0} {
        fail [format "the devices and tap bring %.3g fF, more than the %.3g fF the tank needs at %.3g GHz" \
            [expr {$side / 2e-15}] [expr {$needed * 1e15}] [expr {$frequency / 1e9}]]
    }

    # drawn sizes: the tank capacitor is split in two, one each way round
    foreach {key value} [list tank [expr {$tank / 2.0}] cross $cross tap_series $tap_series tap_shunt $tap_shunt] {
        lassign [wellsizer::devices::mim_side $figures $value] edge drawn
        dict set sizes ${key}_cap_w $edge
        dict set sizes ${key}_cap_l $edge
        dict set sizes ${key}_cap_farads $drawn
    }
    dict set sizes quench_w [dict get $design quench_width]
    lassign [wellsizer::devices::poly_length [dict get $figures quench_short] [dict get $figures quench_long] $quench] length drawn
    dict set sizes quench_l $length
    dict set sizes quench_ohms $drawn
    set quench_drawn $drawn
    dict set sizes base_res_w [dict get $design base_width]
    lassign [wellsizer::devices::poly_length [dict get $figures base_short] [dict get $figures base_long] [dict get $design base_resistance]] length drawn
    dict set sizes base_res_l $length
    dict set sizes base_res_ohms $drawn

    # resonance with the drawn values
    set cross_drawn [dict get $sizes cross_cap_farads]
    set coupling_drawn [expr {($cross_drawn - $feedback_cap) / ($cross_drawn + $base_cap)}]
    set side [collector_side $figures $cross_drawn $coupling_drawn $tap_parallel]
    set total [expr {2.0 * [dict get $sizes tank_cap_farads] + $side / 2.0 + [dict get $inductor capacitance]}]
    dict set sizes resonance [expr {1.0 / (2.0 * $pi * sqrt($inductance * $total))}]
    dict set sizes tank_capacitance $total
    dict set sizes coupling_ratio $coupling_drawn
    dict set sizes tap_parallel_cap $tap_parallel
    dict set sizes tap_loss $tap_loss
    dict set sizes inductor_loss $inductor_loss
    dict set sizes base_loss $base_loss
    dict set sizes quench_loss [expr {1.0 / $quench_drawn}]
    return $sizes
}

proc ::pulsegen_core::inductor_model {sizes command} {
    set model [wellsizer::inductor::model [dict get $sizes inductor_turns] [dict get $sizes inductor_width] \
        [dict get $sizes inductor_space] [dict get $sizes inductor_diameter] [dict get $sizes centre_frequency]]
    set geometry [dict create turns [expr {int([dict get $sizes inductor_turns])}] \
        width [wellsizer::devices::um [dict get $sizes inductor_width]] space [wellsizer::devices::um [dict get $sizes inductor_space]] \
        diameter [wellsizer::devices::um [dict get $sizes inductor_diameter]] frequency [dict get $sizes centre_frequency]]
    return [wellsizer::inductor::subcircuit $model $command $geometry]
}

# Constant-tail transient of the core: a kick into the load, then the envelope early and late.
# Some tail currents need more than the default 100 iterations to find the
# operating point (0.86 mA at slow_hot_low with the load tap at 7).
proc ::pulsegen_core::tail_deck {netlist model corner supply load current {stop 12e-9}} {
    return [string map [list @corner [wellsizer::spice::corner_lines $corner] @netlist $netlist @model $model \
        @supply $supply @load $load @current $current @stop $stop] {* wellsizer constant-tail transient
@corner
.include @model
.include @netlist
XDUT VREG 0 TAIL VREG VREG OUTP OUTN pulsegen_core
VSUP VREG 0 @supply
RLP OUTP 0 @load
RLN OUTN 0 @load
ITAIL TAIL 0 dc @current
IKICK 0 OUTP pulse(0 50u 0.2n 20p 20p 100p 1)
.option itl1=500
.control
set num_threads=1
option interp
tran 2p @stop
let tank = v(xdut.cp) - v(xdut.cn)
let load = v(outp) - v(outn)
meas tran early pp tank from=3n to=4n
meas tran late pp tank from=10n to=11n
meas tran held pp load from={@stop - 2n} to=@stop
meas tran held_tank pp tank from={@stop - 2n} to=@stop
print early late held held_tank
.endc
.end}]
}

# The kick leaves a few mV at most, so a late envelope far above it is a held oscillation
proc ::pulsegen_core::oscillates {values} {
    variable held_level
    return [expr {[dict get $values late] > [dict get $values early] || [dict get $values late] > $held_level}]
}

# Critical current at every corner: rounds of parallel runs that narrow a geometric bracket
proc ::pulsegen_core::critical {sizes limits netlist model folder} {
    variable search_low
    variable search_high
    variable search_rounds
    variable search_points
    set supply [dict get $sizes supply]
    set load [dict get $sizes load_resistance]
    set brackets {}
    foreach corner [corners $limits] {
        dict set brackets [dict get $corner name] [list $search_low $search_high]
    }
    for {set round 1} {$round <= $search_rounds} {incr round} {
        set runs {}
        foreach corner [corners $limits] {
            set name [dict get $corner name]
            lassign [dict get $brackets $name] low high
            set step [expr {pow($high / $low, 1.0 / ($search_points + 1))}]
            set currents {}
            for {set point 1} {$point <= $search_points} {incr point} {
                set current [expr {$low * $step**$point}]
                lappend currents $current
                lappend runs $name/$point [file join $folder critical $name r$round-$point] \
                    [tail_deck $netlist $model $corner $supply $load $current]
            }
            dict set tried $name $currents
        }
        set outputs [wellsizer::spice::batch $runs]
        foreach corner [corners $limits] {
            set name [dict get $corner name]
            lassign [dict get $brackets $name] low high
            set point 0
            foreach current [dict get $tried $name] {
                incr point
                set values [wellsizer::spice::values [dict get $outputs $name/$point] {early late} "critical current at $name"]
                if {[oscillates $values]} {
                    set high [expr {min($high, $current)}]
                } else {
                    set low [expr {max($low, $current)}]
                }
            }
            if {$low >= $high} {
                fail [format "the constant-tail runs at %s do not order: growth below %.3g mA and none above" $name [expr {$high * 1e3}]]
            }
            dict set brackets $name [list $low $high]
        }
    }

    # held amplitude at twice the critical current
    set runs {}
    set result {}
    foreach corner [corners $limits] {
        set name [dict get $corner name]
        lassign [dict get $brackets $name] low high
        if {$high >= $search_high} {
            fail [format "the pair does not oscillate at %s below %.3g mA" $name [expr {$search_high * 1e3}]]
        }
        if {$low <= $search_low} {
            fail [format "the pair oscillates at %s already at %.3g mA, below the search" $name [expr {$search_low * 1e3}]]
        }
        set critical [expr {sqrt($low * $high)}]
        dict set result $name critical $critical
        dict set result $name critical_low $low
        dict set result $name critical_high $high
        lappend runs $name [file join $folder critical $name held] \
            [tail_deck $netlist $model $corner $supply $load [expr {2.0 * $critical}] 20e-9]
    }
    foreach {name output} [wellsizer::spice::batch $runs] {
        set values [wellsizer::spice::values $output {held held_tank} "held amplitude at $name"]
        dict set result $name held [dict get $values held]
        dict set result $name held_tank [dict get $values held_tank]
    }
    return $result
}

# Budgets from the sizes alone: {name figure bound sense unit}; sense min
# means the figure must reach the bound
proc ::pulsegen_core::budgets {sizes limits} {
    variable pi
    variable other_q_least
    variable share_least
    variable rest_share
    set bounds [bounds $limits]
    set names [lmap corner [corners $limits] {dict get $corner name}]
    set most [lindex $names 0]
    set least $most
    foreach name $names {
        if {[dict get $sizes critical_$name] > [dict get $sizes critical_$most]} {
            set most $name
        }
        if {[dict get $sizes critical_$name] < [dict get $sizes critical_$least]} {
            set least $name
        }
    }
    set list {}
    lappend list [list "peak spike current against twice the critical current at $most" \
        [dict get $sizes spike_peak_current] [expr {2.0 * [dict get $sizes critical_$most]}] min A]
    lappend list [list "peak spike current against Nx times the current of peak fT" \
        [dict get $sizes spike_peak_current] [expr {[dict get $sizes pair_nx] * [dict get $sizes device_ft_current]}] max A]
    lappend list [list "rest current against a third of the critical current at $least" \
        [dict get $sizes spike_rest_current] [expr {$rest_share * [dict get $sizes critical_$least]}] max A]

    # tank Q without the quench resistor, and the quench resistor's share
    set other [expr {[dict get $sizes tap_loss] + [dict get $sizes inductor_loss] + [dict get $sizes base_loss]}]
    set reactance [expr {2.0 * $pi * [dict get $sizes resonance] * [dict get $sizes inductor_inductance]}]
    lappend list [list "tank Q without the quench resistor" [expr {1.0 / ($reactance * $other)}] $other_q_least min {}]
    lappend list [list "quench resistor's share of the tank conductance" \
        [expr {[dict get $sizes quench_loss] / ([dict get $sizes quench_loss] + $other)}] $share_least min {}]
    lappend list [list "tank resonance against the centre_frequency row's min" \
        [dict get $sizes resonance] [dict get $bounds frequency_min] min Hz]
    lappend list [list "tank resonance against the centre_frequency row's max" \
        [dict get $sizes resonance] [dict get $bounds frequency_max] max Hz]
    set settle [expr {log(50.0) * [dict get $sizes base_res_ohms] \
        * ([dict get $sizes cross_cap_farads] + [dict get $sizes device_base_cap])}]
    lappend list [list "base network settling to 98 % against half a clock period" \
        $settle [expr {0.5 / [dict get $sizes clock_frequency]}] max s]
    return $list
}

# Pulse runs

# The sizes with the quench resistor tripled, drawn as the quench fault draws it
proc ::pulsegen_core::quench_tripled {sizes} {
    set wanted [expr {3.0 * [dict get $sizes quench_ohms]}]
    lassign [wellsizer::devices::poly_length [dict get $sizes device_quench_short] \
        [dict get $sizes device_quench_long] $wanted] length drawn
    dict set sizes quench_l $length
    dict set sizes quench_ohms $drawn
    dict set sizes quench_loss [expr {1.0 / $drawn}]
    return $sizes
}

# The pulse bench's netlist at one corner and spike: its MODEL lines give
# way to the corner's, and its model is included by its full path
proc ::pulsegen_core::bench_deck {bench corner i0_scale ctail_scale t0_scale} {
    set text [wellsizer::work::text $bench]
    set model [file join [file dirname [file normalize $bench]] pulsegen_core_inductor3.lib]
    set edits [list \
        {^\.lib cornerMOSlv\.lib mos_tt\n\.lib cornerHBT\.lib hbt_typ\n\.lib cornerRES\.lib res_typ\n\.lib cornerCAP\.lib cap_typ$} \
        [wellsizer::spice::corner_lines $corner] \
        {^\.include pulsegen_core_inductor3\.lib$} ".include $model" \
        {^\.param i0_scale=1 ctail_scale=1 t0_scale=1$} \
        ".param i0_scale=$i0_scale ctail_scale=$ctail_scale t0_scale=$t0_scale"]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text [string map {\\ \\\\ & \\&} $replacement] text] != 1} {
            fail "the pulse bench $bench does not hold exactly one line block matching $pattern"
        }
    }
    return $text
}

# Every pulse run at every corner: t0 swept and the window's corners, each
# with the core nominal and with the quench resistor tripled. Returns one
# record each: {corner kind i0_scale ctail_scale t0_scale figures}, where
# kind is t0, quench, window or quench_window.
proc ::pulsegen_core::pulse_runs {benches corners window folder} {
    variable t0_scales
    variable window_steps
    set plan {}
    foreach corner $corners {
        foreach scale $t0_scales {
            lappend plan [list $corner t0 1.0 1.0 $scale]
            lappend plan [list $corner quench 1.0 1.0 $scale]
        }
        foreach kind {window quench_window} {
            foreach step $window_steps {
                lassign $step i0_step ctail_step
                lappend plan [list $corner $kind [expr {1.0 + $i0_step * $window}] [expr {1.0 + $ctail_step * $window}] 1.0]
            }
        }
    }

    set runs {}
    set number 0
    foreach item $plan {
        lassign $item corner kind i0_scale ctail_scale t0_scale
        set bench [dict get $benches [expr {[faulted $kind] ? "quench" : "nominal"}]]
        set run [file join $folder pulse [dict get $corner name] [format %02d-%s [incr number] $kind]]
        lappend runs $run $run [bench_deck $bench $corner $i0_scale $ctail_scale $t0_scale]
    }

    set folders {}
    foreach item $plan {run output} [wellsizer::spice::batch $runs] {
        wellsizer::spice::values $output {} [where $item]
        lappend folders $run
    }
    if {[catch {wellsizer::pulse::measure_all $folders} measured]} {
        fail $measured
    }
    set records {}
    foreach item $plan run $folders {
        lassign $item corner kind i0_scale ctail_scale t0_scale
        lappend records [dict create corner [dict get $corner name] kind $kind i0_scale $i0_scale \
            ctail_scale $ctail_scale t0_scale $t0_scale figures [dict get $measured $run]]
    }
    return $records
}

proc ::pulsegen_core::where {item} {
    lassign $item corner kind i0_scale ctail_scale t0_scale
    return [format "the pulse run at %s (%s, I0 x%g, I0 t0/VT x%g, t0 x%g)" [dict get $corner name] \
        $kind $i0_scale $ctail_scale $t0_scale]
}

proc ::pulsegen_core::faulted {kind} {
    return [expr {$kind in {quench quench_window}}]
}

proc ::pulsegen_core::run_name {record} {
    if {[dict get $record kind] in {window quench_window}} {
        return [format "%s, I0 x%g, I0 t0/VT x%g" [dict get $record corner] \
            [dict get $record i0_scale] [dict get $record ctail_scale]]
    }
    return [format "%s, t0 x%g" [dict get $record corner] [dict get $record t0_scale]]
}

# The record of the given kinds whose figure is worst: sense min picks the
# least, and the first run keeps a tie
proc ::pulsegen_core::worst {records kinds figure sense} {
    set found {}
    foreach record $records {
        if {[dict get $record kind] ni $kinds} {
            continue
        }
        set value [dict get $record figures $figure]
        if {$found eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set found $record
            set best $value
        }
    }
    if {$found eq ""} {
        fail "no [join $kinds { or }] pulse run to take $figure from"
    }
    return $found
}

proc ::pulsegen_core::at_corner {records corner} {
    return [lmap record $records {
        if {[dict get $record corner] ne $corner} {
            continue
        }
        set record
    }]
}

proc ::pulsegen_core::corner_names {records} {
    set names {}
    foreach record $records {
        if {[dict get $record corner] ni $names} {
            lappend names [dict get $record corner]
        }
    }
    return $names
}

# Quench authority at each corner: the faulted FWHM over the nominal one at
# the same t0, least over t0. Returns {corner {ratio t0_scale} ...}.
proc ::pulsegen_core::authority {records} {
    set nominal {}
    foreach record $records {
        if {[dict get $record kind] eq "t0"} {
            dict set nominal [dict get $record corner] [format %g [dict get $record t0_scale]] [dict get $record figures fwhm_ns]
        }
    }
    set result {}
    foreach record $records {
        if {[dict get $record kind] ne "quench"} {
            continue
        }
        set corner [dict get $record corner]
        set scale [format %g [dict get $record t0_scale]]
        if {![dict exists $nominal $corner $scale]} {
            fail "the quench run at $corner, t0 x$scale has no nominal run to compare with"
        }
        set ratio [expr {[dict get $record figures fwhm_ns] / [dict get $nominal $corner $scale]}]
        if {![dict exists $result $corner] || $ratio < [lindex [dict get $result $corner] 0]} {
            dict set result $corner [list $ratio $scale]
        }
    }
    if {![dict size $result]} {
        fail "no quench pulse runs"
    }
    return $result
}

# The corner where the quench fault shows most: the greatest of each
# corner's least faulted FWHM over t0, the first corner keeping a tie.
# Returns that corner's least faulted run.
proc ::pulsegen_core::longest {records} {
    set found {}
    foreach corner [corner_names $records] {
        set own [at_corner $records $corner]
        if {"quench" ni [lmap record $own {dict get $record kind}]} {
            continue
        }
        set least [worst $own quench fwhm_ns min]
        if {$found eq "" || [dict get $least figures fwhm_ns] > [dict get $found figures fwhm_ns]} {
            set found $least
        }
    }
    if {$found eq ""} {
        fail "no quench pulse runs"
    }
    return $found
}

# The trailing half-level crossing after the spike's rising edge, in seconds
proc ::pulsegen_core::pulse_end {record} {
    variable bench_lead
    return [expr {[dict get $record figures fwhm_end_ns] * 1e-9 - $bench_lead}]
}

# The pulse budgets on the worst runs, as {name figure bound sense unit}
proc ::pulsegen_core::pulse_budgets {records limits cut} {
    variable vpp_factor
    variable fwhm_factor
    variable quench_factor
    variable quench_window_factor
    variable draw_most
    set bounds [bounds $limits]
    set fwhm_max [expr {[dict get $bounds fwhm_max] * 1e-9}]
    set list {}

    # nominal spike
    set least [worst $records t0 vpp_mv min]
    lappend list [list "least vpp ([run_name $least]) against $vpp_factor times the amplitude row" \
        [expr {[dict get $least figures vpp_mv] * 1e-3}] [expr {$vpp_factor * [dict get $bounds vpp_min] * 1e-3}] min V]
    set widest [worst $records t0 fwhm_ns max]
    lappend list [list "greatest FWHM ([run_name $widest]) against $fwhm_factor times the envelope_fwhm row" \
        [expr {[dict get $widest figures fwhm_ns] * 1e-9}] [expr {$fwhm_factor * $fwhm_max}] max s]
    set most [worst $records t0 vreg_ma max]
    lappend list [list "greatest draw from VREG ([run_name $most])" \
        [expr {[dict get $most figures vreg_ma] * 1e-3}] $draw_most max A]

    # the quench fault where it shows most, with the nominal spike and at the window's edges
    set longest [longest $records]
    set corner [dict get $longest corner]
    lappend list [list "faulted FWHM at the longest corner ([run_name $longest]) against $quench_factor times the limit" \
        [expr {[dict get $longest figures fwhm_ns] * 1e-9}] [expr {$quench_factor * $fwhm_max}] min s]
    set edge [worst [at_corner $records $corner] quench_window fwhm_ns min]
    lappend list [list "faulted FWHM at a window edge ([run_name $edge]) against $quench_window_factor times the limit" \
        [expr {[dict get $edge figures fwhm_ns] * 1e-9}] [expr {$quench_window_factor * $fwhm_max}] min s]

    # the cut comes after the faulted pulse's trailing half level
    set latest [worst $records {quench quench_window} fwhm_end_ns max]
    lappend list [list "faulted pulse's trailing half level after the edge ([run_name $latest]) against the cut" \
        [pulse_end $latest] $cut max s]
    return $list
}

# Every pulse row at every window run: the misses, each named
proc ::pulsegen_core::window_misses {records limits} {
    set bounds [bounds $limits]
    set rows [list \
        fc_ghz [dict get $bounds fc_min] min "centre_frequency" \
        fc_ghz [dict get $bounds fc_max] max "centre_frequency" \
        bw10_mhz [dict get $bounds bw10_min] min "bandwidth_10db" \
        fwhm_ns [dict get $bounds fwhm_max] max "envelope_fwhm" \
        vpp_mv [dict get $bounds vpp_min] min "amplitude"]
    set misses {}
    set seen 0
    foreach record $records {
        if {[dict get $record kind] ne "window"} {
            continue
        }
        incr seen
        foreach {figure bound sense row} $rows {
            set value [dict get $record figures $figure]
            if {$sense eq "min" ? $value < $bound : $value > $bound} {
                lappend misses [format "%s misses %s: %s = %.4g against %s %g" [run_name $record] $row \
                    $figure $value [expr {$sense eq "min" ? "at least" : "at most"}] $bound]
            }
        }
    }
    if {!$seen} {
        fail "no window pulse runs"
    }
    return $misses
}

proc ::pulsegen_core::pulse_report {records} {
    puts ""
    puts [format "%-52s %8s %8s %8s %8s %8s %8s" "pulse run" "fc GHz" "bw10 MHz" "FWHM ns" "vpp mV" "end ns" "VREG mA"]
    foreach record $records {
        set figures [dict get $record figures]
        puts [format "%-52s %8.3f %8.0f %8.3f %8.1f %8.3f %8.3f" "[dict get $record kind]: [run_name $record]" \
            [dict get $figures fc_ghz] [dict get $figures bw10_mhz] [dict get $figures fwhm_ns] [dict get $figures vpp_mv] \
            [expr {[pulse_end $record] * 1e9}] [dict get $figures vreg_ma]]
    }
}

# The quench fault at every corner: nominal and faulted FWHM at nominal t0,
# their least ratio over t0, the least faulted FWHM at the window's edges
# and the latest faulted trailing half level after the edge
proc ::pulsegen_core::quench_report {records figures} {
    puts ""
    puts [format "%-16s %12s %12s %8s %14s %12s %10s" corner "FWHM ns" "faulted ns" "ratio" "edges least ns" \
        "faulted end" "VREG mA"]
    foreach corner [corner_names $records] {
        puts [format "%-16s %12.3f %12.3f %8.2f %14.3f %12.3f %10.3f" $corner \
            [dict get $figures pulse_nominal_fwhm_ns_$corner] [dict get $figures pulse_quench_fwhm_ns_$corner] \
            [dict get $figures pulse_authority_$corner] [dict get $figures pulse_quench_window_fwhm_ns_$corner] \
            [dict get $figures pulse_quench_end_ns_$corner] [dict get $figures pulse_vreg_ma_$corner]]
    }
}

# Figures kept in the sizes, for each corner: the worst vpp and FWHM over
# t0, fc, bw10, the nominal and faulted FWHM at nominal t0, the least
# authority, the least faulted FWHM at the window's edges, the latest
# faulted trailing half level after the edge and the greatest draw
proc ::pulsegen_core::pulse_figures {records} {
    set figures {}
    dict for {corner found} [authority $records] {
        set own [at_corner $records $corner]
        dict set figures pulse_vpp_mv_$corner [dict get [worst $own t0 vpp_mv min] figures vpp_mv]
        dict set figures pulse_fwhm_ns_$corner [dict get [worst $own t0 fwhm_ns max] figures fwhm_ns]
        foreach record $own {
            if {[dict get $record t0_scale] != 1.0 || [dict get $record kind] ni {t0 quench}} {
                continue
            }
            if {[dict get $record kind] eq "t0"} {
                dict set figures pulse_fc_ghz_$corner [dict get $record figures fc_ghz]
                dict set figures pulse_bw10_mhz_$corner [dict get $record figures bw10_mhz]
                dict set figures pulse_nominal_fwhm_ns_$corner [dict get $record figures fwhm_ns]
            } else {
                dict set figures pulse_quench_fwhm_ns_$corner [dict get $record figures fwhm_ns]
            }
        }
        dict set figures pulse_authority_$corner [lindex $found 0]
        dict set figures pulse_quench_window_fwhm_ns_$corner [dict get [worst $own quench_window fwhm_ns min] figures fwhm_ns]
        dict set figures pulse_quench_end_ns_$corner [expr {[pulse_end [worst $own {quench quench_window} fwhm_end_ns max]] * 1e9}]
        dict set figures pulse_vreg_ma_$corner [dict get [worst $own t0 vreg_ma max] figures vreg_ma]
    }
    return $figures
}

proc ::pulsegen_core::report {sizes limits} {
    set engineering wellsizer::budget::engineering
    puts ""
    puts [format "%-16s %12s %18s %18s" corner "critical" "held at load" "held across tank"]
    foreach corner [corners $limits] {
        set name [dict get $corner name]
        puts [format "%-16s %12s %18s %18s" $name [$engineering [dict get $sizes critical_$name] A] \
            [$engineering [dict get $sizes held_$name] V] [$engineering [dict get $sizes held_tank_$name] V]]
    }
    puts ""
    foreach {key unit} {inductor_inductance H inductor_resistance ohm inductor_quality {} tank_capacitance F
            tank_cap_farads F cross_cap_farads F tap_series_cap_farads F tap_shunt_cap_farads F
            quench_ohms ohm base_res_ohms ohm coupling_ratio {} resonance Hz} {
        puts [format "%-24s %s" $key [$engineering [dict get $sizes $key] $unit]]
    }
}

# Characterise, size, find the critical current at every corner, check the
# budgets, then run the pulse bench on the sized core
proc ::pulsegen_core::size {design limits folder command} {
    puts "pulsegen_core: characterising the devices at typical"
    set figures [characterise $design $limits $folder]
    set sizes [equations $design $figures]
    dict for {key value} $figures {
        dict set sizes device_$key $value
    }
    set benches {}
    foreach {variant variant_sizes} [list nominal $sizes quench [quench_tripled $sizes]] {
        set stage [file join $folder $variant]
        dict for {name text} [views $variant_sizes $command "the sizes being made"] {
            wellsizer::work::write [file join $stage $name] $text
        }
        dict set benches $variant [file normalize [wellsizer::xschem::netlist [file join $stage pulsegen_core_tb_pulse.sch] $stage 1]]
    }

    # the constant-tail runs take the nominal core alone
    set nominal [file join $folder nominal]
    set netlist [file normalize [wellsizer::xschem::netlist [file join $nominal pulsegen_core.sch] $nominal]]
    set model [file normalize [file join $nominal pulsegen_core_inductor3.lib]]
    puts "pulsegen_core: searching the critical current at [llength [corners $limits]] corners"
    set critical [critical $sizes $limits $netlist $model $folder]
    foreach corner [corners $limits] {
        set name [dict get $corner name]
        foreach key {critical critical_low critical_high held held_tank} {
            dict set sizes ${key}_$name [dict get $critical $name $key]
        }
    }
    wellsizer::budget::check [budgets $sizes $limits]
    report $sizes $limits

    puts "pulsegen_core: running the pulse bench at [llength [corners $limits]] corners"
    set records [pulse_runs $benches [corners $limits] [dict get $design spike_window] $folder]
    set kept [pulse_figures $records]
    pulse_report $records
    quench_report $records $kept
    puts ""
    wellsizer::budget::check [pulse_budgets $records $limits [dict get $design spike_cut]]
    set misses [window_misses $records $limits]
    if {[llength $misses]} {
        fail "the pulse rows miss in the spike path's window, nothing written: [join $misses {; }]"
    }
    puts "every pulse row holds at every window run"
    return [dict merge $sizes $kept]
}

# Views

# Sizes every view reads, with the figures they were derived from
proc ::pulsegen_core::view_keys {} {
    variable mims
    set keys {inductor_turns inductor_width inductor_space inductor_diameter centre_frequency
        inductor_inductance inductor_resistance tank_capacitance resonance
        pair_nx device_nx device_mim_large device_mim_small
        quench_w quench_l quench_ohms device_quench_short device_quench_long
        base_res_w base_res_l base_res_ohms device_base_short device_base_long
        supply load_resistance clock_frequency phase_offset
        spike_peak_current spike_t0 spike_reference_temperature spike_rest_current spike_cut spike_cut_fall}
    foreach mim $mims {
        lappend keys ${mim}_w ${mim}_l ${mim}_farads
    }
    return $keys
}

proc ::pulsegen_core::agree {a b} {
    return [expr {abs(double($a) / $b - 1.0) < 1e-3}]
}

# Every size present, drawable by the kit and consistent with the figures it
# was derived from, so a view is never written from a damaged sizes file
proc ::pulsegen_core::check {sizes where} {
    variable mims
    variable resistors
    variable pi
    wellsizer::sizes::require $sizes [view_keys] $where

    # drawable
    foreach mim $mims {
        foreach side {w l} {
            wellsizer::devices::drawable cmim_side ${mim}_$side [dict get $sizes ${mim}_$side] $where
        }
        wellsizer::devices::drawable cmim_farads ${mim}_farads [dict get $sizes ${mim}_farads] $where
    }
    foreach resistor [dict keys $resistors] {
        wellsizer::devices::drawable rppd_width ${resistor}_w [dict get $sizes ${resistor}_w] $where
        wellsizer::devices::drawable rppd_length ${resistor}_l [dict get $sizes ${resistor}_l] $where
    }
    wellsizer::devices::drawable npn_nx pair_nx [dict get $sizes pair_nx] $where
    if {[dict get $sizes inductor_turns] != round([dict get $sizes inductor_turns])} {
        fail "$where: inductor_turns is [dict get $sizes inductor_turns], not a whole number"
    }

    # consistent
    set derived {}
    foreach mim $mims {
        lappend derived ${mim}_farads [dict get $sizes ${mim}_farads] [wellsizer::devices::mim_farads \
            [dict create mim_large [dict get $sizes device_mim_large] mim_small [dict get $sizes device_mim_small]] \
            [dict get $sizes ${mim}_w] [dict get $sizes ${mim}_l]] "${mim}_w, ${mim}_l"
    }
    dict for {resistor figure} $resistors {
        lappend derived ${resistor}_ohms [dict get $sizes ${resistor}_ohms] [wellsizer::devices::poly_ohms \
            [dict get $sizes device_${figure}_short] [dict get $sizes device_${figure}_long] [dict get $sizes ${resistor}_l]] \
            ${resistor}_l
    }
    set model [wellsizer::inductor::model [dict get $sizes inductor_turns] [dict get $sizes inductor_width] \
        [dict get $sizes inductor_space] [dict get $sizes inductor_diameter] [dict get $sizes centre_frequency]]
    set geometry "the inductor's turns, width, space and diameter"
    lappend derived inductor_inductance [dict get $sizes inductor_inductance] [dict get $model inductance] $geometry
    lappend derived inductor_resistance [dict get $sizes inductor_resistance] [dict get $model resistance] $geometry
    lappend derived resonance [dict get $sizes resonance] \
        [expr {1.0 / (2.0 * $pi * sqrt([dict get $sizes inductor_inductance] * [dict get $sizes tank_capacitance]))}] \
        "inductor_inductance and tank_capacitance"
    foreach {key given expected from} $derived {
        if {![agree $given $expected]} {
            fail [format "%s: %s is %.6g, but %s give %.6g" $where $key $given $from $expected]
        }
    }
    if {[dict get $sizes pair_nx] != [dict get $sizes device_nx]} {
        fail "$where: pair_nx is [dict get $sizes pair_nx], but the pair was characterised at Nx [dict get $sizes device_nx]"
    }
    if {[dict get $sizes tank_capacitance] <= 2.0 * [dict get $sizes tank_cap_farads]} {
        fail "$where: tank_capacitance is smaller than the two tank capacitors it holds"
    }
}

# The pulse bench writes out the third clock period, opened 100 ps before
# its rising edge so that the measurement sees the pulse start from rest
proc ::pulsegen_core::bench_window {sizes} {
    variable bench_lead
    set period [expr {1.0 / [dict get $sizes clock_frequency]}]
    return [dict create bench_period $period bench_start [expr {2.0 * $period - $bench_lead}] \
        bench_stop [expr {3.0 * $period - $bench_lead}]]
}

# The core's views as {file text}, after every size has been checked
proc ::pulsegen_core::views {sizes command where} {
    variable ports
    variable here
    check $sizes $where
    set bench [dict merge $sizes [bench_window $sizes]]
    return [dict create \
        pulsegen_core.sch [wellsizer::xschem::fill [file join $here pulsegen_core_template.sch] $sizes $command $where] \
        pulsegen_core_tb_pulse.sch [wellsizer::xschem::fill [file join $here pulsegen_core_tb_pulse_template.sch] \
            $bench $command $where] \
        pulsegen_core.sym [wellsizer::xschem::symbol $command $ports] \
        pulsegen_core_inductor3.lib [inductor_model $sizes $command]]
}
