# The layout script: sizes it refuses, and clean TopMetal1 from sizes it draws

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join $root build tests layout]
file mkdir $work

set kit_path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# The kit's PCell library writes its modules to the temporary folder as it
# loads, so KLayout runs started at the same time can break each other there.
# Our runs keep to their own folder.
proc draw {sizes} {
    set out [file join $::work out.gds]
    file delete $out
    set status [catch {exec env KLAYOUT_PATH=$::kit_path TMPDIR=$::work \
        klayout -zz -r [file join $::root blocks pulsegen pulsegen_core_layout.py] -rd sizes=$sizes -rd out=$out 2>@1} output]
    return [list $status [file exists $out] $output]
}

# TopMetal1 breaches of a fresh drawing, empty when it is clean
proc top_metal {sizes} {
    lassign [draw $sizes] status written output
    if {$status || !$written} {
        return "not drawn: $output"
    }
    exec env KLAYOUT_PATH=$::kit_path $::env(PYTHON_EXE) [file join $::root tests cases layout top_metal.py] \
        [file join $::work out.gds]
}

# the committed sizes with some values changed
proc sizes_variant {name args} {
    set channel [open [file join $::root blocks pulsegen pulsegen_core.sizes]]
    set text [read $channel]
    close $channel
    foreach {key value} $args {
        if {![regsub -line "^$key .*\$" $text "$key $value" text]} {
            error "pulsegen_core.sizes has no $key"
        }
    }
    regsub {^#[^\n]*} $text "# pulsegen_core.sizes with $args, written by layout.test" text
    set path [file join $::work $name.sizes]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# a value of the committed sizes
proc committed {key} {
    set channel [open [file join $::root blocks pulsegen pulsegen_core.sizes]]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$key (\\S+)\$" $text -> value]} {
        error "pulsegen_core.sizes has no $key"
    }
    return $value
}

# a limit from the kit's sg13g2_tech.json, in metres, or the grid in um
proc kit {name} {
    package require json
    set channel [open [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]]
    set value [dict get [json::json2dict [read $channel]] techParams $name]
    close $channel
    if {![regexp {^([0-9.]+)([mu]?)$} $value -> number unit]} {
        error "cannot read the kit's $name $value"
    }
    return [expr {$number * [dict get {"" 1 m 1e-3 u 1e-6} $unit]}]
}

proc grid_step {} {
    return [expr {[kit grid] * 1e-6}]
}

test layout-1.1 {a garbled sizes line stops the layout and writes no GDS} -body {
    draw [file join $::root tests cases layout garbled.sizes]
} -match glob -result {1 0 *garbled.sizes:3: not a 'key number' line*}

test layout-1.2 {a missing size stops the layout and writes no GDS} -body {
    draw [file join $::root tests cases layout short.sizes]
} -match glob -result {1 0 *has no *}

# sizes the kit cannot draw

test layout-2.1 {a quench resistor 0.1 um long is refused and no GDS is written} -body {
    draw [sizes_variant quench_l_short quench_l 1e-07]
} -match glob -result {1 0 *quench_l 1e-07 is below the kit's rppd_minL*}

test layout-2.2 {a quench resistor 0.1 um wide is refused and no GDS is written} -body {
    draw [sizes_variant quench_w_narrow quench_w 1e-07]
} -match glob -result {1 0 *quench_w 1e-07 is below the kit's rppd_minW*}

test layout-2.3 {a quench resistor one grid step under the kit's minimum length is refused} -body {
    draw [sizes_variant quench_l_under quench_l [format %.10g [expr {[kit rppd_minL] - [grid_step]}]]]
} -match glob -result {1 0 *quench_l * is below the kit's rppd_minL*}

test layout-2.4 {a quench resistor at the kit's minimum length is drawn} -body {
    lrange [draw [sizes_variant quench_l_minimum quench_l [format %.10g [kit rppd_minL]]]] 0 1
} -result {0 1}

test layout-2.5 {a pair Nx half an emitter over the committed one is refused} -body {
    draw [sizes_variant pair_nx_fraction pair_nx [expr {[committed pair_nx] + 0.5}]]
} -match glob -result [list 1 0 "*pair_nx [expr {[committed pair_nx] + 0.5}] is not a whole number*"]

# One run names every size past a limit, so these share it.
test layout-2.6 {sizes just past the kit's other limits are each refused} -body {
    set step [grid_step]
    lassign [draw [sizes_variant past_limits \
        base_res_l [format %.10g [expr {[kit rppd_maxL] + $step}]] \
        quench_l [format %.10g [expr {1e-6 + $step / 2}]] \
        cross_cap_l [format %.10g [expr {[kit cmim_minLW] - $step}]] \
        tank_cap_w [format %.10g [expr {[kit cmim_maxLW] + $step}]] \
        pair_nx [expr {int([kit npn13G2_maxNX]) + 1}] \
        inductor_turns 2.5]] status written output
    set found [list $status $written]
    foreach pattern {
        {base_res_l * is above the kit's rppd_maxL}
        {quench_l * is off the kit's grid}
        {cross_cap_l * is below the kit's cmim_minLW}
        {tank_cap_w * is above the kit's cmim_maxLW}
        {pair_nx * is above the kit's npn13G2_maxNX}
        {inductor_turns 2.5 is not a whole number}
    } {
        lappend found [string match *$pattern* $output]
    }
    set found
} -result {1 0 1 1 1 1 1 1}

test layout-2.7 {an inductor diameter just under the kit's least for 6 um, 2.1 um and two turns is refused} -body {
    draw [sizes_variant diameter_under inductor_width 6e-06 inductor_diameter 5.881e-05]
} -match glob -result {1 0 *inductor_diameter 5.881e-05 is below the 58.82 um that the kit's inductor3 draws at least*}

# Half a 0.01 um step over the committed diameter stays on the kit's 0.005 um grid.
test layout-2.8 {an inductor diameter off the inductor's 0.01 um grid is refused} -body {
    set diameter [format %.10g [expr {[committed inductor_diameter] + 5e-9}]]
    draw [sizes_variant diameter_grid inductor_diameter $diameter]
} -match glob -result [list 1 0 "*inductor_diameter [format %g [expr {[committed inductor_diameter] + 5e-9}]] is off the 0.01 um grid*"]

test layout-2.9 {an inductor at the kit's least diameter is drawn} -body {
    lrange [draw [sizes_variant diameter_least inductor_width 6e-06 inductor_diameter 5.882e-05]] 0 1
} -result {0 1}

# TopMetal1 around the CP and CN trunks

test layout-3.1 {the committed sizes draw clean TopMetal1} -body {
    top_metal [file join $::root blocks pulsegen pulsegen_core.sizes]
} -result {}

test layout-3.2 {a 140 um inductor with 10 um tank capacitors draws clean TopMetal1} -body {
    top_metal [sizes_variant diameter_140 inductor_diameter 0.00014 tank_cap_w 1e-05 tank_cap_l 1e-05]
} -result {}

# C5's MIM then ends exactly on the trunk's edge, and the trunk passes 0.26 um
# from its top plate.
test layout-3.3 {5 um tank capacitors draw clean TopMetal1} -body {
    top_metal [sizes_variant tank_5 tank_cap_w 5e-06 tank_cap_l 5e-06]
} -result {}

# The bands where the tank plates cross the axis are then 1.29 um high, under
# the TopMetal1 width.
test layout-3.4 {4.5 um tank capacitors draw clean TopMetal1} -body {
    top_metal [sizes_variant tank_4_5 tank_cap_w 4.5e-06 tank_cap_l 4.5e-06]
} -result {}

# The trunks are 15 um wide, so C5 and its OUTP landing must move out past them.
test layout-3.5 {a 15 um inductor trace with small tank and tap capacitors keeps OUTP off CP} -body {
    top_metal [sizes_variant wide_trace inductor_width 1.5e-05 tank_cap_w 5.5e-06 tank_cap_l 5.5e-06 \
        tap_series_cap_w 4e-06 tap_series_cap_l 4e-06]
} -result {}

cleanupTests
