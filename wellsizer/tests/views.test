# wellsizer views checks every size before it writes anything

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests views]
set views {pulsegen_core.sch pulsegen_core_tb_pulse.sch pulsegen_core.sym pulsegen_core_inductor3.lib}
set committed [wellsizer::sizes::read $committed_sizes]

# A sizes folder holding the committed sizes with whole lines replaced
proc sizes {name args} {
    set folder [file join $::work $name]
    file delete -force $folder
    variant $::committed_sizes [file join $folder pulsegen_core.sizes] {*}$args
    foreach name {pulsegen_spike.sizes pulsegen.sizes} {
        file copy [file join $::root blocks pulsegen $name] $folder
    }
    return $folder
}

# Run views from a sizes folder into an output folder that holds a marker in
# place of every view: {status output views-left-alone netlist-written}
proc views {folder args} {
    set out [file join $folder out]
    set build [file join $folder build]
    file mkdir $out
    foreach name $::views {
        write_text [file join $out $name] marker
    }
    lassign [wellsizer views pulsegen -sizes $folder -out $out -build $build -work [file join $folder runs] {*}$args] status output
    set untouched 1
    foreach name $::views {
        if {[read_text [file join $out $name]] ne "marker"} {
            set untouched 0
        }
    }
    return [list $status $output $untouched [file exists [file join $build pulsegen_core.spice]]]
}

test views-1.1 {the committed sizes give the committed views and a netlist} -body {
    set folder [sizes committed]
    lassign [views $folder] status output untouched netlisted
    set same [lmap name $views {expr {[read_text [file join $folder out $name]] eq [read_text [file join $root blocks pulsegen $name]]}}]
    list $status $untouched $netlisted $same
} -result {0 0 1 {1 1 1 1}}

test views-1.2 {a sizes file cut inside a value is refused, its missing keys named, and nothing written} -body {
    set folder [file join $work truncated]
    file delete -force $folder
    set text [read_text $committed_sizes]
    set cut [expr {[string first "base_res_l 3.6" $text] + [string length "base_res_l 3.6"]}]
    write_text [file join $folder pulsegen_core.sizes] [string range $text 0 $cut-1]
    views $folder
} -match glob -result {1 {*truncated/pulsegen_core.sizes has no *base_res_ohms*} 1 0}

test views-1.3 {a base resistor of 3.6 m is refused} -body {
    views [sizes metres {^base_res_l .*$} {base_res_l 3.6}]
} -match glob -result {1 {*base_res_l is 3.6, outside the kit's rppd_length range*} 1 0}

test views-1.4 {a MIM of zero width is refused} -body {
    views [sizes zero {^tank_cap_w .*$} {tank_cap_w 0}]
} -match glob -result {1 {*tank_cap_w is 0, not a positive number*} 1 0}

test views-1.5 {a missing key is named with its file, without a Tcl trace} -body {
    lassign [views [sizes missing {^quench_ohms .*$} {}]] status output untouched netlisted
    list $status [string match {*missing/pulsegen_core.sizes has no quench_ohms*} $output] \
        [string match {*while executing*} $output] $untouched $netlisted
} -result {1 1 0 1 0}

test views-1.15 {a missing key that the schematic needs is named with its file, without a Tcl trace} -body {
    lassign [views [sizes missing_length {^quench_l .*$} {}]] status output untouched netlisted
    list $status [string match {*missing_length/pulsegen_core.sizes has no quench_l*} $output] \
        [string match {*while executing*} $output] $untouched $netlisted
} -result {1 1 0 1 0}

test views-1.6 {with PDK_ROOT unset nothing is written} -body {
    set folder [sizes nokit]
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    try {
        views $folder
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -match glob -result {1 {*PDK_ROOT is not set*} 1 0}

# The largest MIM, whose one grid step moves its capacitance by under 1e-3
set series [dict get $committed tap_series_cap_w]

test views-1.7 {a MIM side just past the consistency limit is refused} -body {
    views [sizes wide {^tap_series_cap_w .*$} "tap_series_cap_w [expr {$series + 0.05e-6}]"]
} -match glob -result [list 1 [format {*tap_series_cap_farads is %.6g, but tap_series_cap_w, tap_series_cap_l give*} \
    [dict get $committed tap_series_cap_farads]] 1 0]

test views-1.8 {a MIM side one grid step off, within the consistency limit, is accepted} -body {
    lrange [views [sizes step {^tap_series_cap_w .*$} "tap_series_cap_w [expr {$series + 0.01e-6}]"]] 2 3
} -result {0 1}

test views-1.9 {a quench length that does not give quench_ohms is refused} -body {
    views [sizes quench {^quench_l .*$} "quench_l [expr {[dict get $committed quench_l] + 0.05e-6}]"]
} -match glob -result [list 1 [format {*quench_ohms is %.6g, but quench_l give*} [dict get $committed quench_ohms]] 1 0]

test views-1.10 {an Nx other than the characterised one is refused} -body {
    views [sizes nx {^pair_nx .*$} "pair_nx [expr {int([dict get $committed pair_nx]) - 1}]"]
} -match glob -result [list 1 [format {*pair_nx is %d, but the pair was characterised at Nx %d*} \
    [expr {int([dict get $committed pair_nx]) - 1}] [expr {int([dict get $committed device_nx])}]] 1 0]

test views-1.11 {an Nx above the kit's largest is refused} -body {
    views [sizes nx_large {^pair_nx .*$} {pair_nx 11} {^device_nx .*$} {device_nx 11}]
} -match glob -result {1 {*pair_nx is 11, outside the kit's npn_nx range 1 to 10*} 1 0}

test views-1.12 {an inductor geometry that does not give the recorded inductance is refused} -body {
    views [sizes coil {^inductor_diameter .*$} "inductor_diameter [expr {[dict get $committed inductor_diameter] - 20e-6}]"]
} -match glob -result [list 1 [format {*inductor_inductance is %.6g, but the inductor's turns, width, space and diameter give*} \
    [dict get $committed inductor_inductance]] 1 0]

test views-1.13 {a resonance that the inductance and tank capacitance do not give is refused} -body {
    views [sizes resonance {^resonance .*$} {resonance 6.1e9}]
} -match glob -result {1 {*resonance is 6.1e+09, but inductor_inductance and tank_capacitance give*} 1 0}

test views-1.14 {a sizes folder without the cell's file is refused} -body {
    set folder [file join $work empty]
    file delete -force $folder
    file mkdir $folder
    views $folder
} -match glob -result {1 {*cannot read *empty/pulsegen_core.sizes*} 1 0}

# Kit limits, one case either side

test views-2.1 {rppd length either side of the kit's minimum} -body {
    list [catch {wellsizer::devices::drawable rppd_length quench_l 0.495e-6 test}] \
        [catch {wellsizer::devices::drawable rppd_length quench_l 0.5e-6 test}]
} -result {1 0}

test views-2.2 {rppd width either side of the kit's minimum} -body {
    list [catch {wellsizer::devices::drawable rppd_width quench_w 0.495e-6 test}] \
        [catch {wellsizer::devices::drawable rppd_width quench_w 0.5e-6 test}]
} -result {1 0}

test views-2.3 {rppd length either side of the kit's maximum} -body {
    list [catch {wellsizer::devices::drawable rppd_length quench_l 1.000005e-3 test}] \
        [catch {wellsizer::devices::drawable rppd_length quench_l 1e-3 test}]
} -result {1 0}

test views-2.4 {MIM side either side of the kit's minimum} -body {
    list [catch {wellsizer::devices::drawable cmim_side tank_cap_w 1.135e-6 test}] \
        [catch {wellsizer::devices::drawable cmim_side tank_cap_w 1.14e-6 test}]
} -result {1 0}

test views-2.5 {Nx of 0, 1, 10, 11 and 7.5} -body {
    lmap nx {0 1 10 11 7.5} {catch {wellsizer::devices::drawable npn_nx pair_nx $nx test}}
} -result {1 0 0 1 1}

test views-2.7 {MIM capacitance either side of the kit's largest} -body {
    list [catch {wellsizer::devices::drawable cmim_farads tank_cap_farads 8.01e-12 test}] \
        [catch {wellsizer::devices::drawable cmim_farads tank_cap_farads 7.99e-12 test}]
} -result {1 0}

test views-2.6 {a size off the kit's 5 nm grid is refused} -body {
    wellsizer::devices::drawable rppd_length quench_l 3.862e-6 test
} -returnCodes error -match glob -result {*quench_l is 3.862 um, off the kit's 0.005 um grid*}

# The pulse testbench as a deck of its own

test views-3.1 {the testbench netlist has a title line, no subcircuit head and its model beside it} -body {
    set build [file join $work committed build]
    set lines [split [read_text [file join $build pulsegen_core_tb_pulse.spice]] \n]
    list [lindex $lines 0] [llength [lsearch -all -regexp $lines {^\.subckt pulsegen_core_tb_pulse}]] \
        [llength [lsearch -all -regexp $lines {^\.subckt pulsegen_core }]] [llength [lsearch -all -exact $lines .control]] \
        [file exists [file join $build pulsegen_core_inductor3.lib]]
} -result {{* pulsegen_core_tb_pulse: netlisted by `wellsizer views pulsegen` with xschem} 0 1 1 1}

test views-3.2 {the testbench runs on its own with ngspice -b and writes a pulse that measure reads} -body {
    set build [file join $work committed build]
    set folder [file join $work standalone]
    file delete -force $folder
    file mkdir $folder
    foreach name {pulsegen_core_tb_pulse.spice pulsegen_core_inductor3.lib} {
        file copy [file join $build $name] $folder
    }
    file copy [file join [wellsizer::spice::models] .spiceinit] $folder
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec env PDK=ihp-sg13g2 ngspice -b pulsegen_core_tb_pulse.spice > ngspice.out 2>@1}]
    } finally {
        cd $here
    }
    lassign [wellsizer measure pulse $folder] measured output
    list $status $measured [regexp -all -line {^(fc_ghz|bw10_mhz|fwhm_ns|vpp_mv|vreg_ma) = [0-9.]+$} $output]
} -result {0 0 5}

cleanupTests
