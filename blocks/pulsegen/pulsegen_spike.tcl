# Sizing recipe of pulsegen_spike, the spike path that drives the core's tail from CLK

namespace eval ::pulsegen_spike {
    variable choices {
        supply clock_frequency spike_peak_current spike_t0 spike_reference_temperature spike_rest_current
        spike_window spike_tail_units spike_diode_units ptat_few_units ptat_many_units ptat_unit_current
        rail_voltage rail_gain rail_divider_current spike_node_capacitance spike_speedup_share
        driver_width driver_taper switch_width decoupling supply_band
    }

    variable ports {VREG inout VSS inout CLK in TAIL out}
    variable here [file dirname [file normalize [info script]]]

    # Slow MOS, HBT and passives at wcs, cold and the low input supply: where
    # the driver on the rail has the least gate drive. signoff/pulsegen.toml
    # adds the same corner.

    # Bench clocks: 0 is the sine, the others the square clock's duty
    variable duties {0 0.4 0.5 0.6}
    variable samples 20
    variable duty_tolerance 0.03
    variable rail_tolerance 0.01
    variable gate_limit 1.65
    variable headroom_share 0.95
    variable driver_steps {1 2 4}
    variable driver_gain 0.1
    variable calibration_rounds 4
    variable calibration_tolerance 0.01
    variable boltzmann 1.380649e-23
    variable elementary_charge 1.602176634e-19

    # Devices the equations leave alone
    variable devices {
        mirror_w 16e-6 mirror_l 4e-6 bias_w 2e-6 bias_l 1e-6
        startup_sink_w 0.5e-6 startup_sink_l 40e-6 startup_inverter_p_w 1e-6 startup_inverter_n_w 0.5e-6
        startup_inverter_l 0.5e-6 startup_kick_w 0.5e-6 startup_kick_l 1e-6
        pair_w 20e-6 pair_l 2e-6 load_w 32e-6 load_l 2e-6 pass_w 40e-6
        tail_share 4 sink_share 2 gate_l 0.13e-6 decap_w 10e-6 decap_l 1e-6
        schmitt_p_w 8e-6 schmitt_n_w 4e-6 finger 5e-6 res_w 1e-6
    }

    # Drawn MIMs and rppd by size key
    variable mims {speedup_cap node_cap}
    variable resistors {ptat_res rail_res divider_top divider_bottom}
}

proc ::pulsegen_spike::fail {message} {
    return -code error -errorcode {WELLSIZER PULSEGEN_SPIKE} "pulsegen_spike: $message"
}

proc ::pulsegen_spike::check_design {design path} {
    foreach key {spike_tail_units spike_diode_units ptat_few_units ptat_many_units} {
        if {[dict get $design $key] != round([dict get $design $key])} {
            fail "$path: $key is [dict get $design $key], not a whole number of units"
        }
    }
    if {[dict get $design ptat_many_units] <= [dict get $design ptat_few_units]} {
        fail "$path: ptat_many_units must exceed ptat_few_units"
    }
    if {[dict get $design spike_speedup_share] >= 1.0 || [dict get $design rail_gain] <= 1.0} {
        fail "$path: spike_speedup_share must be below 1 and rail_gain above 1"
    }
}

proc ::pulsegen_spike::thermal {celsius} {
    variable boltzmann
    variable elementary_charge
    return [expr {$boltzmann * ($celsius + 273.15) / $elementary_charge}]
}

# The corners the budgets hold at, and the project's slow and cold one
proc ::pulsegen_spike::corners {limits} {
    return [concat [dict get $limits corners] [list [pulsegen_core::project_corner slow_cold]]]
}

proc ::pulsegen_spike::fingers {width finger} {
    return [expr {max(1, int(ceil($width / $finger - 1e-9)))}]
}

# The rppd and MIM figures come from the core's characterisation, whose base
# resistors have the width ours have; only one decoupling unit is run here
proc ::pulsegen_spike::characterise {design limits core folder} {
    variable devices
    if {abs([dict get $core base_res_w] / [dict get $devices res_w] - 1.0) > 1e-9} {
        fail "the core characterised rppd at [wellsizer::devices::um [dict get $core base_res_w]],\
            not at the [wellsizer::devices::um [dict get $devices res_w]] this cell draws"
    }
    set corner [wellsizer::limits::corner $limits typical]
    set deck [string map [list @corner [wellsizer::spice::corner_lines $corner] @voltage [dict get $design rail_voltage] \
        @width [wellsizer::devices::um [dict get $devices decap_w]] @length [wellsizer::devices::um [dict get $devices decap_l]]] {* wellsizer decoupling unit
@corner
XC 0 g 0 0 sg13_lv_nmos w=@width l=@length ng=1 m=1
VG g 0 dc @voltage ac 1
.control
set num_threads=1
ac lin 1 1e6 1e6
let decap_unit = abs(imag(i(vg))) / (2 * pi * 1e6)
print decap_unit
.endc
.end}]
    set output [wellsizer::spice::run [file join $folder decap] $deck]
    return [dict merge [dict create res_short [dict get $core device_base_short] res_long [dict get $core device_base_long] \
        mim_large [dict get $core device_mim_large] mim_small [dict get $core device_mim_small]] \
        [wellsizer::spice::values $output decap_unit "decoupling unit"]]
}

# Every size from the design and the figures; the node capacitance, its
# speed-up share and the rail resistor's scale are calibrated later
proc ::pulsegen_spike::equations {design figures core} {
    variable devices
    set sizes {}
    foreach key {supply clock_frequency spike_peak_current spike_t0 spike_reference_temperature spike_rest_current
            spike_window rail_voltage ptat_unit_current spike_node_capacitance spike_speedup_share decoupling} {
        dict set sizes $key [dict get $design $key]
    }
    dict for {key value} $devices {
        if {[string match *_w $key] || [string match *_l $key]} {
            dict set sizes $key $value
        }
    }
    dict set sizes device_res_short [dict get $figures res_short]
    dict set sizes device_res_long [dict get $figures res_long]
    dict set sizes device_mim_large [dict get $figures mim_large]
    dict set sizes device_mim_small [dict get $figures mim_small]
    dict set sizes device_decap_unit [dict get $figures decap_unit]

    # units of the arrays
    foreach {key name} {spike_tail_units tail spike_diode_units diode spike_diode_units replica ptat_few_units ptat_few ptat_many_units ptat_many} {
        dict set sizes ${name}_units [dict get $design $key]
        dict set sizes ${name}_last [expr {int([dict get $design $key]) - 1}]
    }
    set ratio [expr {double([dict get $design spike_tail_units]) / [dict get $design spike_diode_units]}]
    dict set sizes mirror_ratio $ratio

    # references: each a whole number of the delta-VBE cell's unit current
    set unit [dict get $design ptat_unit_current]
    set reference [expr {[dict get $design spike_rest_current] / $ratio}]
    set copies [expr {$reference / $unit}]
    if {abs($copies - round($copies)) > 1e-6 || round($copies) < 1} {
        fail [format "the reference current %.4g uA is not a whole number of %.4g uA units" \
            [expr {$reference * 1e6}] [expr {$unit * 1e6}]]
    }
    dict set sizes reference_current $reference
    dict set sizes ref_ng [expr {int(round($copies))}]
    dict set sizes ref_w [expr {[dict get $devices mirror_w] * round($copies)}]
    dict set sizes tail_ng [dict get $devices tail_share]
    dict set sizes tail_w [expr {[dict get $devices bias_w] * [dict get $devices tail_share]}]
    dict set sizes sink_ng [dict get $devices sink_share]
    dict set sizes sink_w [expr {[dict get $devices bias_w] * [dict get $devices sink_share]}]

    # delta-VBE resistor, the VP resistor and the rail's divider
    set reference_temperature [dict get $design spike_reference_temperature]
    set delta [expr {[thermal $reference_temperature] * log(double([dict get $design ptat_many_units]) / [dict get $design ptat_few_units])}]
    dict set sizes ptat_delta_vbe $delta
    set gain [dict get $design rail_gain]
    set total [expr {[dict get $design rail_voltage] / [dict get $design rail_divider_current]}]
    dict set sizes rail_gain $gain
    foreach {key ohms} [list ptat_res [expr {$delta / $unit}] \
            divider_top [expr {$total * (1.0 - 1.0 / $gain)}] divider_bottom [expr {$total / $gain}]] {
        lassign [wellsizer::devices::poly_length [dict get $figures res_short] [dict get $figures res_long] $ohms] length drawn
        dict set sizes ${key}_l $length
        dict set sizes ${key}_ohms $drawn
    }
    dict set sizes ptat_res_w [dict get $devices res_w]
    dict set sizes rail_res_w [dict get $devices res_w]
    set sizes [rail_resistor $sizes 1.0]

    # regulators
    dict set sizes pass_ng [fingers [dict get $devices pass_w] [dict get $devices finger]]
    dict set sizes decap_m [expr {max(1, int(round([dict get $design decoupling] / [dict get $figures decap_unit])))}]

    # Schmitt trigger, inverter chain and driver: NMOS at half the PMOS, the
    # driver's NMOS at a quarter since it only empties the speed-up capacitor
    dict set sizes schmitt_p_w [dict get $devices schmitt_p_w]
    dict set sizes schmitt_n_w [dict get $devices schmitt_n_w]
    dict set sizes schmitt_fp_w [expr {[dict get $devices schmitt_p_w] / 2.0}]
    dict set sizes schmitt_fn_w [expr {[dict get $devices schmitt_n_w] / 2.0}]
    dict set sizes driver_taper [dict get $design driver_taper]
    set sizes [driver $sizes [dict get $design driver_width]]
    dict set sizes switch_n_w [dict get $design switch_width]
    dict set sizes switch_p_w [expr {2.0 * [dict get $design switch_width]}]
    foreach key {switch_n switch_p} {
        dict set sizes ${key}_ng [fingers [dict get $sizes ${key}_w] [dict get $devices finger]]
    }

    # the core's figures the budgets and the bench take
    foreach key {pair_nx base_res_ohms phase_offset} {
        dict set sizes $key [dict get $core $key]
    }
    set sizes [capacitors $sizes]
    return $sizes
}

# The driver chain for a driver PMOS width
proc ::pulsegen_spike::driver {sizes width} {
    variable devices
    set taper [dict get $sizes driver_taper]
    set finger [dict get $devices finger]
    dict set sizes driver_width $width
    foreach {key p n} [list first [expr {$width / $taper / $taper}] 0.5 second [expr {$width / $taper}] 0.5 driver $width 0.25] {
        set p_width [wellsizer::devices::snap $p]
        set n_width [wellsizer::devices::snap [expr {$p * $n}]]
        dict set sizes ${key}_p_w $p_width
        dict set sizes ${key}_p_ng [fingers $p_width $finger]
        dict set sizes ${key}_n_w $n_width
        dict set sizes ${key}_n_ng [fingers $n_width $finger]
    }
    return $sizes
}

# Speed-up and node MIMs from the node capacitance and the speed-up share
proc ::pulsegen_spike::capacitors {sizes} {
    set total [dict get $sizes spike_node_capacitance]
    set share [dict get $sizes spike_speedup_share]
    set figures [dict create mim_large [dict get $sizes device_mim_large] mim_small [dict get $sizes device_mim_small]]
    foreach {key value} [list speedup_cap [expr {$share * $total}] node_cap [expr {(1.0 - $share) * $total}]] {
        lassign [wellsizer::devices::mim_side $figures $value] edge drawn
        dict set sizes ${key}_w $edge
        dict set sizes ${key}_l $edge
        dict set sizes ${key}_farads $drawn
    }
    return $sizes
}

# The VP resistor at a scale of its equation's value
proc ::pulsegen_spike::rail_resistor {sizes scale} {
    set ohms [expr {[dict get $sizes rail_voltage] / [dict get $sizes rail_gain] / [dict get $sizes ptat_unit_current] * $scale}]
    lassign [wellsizer::devices::poly_length [dict get $sizes device_res_short] [dict get $sizes device_res_long] $ohms] length drawn
    dict set sizes rail_res_l $length
    dict set sizes rail_res_ohms $drawn
    dict set sizes rail_res_scale $scale
    return $sizes
}

# The pair's emitter at the spike's peak: one device of the pair carrying the
# window's top current through its base resistor from the lower bias, at
# VREG's low end. The tail beside it mirrors the same current from a diode,
# and its VCE is swept down to where it falls headroom_share below the
# straight line through its currents at 0.6 V and 1 V. That line, not one
# current, is the reference because self-heating tilts the active region.
proc ::pulsegen_spike::headroom_deck {sizes corner supply current} {
    variable headroom_share
    set offset [expr {[dict get $sizes phase_offset] / 2.0 \
        * ([dict get $corner temp] + 273.15) / ([dict get $sizes spike_reference_temperature] + 273.15)}]
    return [string map [list @corner [wellsizer::spice::corner_lines $corner] @supply $supply \
        @bias [expr {$supply - $offset}] @rbase [dict get $sizes base_res_ohms] @nx [expr {int([dict get $sizes pair_nx])}] \
        @current $current @units [expr {int([dict get $sizes tail_units])}] @share $headroom_share] {* wellsizer tail headroom
@corner
VC c 0 dc @supply
VB bias 0 dc @bias
RB bias b @rbase
XQ c b e 0 npn13G2 Nx=@nx
IE e 0 dc @current
IREF 0 ref dc @current
XQR ref ref 0 0 npn13G2 Nx=1 m=@units
EB base 0 ref 0 1
VT t 0 dc 1.0
XQT t base 0 0 npn13G2 Nx=1 m=@units
.control
set num_threads=1
op
let emitter = v(e)
print emitter
dc VT 1.05 0.0 -0.002
let collector = -i(vt)
meas dc active_low find collector when v(t)=0.6
meas dc active_high find collector when v(t)=1.0
let line = active_low + (v(t) - 0.6) * (active_high - active_low) / 0.4
let kept = collector / line
meas dc needed find v(t) when kept=@share cross=last
print needed
.endc
.end}]
}

# The emitter voltage and the VCE needed at each corner of the limits file
# with VREG at its low end, and the bench's emitter voltage at typical
# against temperature
proc ::pulsegen_spike::headroom {sizes limits folder} {
    set low [expr {[dict get $sizes supply] * (1.0 - [dict get $sizes supply_band])}]
    set top [expr {[dict get $sizes spike_peak_current] * (1.0 + [dict get $sizes spike_window])}]
    set typical [wellsizer::limits::corner $limits typical]
    set runs {}
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        lappend runs $name [file join $folder headroom $name] [headroom_deck $sizes $corner $low $top]
    }
    foreach celsius {-40 85} {
        set corner [dict replace $typical name typical_$celsius temp $celsius]
        lappend runs typical_$celsius [file join $folder headroom typical_$celsius] \
            [headroom_deck $sizes $corner [dict get $sizes supply] [dict get $sizes spike_peak_current]]
    }
    lappend runs typical_27 [file join $folder headroom typical_27] \
        [headroom_deck $sizes $typical [dict get $sizes supply] [dict get $sizes spike_peak_current]]
    set result {}
    foreach {name output} [wellsizer::spice::batch $runs] {
        dict set result $name [wellsizer::spice::values $output {emitter needed} "tail headroom at $name"]
    }
    set cold [dict get $result typical_-40 emitter]
    set hot [dict get $result typical_85 emitter]
    dict set sizes tail_drop [expr {[dict get $sizes supply] - [dict get $result typical_27 emitter]}]
    dict set sizes tail_drop_slope [expr {($hot - $cold) / 125.0}]
    return [list $sizes $result]
}

# Bench

# The bench window: the third period, opened 200 ps before its rising edge
# (a quarter period in), and the rail read 100 ps after the opening
proc ::pulsegen_spike::bench_window {sizes} {
    set period [expr {1.0 / [dict get $sizes clock_frequency]}]
    set start [expr {2.25 * $period - 200e-12}]
    set band [dict get $sizes supply_band]
    return [dict create bench_period $period bench_start $start bench_stop [expr {$start + $period}] \
        bench_rail_time [expr {$start + 100e-12}] clock_edge 50e-12 \
        supply_low [expr {[dict get $sizes supply] * (1.0 - $band)}] \
        supply_high [expr {[dict get $sizes supply] * (1.0 + $band)}]]
}

# The bench netlist at one corner, clock and sample: its MODEL lines give
# way to the corner's and its parameter defaults to the run's
proc ::pulsegen_spike::bench_deck {bench corner duty seed} {
    set text [wellsizer::work::text $bench]
    set edits [list \
        {^\.lib cornerMOSlv\.lib mos_tt\n\.lib cornerHBT\.lib hbt_typ\n\.lib cornerRES\.lib res_typ\n\.lib cornerCAP\.lib cap_typ$} \
        [wellsizer::spice::corner_lines $corner $seed] \
        {^\.param vdd=3\.3 duty=0$} ".param vdd=[dict get $corner vdd] duty=$duty"]
    foreach {pattern replacement} $edits {
        if {[regsub -all -line $pattern $text [string map {\\ \\\\ & \\&} $replacement] text] != 1} {
            fail "the spike bench $bench does not hold exactly one line block matching $pattern"
        }
    }
    return $text
}

# Views of the sizes being made in a stage folder, and its bench netlist
proc ::pulsegen_spike::stage {sizes command folder} {
    dict for {name text} [views $sizes $command "the sizes being made"] {
        wellsizer::work::write [file join $folder $name] $text
    }
    return [file normalize [wellsizer::xschem::netlist [file join $folder pulsegen_spike_tb_spike.sch] $folder 1]]
}

# Spike runs: {bench corner duty seed} each, all in one batch and in run
# folders of their own. Returns one record each: {corner temp duty seed
# figures}, the figures holding the measured ones and the values the deck prints.
proc ::pulsegen_spike::spike_runs {plan folder} {
    set runs {}
    set number 0
    foreach item $plan {
        lassign $item bench corner duty seed
        set run [file join $folder [format %02d-%s-%s%s [incr number] [dict get $corner name] \
            [expr {$duty == 0 ? "sine" : "duty$duty"}] [expr {$seed eq "" ? "" : "-seed$seed"}]]]
        lappend runs $run $run [bench_deck $bench $corner $duty $seed]
    }
    set records {}
    foreach item $plan {run output} [wellsizer::spice::batch $runs] {
        lassign $item bench corner duty seed
        set where [format "the spike run at %s (%s%s)" [dict get $corner name] \
            [expr {$duty == 0 ? "sine clock" : "duty $duty"}] [expr {$seed eq "" ? "" : ", sample $seed"}]]
        set values [wellsizer::spice::values $output {rail_v supply_ua gate_high} $where]
        if {[catch {wellsizer::spike::measure $run} figures]} {
            fail "$where: $figures"
        }
        lappend records [dict create corner [dict get $corner name] temp [dict get $corner temp] \
            duty $duty seed $seed figures [dict merge $figures $values]]
    }
    return $records
}

proc ::pulsegen_spike::run_name {record} {
    set clock [expr {[dict get $record duty] == 0 ? "sine" : "duty [dict get $record duty]"}]
    set sample [expr {[dict get $record seed] eq "" ? "" : ", sample [dict get $record seed]"}]
    return "[dict get $record corner], $clock$sample"
}

# Sizing steps

# Driver PMOS width at slow and cold: the smallest of the steps that a
# doubling no longer raises I0 by driver_gain
proc ::pulsegen_spike::size_driver {sizes command folder} {
    variable driver_steps
    variable driver_gain
    set base [dict get $sizes driver_width]
    set plan {}
    set number 0
    foreach step $driver_steps {
        set trial [driver $sizes [expr {$base * $step}]]
        set bench [stage $trial $command [file join $folder driver [incr number]]]
        lappend plan $step $bench
    }
    set runs [spike_runs [lmap {step bench} $plan {list $bench [pulsegen_core::project_corner slow_cold] 0 ""}] [file join $folder driver runs]]
    set results {}
    puts [format "%-28s %10s %10s" "driver PMOS at slow_cold" "I0 mA" "t0 ps"]
    foreach {step bench} $plan record $runs {
        dict set results $step [dict get $record figures i0_ma]
        puts [format "%-28s %10.2f %10.1f" [wellsizer::devices::um [expr {$base * $step}]] \
            [dict get $record figures i0_ma] [dict get $record figures t0_ps]]
    }
    set chosen [lindex $driver_steps end]
    foreach step [lrange $driver_steps 0 end-1] next [lrange $driver_steps 1 end] {
        if {[dict get $results $next] / [dict get $results $step] - 1.0 < $driver_gain} {
            set chosen $step
            break
        }
    }
    puts "driver PMOS [wellsizer::devices::um [expr {$base * $chosen}]]: doubling it gains less than\
        [format %g [expr {100.0 * $driver_gain}]] % of I0 at slow_cold, or it is the largest step"
    return [driver $sizes [expr {$base * $chosen}]]
}

# Node capacitance, speed-up share and the VP resistor at typical with the
# sine clock, so that the fitted I0, I0 t0 / VT and the rail meet their
# targets. Each round also runs a step of each capacitance beside the present
# point, and moves both in the log domain by the sensitivities that gives.
proc ::pulsegen_spike::calibrate {sizes limits command folder} {
    variable calibration_rounds
    variable calibration_tolerance
    set typical [wellsizer::limits::corner $limits typical]
    set i0_target [expr {[dict get $sizes spike_peak_current] * 1e3}]
    set ctail_target [expr {[dict get $sizes spike_peak_current] * [dict get $sizes spike_t0] \
        / [thermal [dict get $sizes spike_reference_temperature]] * 1e12}]
    set rail_target [dict get $sizes rail_voltage]
    for {set round 1} {$round <= $calibration_rounds} {incr round} {

        # the present point and two steps beside it
        set trials [list $sizes]
        set stepped [dict replace $sizes spike_speedup_share [expr {[dict get $sizes spike_speedup_share] * 1.05}]]
        lappend trials [capacitors $stepped]
        set stepped [dict replace $sizes spike_node_capacitance [expr {[dict get $sizes spike_node_capacitance] * 1.1}]]
        lappend trials [capacitors $stepped]
        set plan {}
        set number 0
        foreach trial $trials {
            lappend plan [list [stage $trial $command [file join $folder calibration $round-[incr number]]] $typical 0 ""]
        }
        set records [spike_runs $plan [file join $folder calibration runs-$round]]
        lassign [lmap record $records {dict get $record figures}] here share_step node_step
        set i0 [dict get $here i0_ma]
        set ctail [dict get $here ctail_pf]
        set rail [dict get $here rail_v]
        puts [format "calibration %d: share %.4f, node %.3f pF, VP scale %.4f: I0 %.2f mA, I0 t0/VT %.2f pF, rail %.4f V" \
            $round [dict get $sizes spike_speedup_share] [expr {[dict get $sizes spike_node_capacitance] * 1e12}] \
            [dict get $sizes rail_res_scale] $i0 $ctail $rail]
        if {abs($i0 / $i0_target - 1.0) < $calibration_tolerance && abs($ctail / $ctail_target - 1.0) < $calibration_tolerance
                && abs($rail / $rail_target - 1.0) < $calibration_tolerance / 4.0} {
            return $sizes
        }

        # sensitivities d ln(figure) / d ln(choice), then the 2 x 2 solve
        set a11 [expr {log([dict get $share_step i0_ma] / $i0) / log(1.05)}]
        set a21 [expr {log([dict get $share_step ctail_pf] / $ctail) / log(1.05)}]
        set a12 [expr {log([dict get $node_step i0_ma] / $i0) / log(1.1)}]
        set a22 [expr {log([dict get $node_step ctail_pf] / $ctail) / log(1.1)}]
        set determinant [expr {$a11 * $a22 - $a12 * $a21}]
        if {abs($determinant) < 1e-6} {
            fail "calibration at typical: I0 and I0 t0 / VT do not move apart with the speed-up share and the node capacitance"
        }
        set b1 [expr {log($i0_target / $i0)}]
        set b2 [expr {log($ctail_target / $ctail)}]
        set share_move [expr {($b1 * $a22 - $a12 * $b2) / $determinant}]
        set node_move [expr {($a11 * $b2 - $a21 * $b1) / $determinant}]
        set limit [expr {log(1.5)}]
        set share_move [expr {max(-$limit, min($limit, $share_move))}]
        set node_move [expr {max(-$limit, min($limit, $node_move))}]
        dict set sizes spike_speedup_share [expr {[dict get $sizes spike_speedup_share] * exp($share_move)}]
        dict set sizes spike_node_capacitance [expr {[dict get $sizes spike_node_capacitance] * exp($node_move)}]
        set sizes [capacitors $sizes]
        set sizes [rail_resistor $sizes [expr {[dict get $sizes rail_res_scale] * $rail_target / $rail}]]
    }
    fail "calibration at typical did not reach I0, I0 t0 / VT and the rail within\
        [format %g [expr {100.0 * $calibration_tolerance}]] % in $calibration_rounds rounds"
}

# Budgets

# Records of one kind: nominal runs at the corners of the limits file, or samples
proc ::pulsegen_spike::select {records names sampled} {
    set found {}
    foreach record $records {
        if {[dict get $record corner] in $names && ([dict get $record seed] ne "") == $sampled} {
            lappend found $record
        }
    }
    if {![llength $found]} {
        fail "no spike runs at [join $names {, }][expr {$sampled ? " with samples" : ""}]"
    }
    return $found
}

# The record whose figure is least (sense min) or greatest (sense max)
proc ::pulsegen_spike::extreme {records figure sense} {
    set found {}
    foreach record $records {
        set value [dict get $record figures $figure]
        if {$found eq "" || ($sense eq "min" ? $value < $best : $value > $best)} {
            set found $record
            set best $value
        }
    }
    return $found
}

# Every budget as {name figure bound sense unit}
proc ::pulsegen_spike::spike_budgets {sizes records limits core headroom} {
    variable duty_tolerance
    variable rail_tolerance
    variable gate_limit
    set names [lmap corner [dict get $limits corners] {dict get $corner name}]
    set window [dict get $sizes spike_window]
    set i0 [expr {[dict get $sizes spike_peak_current] * 1e3}]
    set ctail [expr {[dict get $sizes spike_peak_current] * [dict get $sizes spike_t0] \
        / [thermal [dict get $sizes spike_reference_temperature]] * 1e12}]
    set list {}

    # the window, over the corners' runs and over the samples
    foreach {kind sampled} {"at the corners" 0 "over the samples" 1} {
        set group [select $records $names $sampled]
        foreach {figure target unit label} [list i0_ma $i0 mA I0 ctail_pf $ctail pF "I0 t0 / VT"] {
            set least [extreme $group $figure min]
            set most [extreme $group $figure max]
            lappend list [list "least $label $kind ([run_name $least]) against the window's low end" \
                [dict get $least figures $figure] [expr {$target * (1.0 - $window)}] min $unit]
            lappend list [list "greatest $label $kind ([run_name $most]) against the window's high end" \
                [dict get $most figures $figure] [expr {$target * (1.0 + $window)}] max $unit]
        }
    }

    # duty, at each corner of the limits file
    set middle_duty 0.5
    set side_duties {0.4 0.6}
    set label [format "at %s duty against %g %%" \
        [join [lmap duty $side_duties {format "%g %%" [expr {100.0 * $duty}]}] " and "] [expr {100.0 * $middle_duty}]]
    foreach name $names {
        set at {}
        foreach record [select $records [list $name] 0] {
            dict set at [format %g [dict get $record duty]] [dict get $record figures]
        }
        foreach duty [lsort -real [concat $side_duties $middle_duty]] {
            if {![dict exists $at $duty]} {
                fail "no spike run at $name with duty $duty"
            }
        }
        foreach figure {i0_ma t0_ps} {
            set middle [dict get $at $middle_duty $figure]
            set worst 0.0
            foreach duty $side_duties {
                set worst [expr {max($worst, abs([dict get $at $duty $figure] / $middle - 1.0))}]
            }
            lappend list [list "$figure $label at $name" [expr {max($worst, 1e-6)}] $duty_tolerance max {}]
        }
    }

    # headroom, rest current, rail, gates and supply current at each corner
    foreach name $names {
        lappend list [list "tail VCE left at the peak, VREG at its low end, against the VCE for\
            [format %g [expr {100.0 * $::pulsegen_spike::headroom_share}]] % of the current at $name" \
            [dict get $headroom $name emitter] [dict get $headroom $name needed] min V]
        set group [select $records [list $name] 0]
        set most [extreme $group rest_ua max]
        lappend list [list "greatest rest current ([run_name $most]) against a third of the critical current" \
            [expr {[dict get $most figures rest_ua] * 1e-6}] [expr {$::pulsegen_core::rest_share * [dict get $core critical_$name]}] max A]
        set temp [dict get [lindex $group 0] temp]
        set target [expr {[dict get $sizes rail_voltage] * ($temp + 273.15) / ([dict get $sizes spike_reference_temperature] + 273.15)}]
        foreach {sense record} [list min [extreme $group rail_v min] max [extreme $group rail_v max]] {
            set bound [expr {$target * (1.0 + ($sense eq "min" ? -1 : 1) * $rail_tolerance)}]
            lappend list [list "PTAT rail before the edge ([run_name $record]) against its target\
                [format %.4f $target] V [expr {$sense eq "min" ? "less" : "plus"}] 1 %" \
                [dict get $record figures rail_v] $bound $sense V]
        }
        set most [extreme $group gate_high max]
        lappend list [list "highest voltage on an lv MOS gate ([run_name $most])" \
            [dict get $most figures gate_high] $gate_limit max V]
        set most [extreme $group supply_ua max]
        set bound [expr {[dict get $most figures charge_pc] * 1e-12 * [dict get $sizes clock_frequency] \
            + [dict get $sizes bias_current_$name]}]
        lappend list [list "mean VREG current of the cell ([run_name $most]) against its spike charge times\
            the clock rate plus its bias currents" [expr {[dict get $most figures supply_ua] * 1e-6}] $bound max A]
    }
    return $list
}

# The cell's supply current with the clock stopped, at each corner
proc ::pulsegen_spike::bias_currents {sizes bench limits folder} {
    set runs {}
    foreach corner [corners $limits] {
        set text [bench_deck $bench $corner 0 ""]
        set control "\n.control\nset num_threads=1\nop\nlet bias_ua = -i(vsup) * 1e6\nprint bias_ua\n.endc\n"
        if {![regsub {(?s)\n\.control\n.*\n\.endc\n} $text [string map {\\ \\\\ & \\&} $control] text]} {
            fail "the spike bench $bench has no control block to replace"
        }
        lappend runs [dict get $corner name] [file join $folder bias [dict get $corner name]] $text
    }
    foreach {name output} [wellsizer::spice::batch $runs] {
        dict set sizes bias_current_$name [expr {[dict get [wellsizer::spice::values $output bias_ua "bias current at $name"] bias_ua] * 1e-6}]
    }
    return $sizes
}

# Reports

proc ::pulsegen_spike::spike_report {records} {
    puts ""
    puts [format "%-36s %8s %8s %9s %7s %8s %8s %7s %9s" "spike run" "I0 mA" "t0 ps" "ctail pF" "fit" \
        "Q pC" "rest uA" "rail V" "VREG uA"]
    foreach record $records {
        set figures [dict get $record figures]
        puts [format "%-36s %8.2f %8.1f %9.2f %7.4f %8.3f %8.1f %7.4f %9.1f" [run_name $record] \
            [dict get $figures i0_ma] [dict get $figures t0_ps] [dict get $figures ctail_pf] \
            [dict get $figures fit_error] [dict get $figures charge_pc] [dict get $figures rest_ua] \
            [dict get $figures rail_v] [dict get $figures supply_ua]]
    }
}

# Mean, sigma, least and greatest of a figure over the samples
proc ::pulsegen_spike::spread {records figure} {
    set values [lmap record $records {dict get $record figures $figure}]
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean)**2}]
    }
    return [list $mean [expr {sqrt($squares / max(1, $count - 1))}] [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Figures kept in the sizes: each corner's run with the sine clock, and the
# samples' spread
proc ::pulsegen_spike::spike_figures {records} {
    set figures {}
    foreach record $records {
        if {[dict get $record seed] ne "" || [dict get $record duty] != 0} {
            continue
        }
        foreach figure {i0_ma t0_ps ctail_pf fit_error charge_pc rest_ua rail_v supply_ua} {
            dict set figures spike_${figure}_[dict get $record corner] [dict get $record figures $figure]
        }
    }
    set sampled [lmap record $records {expr {[dict get $record seed] ne "" ? $record : [continue]}}]
    foreach figure {i0_ma ctail_pf} {
        lassign [spread $sampled $figure] mean sigma least most
        dict set figures spike_${figure}_sample_mean $mean
        dict set figures spike_${figure}_sample_sigma $sigma
        dict set figures spike_${figure}_sample_least $least
        dict set figures spike_${figure}_sample_greatest $most
    }
    return $figures
}

# The final bench's runs: every corner at every clock, then the samples at
# typical on the sine clock
proc ::pulsegen_spike::run_plan {bench limits} {
    variable samples
    variable duties
    set plan {}
    foreach corner [corners $limits] {
        foreach duty $duties {
            lappend plan [list $bench $corner $duty ""]
        }
    }
    set typical [wellsizer::limits::corner $limits typical]
    for {set seed 1} {$seed <= $samples} {incr seed} {
        lappend plan [list $bench $typical 0 $seed]
    }
    return $plan
}

# Characterise, size the driver at slow and cold, calibrate at typical, run
# the spike bench at every corner, clock and sample, and check the budgets
proc ::pulsegen_spike::size {design limits folder command} {
    if {![info exists ::wellsizer::sized] || ![dict exists $::wellsizer::sized pulsegen_core]} {
        fail "the core's sizes are needed first, for its critical currents and the pair"
    }
    set core [dict get $::wellsizer::sized pulsegen_core]
    puts "pulsegen_spike: characterising a decoupling unit at typical"
    set figures [characterise $design $limits $core $folder]
    set sizes [equations $design $figures $core]
    dict set sizes supply_band [dict get $design supply_band]
    lassign [headroom $sizes $limits $folder] sizes headroom

    puts "pulsegen_spike: sizing the driver at slow_cold"
    set sizes [size_driver $sizes $command $folder]
    puts "pulsegen_spike: calibrating at typical"
    set sizes [calibrate $sizes $limits $command $folder]

    set bench [stage $sizes $command [file join $folder final]]
    set sizes [bias_currents $sizes $bench $limits $folder]
    set plan [run_plan $bench $limits]
    puts "pulsegen_spike: running the spike bench, [llength $plan] runs"
    set records [spike_runs $plan [file join $folder spike]]
    spike_report $records
    set sampled [lmap record $records {expr {[dict get $record seed] ne "" ? $record : [continue]}}]
    puts ""
    foreach figure {i0_ma ctail_pf} {
        lassign [spread $sampled $figure] mean sigma least most
        puts [format "%s over %d samples at typical: mean %.3f, sigma %.2f %%, least %.3f, greatest %.3f" \
            $figure [llength $sampled] $mean [expr {100.0 * $sigma / $mean}] $least $most]
    }
    puts "slow_cold is reported above and held by signoff; the budgets below hold at the limits file's corners"
    puts ""
    wellsizer::budget::check [spike_budgets $sizes $records $limits $core $headroom]
    return [dict merge $sizes [spike_figures $records]]
}

# Views

proc ::pulsegen_spike::view_keys {} {
    variable mims
    variable resistors
    set keys {supply clock_frequency spike_reference_temperature supply_band tail_drop tail_drop_slope
        tail_last diode_last replica_last ptat_few_last ptat_many_last
        mirror_w mirror_l bias_w bias_l ref_w ref_ng startup_sink_w startup_sink_l startup_inverter_p_w
        startup_inverter_n_w startup_inverter_l startup_kick_w startup_kick_l pair_w pair_l tail_w tail_ng load_w load_l pass_w pass_ng gate_l
        sink_w sink_ng decap_w decap_l decap_m schmitt_p_w schmitt_n_w schmitt_fp_w schmitt_fn_w
        first_p_w first_p_ng first_n_w first_n_ng second_p_w second_p_ng second_n_w second_n_ng
        driver_p_w driver_p_ng driver_n_w driver_n_ng switch_n_w switch_n_ng switch_p_w switch_p_ng
        ptat_res_w rail_res_w device_mim_large device_mim_small device_res_short device_res_long}
    foreach mim $mims {
        lappend keys ${mim}_w ${mim}_l ${mim}_farads
    }
    foreach resistor $resistors {
        lappend keys ${resistor}_l ${resistor}_ohms
    }
    return $keys
}

# Every size present, drawable by the kit and consistent with the figures it
# was derived from
proc ::pulsegen_spike::check {sizes where} {
    variable mims
    variable resistors
    wellsizer::sizes::require $sizes [view_keys] $where
    foreach mim $mims {
        foreach side {w l} {
            wellsizer::devices::drawable cmim_side ${mim}_$side [dict get $sizes ${mim}_$side] $where
        }
        wellsizer::devices::drawable cmim_farads ${mim}_farads [dict get $sizes ${mim}_farads] $where
        set figures [dict create mim_large [dict get $sizes device_mim_large] mim_small [dict get $sizes device_mim_small]]
        set drawn [wellsizer::devices::mim_farads $figures [dict get $sizes ${mim}_w] [dict get $sizes ${mim}_l]]
        if {abs($drawn / [dict get $sizes ${mim}_farads] - 1.0) > 1e-3} {
            fail [format "%s: %s_farads is %.6g, but its sides give %.6g" $where $mim [dict get $sizes ${mim}_farads] $drawn]
        }
    }
    foreach resistor $resistors {
        set width [dict get $sizes [expr {$resistor eq "ptat_res" ? "ptat_res_w" : "rail_res_w"}]]
        wellsizer::devices::drawable rppd_width ${resistor}_w $width $where
        wellsizer::devices::drawable rppd_length ${resistor}_l [dict get $sizes ${resistor}_l] $where
        set drawn [wellsizer::devices::poly_ohms [dict get $sizes device_res_short] [dict get $sizes device_res_long] \
            [dict get $sizes ${resistor}_l]]
        if {abs($drawn / [dict get $sizes ${resistor}_ohms] - 1.0) > 1e-3} {
            fail [format "%s: %s_ohms is %.6g, but %s_l gives %.6g" $where $resistor [dict get $sizes ${resistor}_ohms] $resistor $drawn]
        }
    }
    foreach key {tail_last diode_last replica_last ptat_few_last ptat_many_last ref_ng tail_ng pass_ng sink_ng decap_m
            first_p_ng first_n_ng second_p_ng second_n_ng driver_p_ng driver_n_ng switch_n_ng switch_p_ng} {
        if {[dict get $sizes $key] != round([dict get $sizes $key]) || [dict get $sizes $key] < 0} {
            fail "$where: $key is [dict get $sizes $key], not a whole count"
        }
    }
    if {[dict get $sizes replica_last] != [dict get $sizes diode_last]} {
        fail "$where: the replica has [expr {int([dict get $sizes replica_last]) + 1}] units and the diode\
            [expr {int([dict get $sizes diode_last]) + 1}]; they must match"
    }
}

# The cell's views as {file text}, after every size has been checked
proc ::pulsegen_spike::views {sizes command where} {
    variable ports
    variable here
    check $sizes $where
    set bench [dict merge $sizes [bench_window $sizes]]
    return [dict create \
        pulsegen_spike.sch [wellsizer::xschem::fill [file join $here pulsegen_spike_template.sch] $sizes $command $where] \
        pulsegen_spike_tb_spike.sch [wellsizer::xschem::fill [file join $here pulsegen_spike_tb_spike_template.sch] \
            $bench $command $where] \
        pulsegen_spike.sym [wellsizer::xschem::symbol $command $ports]]
}
