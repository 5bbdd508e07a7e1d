# The core's own extraction: refusals, device names and the spiral's capacitance

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set script [file join $root blocks pulsegen pulsegen_core_pex.tcl]
set layout [file join $root build layout pulsegen_core.gds]
set schematic [file join $root build pulsegen pulsegen_core.spice]
set netlist [file join $root build pex pulsegen_core.spice]
set sizes [file join $root blocks pulsegen pulsegen_core.sizes]
set work [file join $root build tests extracted]
file mkdir $work

proc run {args} {
    set status [catch {exec tclsh $::script {*}$args 2>@1} output]
    return [list $status $output]
}

proc size {key} {
    set channel [open $::sizes]
    set text [read $channel]
    close $channel
    if {![regexp -line "^$key (\\S+)\$" $text -> value]} {
        error "pulsegen_core.sizes has no $key"
    }
    return $value
}

# a copy of a committed or built file with one line changed
proc variant {source name pattern replacement} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    if {![regsub -line $pattern $text $replacement text]} {
        error "[file tail $source] has no line matching $pattern"
    }
    set comment [expr {[file extension $source] eq ".sizes" ? "#" : "*"}]
    regsub {^[^\n]*\n} $text "$comment [file tail $source], variant $name, written by extracted.test\n" text
    set path [file join $::work $name[file extension $source]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc netlist_lines {} {
    set channel [open $::netlist]
    set lines [split [read $channel] \n]
    close $channel
    return $lines
}

test extracted-1.1 {a missing layout stops the extraction} -body {
    run [file join $::work none.gds] [file join $::work out.spice] $::schematic $::sizes
} -match glob -result {1 *none.gds*}

test extracted-1.2 {a wrong argument count stops the extraction} -body {
    lindex [run $::layout] 0
} -result 1

test extracted-1.3 {a schematic with no devices to name stops the extraction} -body {
    run $::layout [file join $::work out.spice] [file join $::root tests cases extract no_devices.spice] $::sizes
} -match glob -result {1 *holds no npn13G2*}

test extracted-2.1 {extracted pair devices keep their schematic names and collectors} -body {
    set found {}
    foreach line [netlist_lines] {
        if {[regexp {^(XQ\S*) (\S+) \S+ (\S+) (\S+) npn13G2 Nx=(\d+)} $line -> name collector emitter substrate nx]} {
            lappend found $name $collector $emitter $substrate $nx
        }
    }
    set found
} -result [list XQ1 CP TAIL VSS [size pair_nx] XQ2 CN TAIL VSS [size pair_nx]]

test extracted-2.2 {the inductor is the kit device on CP VREG CN and no L element is left} -body {
    set lines [netlist_lines]
    list [llength [lsearch -all -regexp $lines {^XL1 CP VREG CN VSS inductor3 }]] [llength [lsearch -all -regexp $lines {^[Ll]}]]
} -result {1 0}

# The kit's Magic rules for TopMetal1 and TopMetal2 to substrate: area in aF/um2, fringe in aF/um.
# Applied to the drawn metal with no shielding between turns, they bound the extraction from above.
test extracted-3.1 {spiral capacitance to substrate against the kit's coefficients on the drawn metal} -body {
    set output [exec klayout -zz -r [file join $::root wellsizer tests metal_area.py] -rd gds=$::layout -rd cell=inductor3]
    set hand 0.0
    foreach {name area perimeter} $output {
        set rule [dict get {TopMetal1 {5.649 37.383} TopMetal2 {3.233 31.175}} $name]
        set hand [expr {$hand + ([lindex $rule 0] * $area + [lindex $rule 1] * $perimeter) * 1e-18}]
    }
    set extracted 0.0
    foreach line [netlist_lines] {
        if {[regexp {^Cspiral_\S+ \S+ VSS (\S+)f$} $line -> femto]} {
            set extracted [expr {$extracted + $femto * 1e-15}]
        }
    }
    set ratio [expr {$extracted / $hand}]
    list [expr {$ratio > 0.75 && $ratio <= 1.0}] [format "%.1f fF extracted against %.1f fF" [expr {$extracted * 1e15}] [expr {$hand * 1e15}]]
} -match glob -result {1 *}

# every device against the sizes and the schematic

test extracted-4.1 {every extracted device carries its schematic name} -body {
    lsort -dictionary [lmap line [lsearch -all -inline -regexp [netlist_lines] {^X[QCR]}] {lindex $line 0}]
} -result {XC1 XC2 XC3 XC4 XC5 XC6 XC7 XC8 XQ1 XQ2 XR1 XR2 XR3}

test extracted-4.2 {a sizes file without quench_w is refused with its name} -body {
    run $::layout [file join $::work out.spice] $::schematic [variant $::sizes no_quench_w {^quench_w .*\n} {}]
} -match glob -result {1 *no_quench_w.sizes has no quench_w*}

test extracted-4.3 {a layout drawn with quench_l 10 % longer than the sizes file is refused} -body {
    set shorter [format %.10g [expr {[size quench_l] / 1.1}]]
    run $::layout [file join $::work out.spice] $::schematic [variant $::sizes quench_l_shorter {^quench_l .*$} "quench_l $shorter"]
} -match glob -result {1 *XR1 has l=* in the layout, *quench_l_shorter.sizes gives quench_l *}

test extracted-4.4 {a layout drawn with one emitter more than the sizes file is refused} -body {
    set fewer [expr {[size pair_nx] - 1}]
    run $::layout [file join $::work out.spice] $::schematic [variant $::sizes pair_nx_fewer {^pair_nx .*$} "pair_nx $fewer"]
} -match glob -result {1 *XQ* has Nx=* in the layout, *pair_nx_fewer.sizes gives pair_nx *}

test extracted-4.5 {a schematic with R1 on an inner net instead of CN is refused} -body {
    run $::layout [file join $::work out.spice] [variant $::schematic r1_on_bn {^XR1 CP CN } {XR1 CP BN }] $::sizes
} -match glob -result {1 *the extracted rppd on CP CN VSS matches no device of *XR1 of *r1_on_bn.spice (rppd on CP BN VSS) has no extracted device*}

test extracted-4.6 {a schematic with R2 on the other base net is refused} -body {
    run $::layout [file join $::work out.spice] [variant $::schematic r2_on_bn {^XR2 BP } {XR2 BN }] $::sizes
} -match glob -result {1 *the schematic's BN is * at XQ2 but * at XR2*}

cleanupTests
