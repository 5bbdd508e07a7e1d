# The pulse generator's oscillator core: characterise, size, check, draw

package require Tcl 8.6
package provide wellsizer::pulsegen 0.1

namespace eval ::wellsizer::pulsegen {
    variable pi [expr {acos(-1)}]

    variable choices {
        centre_frequency inductor_turns inductor_width inductor_space inductor_diameter
        load_resistance tap_ratio tap_shunt_q quench_share quench_width
        pair_current coupling_ratio base_resistance base_width
        supply tune_current clock_frequency spike_peak_current
    }

    variable ports {VREG inout VSS inout TAIL inout BIASP in BIASN in OUTP out OUTN out}

    # Kit limits of the drawn devices (SG13G2 PCells)
    variable grid 0.01e-6
    variable mim_min 1.14e-6
    variable poly_min 0.5e-6
    variable nx_max 10

    # Emitter currents of the single-emitter fT sweep
    variable ft_currents {0.4e-3 0.55e-3 0.75e-3 1.0e-3 1.35e-3 1.8e-3 2.4e-3 3.2e-3 4.2e-3 5.6e-3 7.5e-3 10e-3}

    # Critical-current search: bracket, rounds and points per round
    variable search_low 0.3e-3
    variable search_high 24e-3
    variable search_rounds 4
    variable search_points 4
    variable held_level 0.02
}

proc ::wellsizer::pulsegen::fail {message} {
    return -code error -errorcode {WELLSIZER PULSEGEN} "pulsegen: $message"
}

# Design choices: a Tcl file of plain `set` lines, read in a safe interpreter
proc ::wellsizer::pulsegen::design {path} {
    variable choices
    if {![file readable $path]} {
        fail "cannot read the design file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set reader [interp create -safe]
    try {
        if {[catch {$reader eval $text} message]} {
            fail "$path: $message"
        }
        set design {}
        foreach name $choices {
            if {![$reader eval [list info exists $name]]} {
                fail "$path: no value for $name"
            }
            set value [$reader eval [list set $name]]
            if {![string is double -strict $value] || $value <= 0} {
                fail "$path: $name is \"$value\", not a positive number"
            }
            dict set design $name $value
        }
        foreach name [$reader eval {info vars}] {
            if {$name ni $choices && $name ni {tcl_version tcl_patchLevel tcl_platform tcl_interactive env errorInfo errorCode auto_path tcl_library}} {
                fail "$path: unknown design choice $name"
            }
        }
    } finally {
        interp delete $reader
    }
    if {[dict get $design quench_share] >= 1.0 || [dict get $design coupling_ratio] >= 1.0} {
        fail "$path: quench_share and coupling_ratio must be below 1"
    }
    return $design
}

proc ::wellsizer::pulsegen::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::wellsizer::pulsegen::um {value} {
    return [format %.6g [expr {$value * 1e6}]]u
}

# Short ngspice runs at the typical corner: the passives and a single-emitter fT sweep
proc ::wellsizer::pulsegen::passive_deck {design corner} {
    variable ft_currents
    set supply [dict get $design supply]
    set width [dict get $design quench_width]
    set base [dict get $design base_width]
    set sweep {}
    set names {}
    set number 0
    foreach current $ft_currents {
        incr number
        append sweep "XQF$number cf$number bf$number ef$number 0 npn13G2 Nx=1\n"
        append sweep "VCF$number cf$number 0 dc $supply\nVBF$number bf$number 0 dc $supply ac 1\n"
        append sweep "IEF$number ef$number 0 dc $current\nCEF$number ef$number 0 1u\n"
        append names "let ft$number = 20e9 * mag(i(vcf$number) / i(vbf$number))\nprint ft$number\n"
    }
    return [string map [list @corner [wellsizer::spice::corner_lines $corner] @sweep $sweep @names $names \
        @quench [um $width] @base [um $base] @frequency [dict get $design centre_frequency]] {* wellsizer passive and fT characterisation
@corner

* fT of one emitter against current, read at 20 GHz on the -20 dB/decade slope
@sweep
* MIM at two sizes
XM1 m1 0 cap_cmim w=20u l=20u m=1
XM2 m2 0 cap_cmim w=10u l=10u m=1
VM1 m1 0 dc 0 ac 1
VM2 m2 0 dc 0 ac 1

* rppd at both widths and two lengths
XR1 r1 0 0 rppd w=@quench l=2u b=0 m=1
XR2 r2 0 0 rppd w=@quench l=12u b=0 m=1
XR3 r3 0 0 rppd w=@base l=2u b=0 m=1
XR4 r4 0 0 rppd w=@base l=12u b=0 m=1
VR1 r1 0 1
VR2 r2 0 1
VR3 r3 0 1
VR4 r4 0 1

.control
set num_threads=1
op
let quench_short = -1/i(vr1)
let quench_long = -1/i(vr2)
let base_short = -1/i(vr3)
let base_long = -1/i(vr4)
print quench_short quench_long base_short base_long
ac lin 1 20e9 20e9
@names
ac lin 1 @frequency @frequency
let mim_large = abs(imag(i(vm1)))/(2*pi*@frequency)
let mim_small = abs(imag(i(vm2)))/(2*pi*@frequency)
print mim_large mim_small
.endc
.end}]
}

# The pair device at its size, biased at half the tuning current
proc ::wellsizer::pulsegen::pair_deck {design nx corner} {
    set supply [dict get $design supply]
    set bias [expr {[dict get $design tune_current] / 2.0}]
    set frequency [dict get $design centre_frequency]
    return [string map [list @corner [wellsizer::spice::corner_lines $corner] @nx $nx @supply $supply \
        @bias $bias @frequency $frequency] {* wellsizer pair device characterisation
@corner

* base driven, collector held
XQB cb bb eb 0 npn13G2 Nx=@nx
VCB cb 0 dc @supply
VBB bb 0 dc @supply ac 1
IEB eb 0 dc @bias
CEB eb 0 1u

* collector driven, base held
XQC cc bc ec 0 npn13G2 Nx=@nx
VCC cc 0 dc @supply ac 1
VBC bc 0 dc @supply
IEC ec 0 dc @bias
CEC ec 0 1u

.control
set num_threads=1
op
let pair_vbe = v(bb) - v(eb)
print pair_vbe
ac lin 1 @frequency @frequency
let omega = 2*pi*@frequency
let base_cap = abs(imag(i(vbb)))/omega
let collector_cap = abs(imag(i(vcc)))/omega
let feedback_cap = abs(imag(i(vbc)))/omega
print base_cap collector_cap feedback_cap
.endc
.end}]
}

# Current of peak fT, from a parabola through the sweep's best point and its neighbours in log current
proc ::wellsizer::pulsegen::peak_ft {currents values} {
    set best 0
    for {set index 1} {$index < [llength $values]} {incr index} {
        if {[lindex $values $index] > [lindex $values $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $values] - 1} {
        fail [format "the fT sweep peaks at its end (%.3g mA), so the current of peak fT is not found" \
            [expr {[lindex $currents $best] * 1e3}]]
    }
    lassign [lrange $values $best-1 $best+1] low middle high
    set step [expr {log([lindex $currents $best+1] / [lindex $currents $best])}]
    set shift [expr {0.5 * ($low - $high) / ($low - 2.0 * $middle + $high)}]
    return [list [expr {[lindex $currents $best] * exp($shift * $step)}] $middle]
}

# The pair's Nx: the pair current in one device at most at its peak-fT current
proc ::wellsizer::pulsegen::pair_size {design ft_current} {
    variable nx_max
    set nx [expr {int(ceil([dict get $design pair_current] / $ft_current - 1e-9))}]
    if {$nx > $nx_max} {
        fail [format "a pair current of %.3g mA needs npn13G2 Nx = %d, above the model's %d" \
            [expr {[dict get $design pair_current] * 1e3}] $nx $nx_max]
    }
    return [expr {max($nx, 1)}]
}

proc ::wellsizer::pulsegen::characterise {design limits folder} {
    variable ft_currents
    set corner [wellsizer::limits::corner $limits typical]
    set output [wellsizer::spice::run [file join $folder passives] [passive_deck $design $corner]]
    set names {quench_short quench_long base_short base_long mim_large mim_small}
    set ft_names {}
    for {set number 1} {$number <= [llength $ft_currents]} {incr number} {
        lappend ft_names ft$number
    }
    set figures [wellsizer::spice::values $output [concat $names $ft_names] "passive characterisation"]
    set values [lmap name $ft_names {dict get $figures $name}]
    lassign [peak_ft $ft_currents $values] current peak
    foreach name $ft_names {
        dict unset figures $name
    }
    dict set figures ft_current $current
    dict set figures ft_peak $peak
    set nx [pair_size $design $current]
    dict set figures nx $nx

    set output [wellsizer::spice::run [file join $folder pair] [pair_deck $design $nx $corner]]
    return [dict merge $figures [wellsizer::spice::values $output {pair_vbe base_cap collector_cap feedback_cap} "pair characterisation"]]
}

# MIM side for a capacitance, from area and perimeter terms of two sizes
proc ::wellsizer::pulsegen::mim_side {figures capacitance} {
    variable mim_min
    set large [dict get $figures mim_large]
    set small [dict get $figures mim_small]
    # C = area a^2 + 4 edge a, at a = 20 um and 10 um
    set edge [expr {($large - 4.0 * $small) / (4.0 * 20e-6 - 16.0 * 10e-6)}]
    set area [expr {($large - 4.0 * $edge * 20e-6) / (20e-6 ** 2)}]
    set side [expr {(-4.0 * $edge + sqrt(16.0 * $edge**2 + 4.0 * $area * $capacitance)) / (2.0 * $area)}]
    set side [snap $side]
    if {$side < $mim_min} {
        fail [format "a %.3g fF MIM needs a %.3g um side, under the kit's %.3g um" \
            [expr {$capacitance * 1e15}] [expr {$side * 1e6}] [expr {$mim_min * 1e6}]]
    }
    return [list $side [expr {$area * $side**2 + 4.0 * $edge * $side}]]
}

# rppd length for a resistance at a width, from two lengths
proc ::wellsizer::pulsegen::poly_length {short long resistance} {
    variable poly_min
    set slope [expr {($long - $short) / 10e-6}]
    set head [expr {$short - 2e-6 * $slope}]
    set length [snap [expr {($resistance - $head) / $slope}]]
    if {$length < $poly_min} {
        fail [format "a %.4g ohm rppd needs %.3g um, under the kit's %.3g um; narrow it" \
            $resistance [expr {$length * 1e6}] [expr {$poly_min * 1e6}]]
    }
    return [list $length [expr {$head + $slope * $length}]]
}

# Capacitance from one collector to the differential ground: its own well, its feedback
# capacitance with the Miller factor of the opposite swing, the coupling capacitor in
# series with the opposite base, and the tap
proc ::wellsizer::pulsegen::collector_side {figures cross coupling tap_parallel} {
    set feedback [dict get $figures feedback_cap]
    set well [expr {[dict get $figures collector_cap] - $feedback}]
    return [expr {$well + $feedback * (1.0 + $coupling) + $cross * (1.0 - $coupling) + $tap_parallel}]
}

# Tank, tap, quench resistor and base network from the design equations
proc ::wellsizer::pulsegen::size {design figures} {
    variable pi
    set frequency [dict get $design centre_frequency]
    set omega [expr {2.0 * $pi * $frequency}]
    set sizes {}
    foreach key {inductor_turns inductor_width inductor_space inductor_diameter centre_frequency
            supply load_resistance tune_current clock_frequency spike_peak_current base_resistance} {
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
        lassign [mim_side $figures $value] edge drawn
        dict set sizes ${key}_cap_w $edge
        dict set sizes ${key}_cap_l $edge
        dict set sizes ${key}_cap_farads $drawn
    }
    dict set sizes quench_w [dict get $design quench_width]
    lassign [poly_length [dict get $figures quench_short] [dict get $figures quench_long] $quench] length drawn
    dict set sizes quench_l $length
    dict set sizes quench_ohms $drawn
    set quench_drawn $drawn
    dict set sizes base_res_w [dict get $design base_width]
    lassign [poly_length [dict get $figures base_short] [dict get $figures base_long] [dict get $design base_resistance]] length drawn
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

# Devices of the core for the schematic: name, kit symbol, nets in the symbol's pin order, properties
proc ::wellsizer::pulsegen::devices {sizes} {
    set nx [expr {int([dict get $sizes pair_nx])}]
    set inductor [format "model=inductor3 spiceprefix=X w=%s s=%s d=%s nr_r=%d m=1" \
        [dict get $sizes inductor_width] [dict get $sizes inductor_space] [dict get $sizes inductor_diameter] \
        [expr {int([dict get $sizes inductor_turns])}]]
    set list {}
    lappend list [list L1 inductor3 {CP VREG CN VSS} $inductor]
    lappend list [list Q1 npn13G2 {CP BP TAIL VSS} "model=npn13G2 spiceprefix=X Nx=$nx"]
    lappend list [list Q2 npn13G2 {CN BN TAIL VSS} "model=npn13G2 spiceprefix=X Nx=$nx"]
    set number 0
    foreach {key pairs} {tank {{CP CN} {CN CP}} cross {{CP BN} {CN BP}} tap_series {{CP OUTP} {CN OUTN}} tap_shunt {{OUTP VSS} {OUTN VSS}}} {
        foreach nets $pairs {
            lappend list [list C[incr number] cap_cmim $nets [format "model=cap_cmim spiceprefix=X w=%.4e l=%.4e m=1" \
                [dict get $sizes ${key}_cap_w] [dict get $sizes ${key}_cap_l]]]
        }
    }
    set resistor "model=rppd spiceprefix=X body=VSS b=0 m=1"
    lappend list [list R1 rppd {CP CN} [format "%s w=%.4e l=%.4e" $resistor [dict get $sizes quench_w] [dict get $sizes quench_l]]]
    lappend list [list R2 rppd {BP BIASP} [format "%s w=%.4e l=%.4e" $resistor [dict get $sizes base_res_w] [dict get $sizes base_res_l]]]
    lappend list [list R3 rppd {BN BIASN} [format "%s w=%.4e l=%.4e" $resistor [dict get $sizes base_res_w] [dict get $sizes base_res_l]]]
    return $list
}

proc ::wellsizer::pulsegen::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Core schematic, netlisted, and the inductor model beside it
proc ::wellsizer::pulsegen::core_netlist {sizes command folder} {
    variable ports
    set schematic [file join $folder pulsegen_core.sch]
    write_file $schematic [wellsizer::xschem::schematic $command $ports [devices $sizes]]
    write_file [file join $folder pulsegen_core_inductor3.lib] [inductor_model $sizes $command]
    return [wellsizer::xschem::netlist $schematic $folder]
}

proc ::wellsizer::pulsegen::inductor_model {sizes command} {
    set model [wellsizer::inductor::model [dict get $sizes inductor_turns] [dict get $sizes inductor_width] \
        [dict get $sizes inductor_space] [dict get $sizes inductor_diameter] [dict get $sizes centre_frequency]]
    set geometry [dict create turns [expr {int([dict get $sizes inductor_turns])}] \
        width [um [dict get $sizes inductor_width]] space [um [dict get $sizes inductor_space]] \
        diameter [um [dict get $sizes inductor_diameter]] frequency [dict get $sizes centre_frequency]]
    return [wellsizer::inductor::subcircuit $model $command $geometry]
}

# Constant-tail transient of the core: a kick into the load, then the envelope early and late
proc ::wellsizer::pulsegen::tail_deck {netlist model corner supply load current {stop 12e-9}} {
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
proc ::wellsizer::pulsegen::oscillates {values} {
    variable held_level
    return [expr {[dict get $values late] > [dict get $values early] || [dict get $values late] > $held_level}]
}

# Critical current at every corner: rounds of parallel runs that narrow a geometric bracket
proc ::wellsizer::pulsegen::critical {sizes limits netlist model folder} {
    variable search_low
    variable search_high
    variable search_rounds
    variable search_points
    set supply [dict get $sizes supply]
    set load [dict get $sizes load_resistance]
    set brackets {}
    foreach corner [dict get $limits corners] {
        dict set brackets [dict get $corner name] [list $search_low $search_high]
    }
    for {set round 1} {$round <= $search_rounds} {incr round} {
        set runs {}
        foreach corner [dict get $limits corners] {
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
        foreach corner [dict get $limits corners] {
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
    foreach corner [dict get $limits corners] {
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

# Budgets: {name figure bound sense unit}; sense min means the figure must reach the bound
proc ::wellsizer::pulsegen::budgets {sizes figures critical limits} {
    set hot [dict get [wellsizer::limits::hot $limits] name]
    set list {}
    lappend list [list "peak spike current against twice the critical current at $hot" \
        [dict get $sizes spike_peak_current] [expr {2.0 * [dict get $critical $hot critical]}] min A]
    lappend list [list "peak spike current against Nx times the current of peak fT" \
        [dict get $sizes spike_peak_current] [expr {[dict get $sizes pair_nx] * [dict get $figures ft_current]}] max A]
    set other [expr {max([dict get $sizes tap_loss], [dict get $sizes inductor_loss], [dict get $sizes base_loss])}]
    lappend list [list "quench resistor against the next largest tank loss" \
        [dict get $sizes quench_loss] $other min S]
    set low [wellsizer::limits::bound $limits centre_frequency min]
    set high [wellsizer::limits::bound $limits centre_frequency max]
    lappend list [list "tank resonance against the centre_frequency row's min" [dict get $sizes resonance] [expr {$low * 1e9}] min Hz]
    lappend list [list "tank resonance against the centre_frequency row's max" [dict get $sizes resonance] [expr {$high * 1e9}] max Hz]
    set settle [expr {log(50.0) * [dict get $sizes base_res_ohms] * ([dict get $sizes cross_cap_farads] + [dict get $figures base_cap])}]
    lappend list [list "base network settling to 98 % against half a clock period" \
        $settle [expr {0.5 / [dict get $sizes clock_frequency]}] max s]
    return $list
}

proc ::wellsizer::pulsegen::margin {figure bound sense} {
    if {$sense eq "min"} {
        return [expr {$figure / $bound - 1.0}]
    }
    return [expr {$bound / $figure - 1.0}]
}

proc ::wellsizer::pulsegen::engineering {value unit} {
    set scales {G 1e9 M 1e6 k 1e3 {} 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    foreach {prefix scale} $scales {
        if {abs($value) >= $scale * 0.9999} {
            return [format "%.4g %s%s" [expr {$value / $scale}] $prefix $unit]
        }
    }
    return [format "%.4g %s" $value $unit]
}

# Print every budget and stop on the first missed one, before anything is written
proc ::wellsizer::pulsegen::check {budgets} {
    set missed {}
    puts [format "%-62s %14s %3s %14s %9s" budget figure "" bound margin]
    foreach budget $budgets {
        lassign $budget name figure bound sense unit
        set value [margin $figure $bound $sense]
        puts [format "%-62s %14s %3s %14s %8.1f%%" $name [engineering $figure $unit] \
            [expr {$sense eq "min" ? ">=" : "<="}] [engineering $bound $unit] [expr {100.0 * $value}]]
        if {$value < 0} {
            lappend missed $name
        }
    }
    if {[llength $missed]} {
        fail "budget missed, nothing written: [join $missed {; }]"
    }
}

proc ::wellsizer::pulsegen::report {sizes critical limits} {
    puts ""
    puts [format "%-16s %12s %18s %18s" corner "critical" "held at load" "held across tank"]
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        puts [format "%-16s %12s %18s %18s" $name [engineering [dict get $critical $name critical] A] \
            [engineering [dict get $critical $name held] V] [engineering [dict get $critical $name held_tank] V]]
    }
    puts ""
    foreach {key unit} {inductor_inductance H inductor_resistance ohm inductor_quality {} tank_capacitance F
            tank_cap_farads F cross_cap_farads F tap_series_cap_farads F tap_shunt_cap_farads F
            quench_ohms ohm base_res_ohms ohm coupling_ratio {} resonance Hz} {
        puts [format "%-24s %s" $key [engineering [dict get $sizes $key] $unit]]
    }
}

proc ::wellsizer::pulsegen::size_block {options} {
    set command "wellsizer size pulsegen"
    set limits [wellsizer::limits::read [dict get $options limits]]
    wellsizer::limits::kit_root $limits
    set design [design [dict get $options design]]
    set folder [dict get $options work]
    file delete -force $folder
    file mkdir $folder

    set figures [characterise $design $limits $folder]
    set sizes [size $design $figures]
    foreach {key value} $figures {
        dict set sizes device_$key $value
    }
    set netlist [core_netlist $sizes $command [file join $folder core]]
    set model [file join $folder core pulsegen_core_inductor3.lib]
    set critical [critical $sizes $limits [file normalize $netlist] [file normalize $model] $folder]
    foreach corner [dict get $limits corners] {
        set name [dict get $corner name]
        foreach key {critical critical_low critical_high held held_tank} {
            dict set sizes ${key}_$name [dict get $critical $name $key]
        }
    }
    check [budgets $sizes $figures $critical $limits]
    report $sizes $critical $limits
    wellsizer::sizes::write [dict get $options sizes] $sizes $command
    puts "\nwrote [dict get $options sizes]"
}

proc ::wellsizer::pulsegen::views_block {options} {
    variable ports
    set command "wellsizer views pulsegen"
    set sizes [wellsizer::sizes::read [dict get $options sizes]]
    set out [dict get $options out]
    write_file [file join $out pulsegen_core.sch] [wellsizer::xschem::schematic $command $ports [devices $sizes]]
    write_file [file join $out pulsegen_core.sym] [wellsizer::xschem::symbol $command $ports]
    write_file [file join $out pulsegen_core_inductor3.lib] [inductor_model $sizes $command]
    set netlist [wellsizer::xschem::netlist [file join $out pulsegen_core.sch] [dict get $options build]]
    foreach name {pulsegen_core.sch pulsegen_core.sym pulsegen_core_inductor3.lib} {
        puts "wrote [file join $out $name]"
    }
    puts "wrote $netlist"
}
