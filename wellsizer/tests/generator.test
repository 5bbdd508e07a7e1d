# The generator's top cell: its netlist against its two cells, and the draw
# from VREG that its pulse testbench reports

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests generator]
file delete -force $work
file mkdir $work

# Each subcircuit of a netlist as {name {ports PORTS elements {{NAME NODE ...} ...}}},
# continuation lines joined and comments dropped
proc subcircuits {path} {
    set text [regsub -all {\n\+} [read_text $path] " "]
    set found {}
    set inside ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [lindex $words 1]
            dict set found $inside [dict create ports [lrange $words 2 end] elements {}]
        } elseif {$first eq ".ends"} {
            set inside ""
        } elseif {$inside ne "" && [string index $first 0] ne "."} {
            set nodes [lmap word [lrange $words 1 end] {expr {[string match *=* $word] ? [continue] : $word}}]
            dict with found $inside {
                lappend elements [list [lindex $words 0] {*}$nodes]
            }
        }
    }
    if {![dict size $found]} {
        error "$path holds no .subckt"
    }
    return $found
}

# What is wrong with the top cell's joins, one line each: every port of each
# cell reaches a top port or another pin, and TAIL joins the spike path's
# output to the emitters of the core's pair and nothing else. Returns
# {faults collectors}, the second the spike path's npn13G2 collectors on TAIL.
proc joins {path} {
    set parts [subcircuits $path]
    set faults {}
    foreach cell {pulsegen pulsegen_core pulsegen_spike} {
        if {![dict exists $parts $cell]} {
            return [list [list "no .subckt $cell in [file tail $path]"] 0]
        }
    }
    set top [dict get $parts pulsegen]
    if {[dict get $top ports] ne {VREG VSS CLK BIASP BIASN OUTP OUTN}} {
        lappend faults "the top cell's ports are [dict get $top ports]"
    }

    # pins of each net in the top cell, as {instance port}
    set pins {}
    set instances {}
    foreach element [dict get $top elements] {
        set nodes [lassign $element name]
        set cell [lindex $nodes end]
        set nodes [lrange $nodes 0 end-1]
        if {![dict exists $parts $cell] || $cell eq "pulsegen"} {
            lappend faults "$name is a $cell, not one of the two cells"
            continue
        }
        dict lappend instances $cell $name
        set ports [dict get $parts $cell ports]
        if {[llength $nodes] != [llength $ports]} {
            lappend faults "$name connects [llength $nodes] nodes to the [llength $ports] ports of $cell"
            continue
        }
        foreach node $nodes port $ports {
            dict lappend pins $node [list $name $port]
        }
    }
    foreach cell {pulsegen_core pulsegen_spike} {
        if {![dict exists $instances $cell] || [llength [dict get $instances $cell]] != 1} {
            lappend faults "the top cell holds [expr {[dict exists $instances $cell] ? [llength [dict get $instances $cell]] : 0}] instances of $cell, not one"
        }
    }
    dict for {node list} $pins {
        if {[llength $list] < 2 && $node ni [dict get $top ports]} {
            lappend faults "[join [lindex $list 0] .] is on $node, which nothing else reaches"
        }
    }
    if {[llength $faults]} {
        return [list $faults 0]
    }

    # TAIL: the spike path's output and the core's TAIL, nothing else
    set spike [dict get $instances pulsegen_spike]
    set core [dict get $instances pulsegen_core]
    set tail {}
    dict for {node list} $pins {
        if {[list $spike TAIL] in $list} {
            set tail $node
        }
    }
    if {$tail eq "" || [lsort [dict get $pins $tail]] ne [lsort [list [list $spike TAIL] [list $core TAIL]]]} {
        lappend faults "the spike path's TAIL reaches [expr {$tail eq "" ? "nothing" : [dict get $pins $tail]}],\
            not the core's TAIL alone"
    }

    # inside the core, TAIL is the emitter of the pair's two npn13G2 and of nothing else
    set emitters {}
    foreach element [dict get $parts pulsegen_core elements] {
        set nodes [lassign $element name]
        set at [lsearch -all -exact [lrange $nodes 0 end-1] TAIL]
        if {![llength $at]} {
            continue
        }
        if {[string tolower [lindex $nodes end]] ne "npn13g2" || $at ne {2}} {
            lappend faults "$name of the core has TAIL at node [join [lmap i $at {expr {$i + 1}}] ,], not as an npn13G2's emitter"
        } else {
            lappend emitters $name
        }
    }
    if {[llength $emitters] != 2} {
        lappend faults "TAIL is the emitter of [llength $emitters] npn13G2 in the core, not of the pair's two"
    }

    # inside the spike path, TAIL is the collector of the tail array's npn13G2
    set collectors 0
    foreach element [dict get $parts pulsegen_spike elements] {
        set nodes [lassign $element name]
        set at [lsearch -all -exact [lrange $nodes 0 end-1] TAIL]
        if {![llength $at]} {
            continue
        }
        if {[string tolower [lindex $nodes end]] ne "npn13g2" || $at ne {0}} {
            lappend faults "$name of the spike path has TAIL at node [join [lmap i $at {expr {$i + 1}}] ,], not as an npn13G2's collector"
        } else {
            incr collectors
        }
    }
    if {!$collectors} {
        lappend faults "no npn13G2 collector of the spike path is on TAIL"
    }
    return [list $faults $collectors]
}

test generator-1.1 {the fresh top cell joins its two cells at TAIL, through every tail unit's collector} -body {
    lassign [joins [fresh_netlist pulsegen.spice]] faults collectors
    set units [dict get [wellsizer::sizes::read [fresh_file pulsegen_spike.sizes]] tail_units]
    list $faults [expr {$collectors == $units}]
} -result {{} 1}

# The same check on copies of the fresh netlist, each with one join broken
proc broken {name args} {
    set path [variant [fresh_netlist pulsegen.spice] [file join $::work $name.spice] {*}$args]
    lindex [joins $path] 0
}

test generator-1.2 {the core's TAIL on a net of its own is found, and the spike path's left alone} -body {
    broken core_tail {^(XCORE VREG VSS )TAIL } {\1TAIL2 }
} -result {{XSPIKE.TAIL is on TAIL, which nothing else reaches} {XCORE.TAIL is on TAIL2, which nothing else reaches}}

test generator-1.3 {a spike path that leaves CLK unconnected is found} -body {
    broken spike_clk {^(XSPIKE VREG VSS )CLK } {\1CLK2 }
} -result {{XSPIKE.CLK is on CLK2, which nothing else reaches}}

test generator-1.4 {a spike path short of a port is found} -body {
    broken spike_short {^(XSPIKE VREG VSS CLK) TAIL } {\1 }
} -result {{XSPIKE connects 3 nodes to the 4 ports of pulsegen_spike} {XCORE.TAIL is on TAIL, which nothing else reaches}}

test generator-1.5 {TAIL that also reaches BIASN is found} -body {
    broken tail_biasn {^(XCORE VREG VSS TAIL BIASP) BIASN } {\1 TAIL }
} -match glob -result {{the spike path's TAIL reaches * not the core's TAIL alone}}

test generator-1.6 {a core whose pair's emitters are on another net is found} -body {
    broken pair_emitters {^(XQ1 CP BP) TAIL } {\1 E1 } {^(XQ2 CN BN) TAIL } {\1 E1 }
} -result {{TAIL is the emitter of 0 npn13G2 in the core, not of the pair's two}}

test generator-1.7 {a spike path whose TAIL is a base is found} -body {
    broken tail_base {^(XQT\[31\]) TAIL N } {\1 N TAIL }
} -match glob -result {{XQT\[31\] of the spike path has TAIL at node 2, not as an npn13G2's collector}}

test generator-1.8 {a netlist without the core is refused} -body {
    set text [regsub {\.subckt pulsegen_core .*?\.ends} [read_text [fresh_netlist pulsegen.spice]] ""]
    joins [write_text [file join $work no_core.spice] $text]
} -result {{{no .subckt pulsegen_core in no_core.spice}} 0}

# The settings the top cell takes from its two cells

source [file join $root blocks pulsegen pulsegen.tcl]

# The fresh sizes of both cells, with one value of one cell scaled
proc parts {{cell ""} {key ""} {scale 1.0}} {
    set parts {}
    foreach part {pulsegen_core pulsegen_spike} {
        dict set parts $part [wellsizer::sizes::read [fresh_file $part.sizes]]
    }
    if {$cell ne ""} {
        dict set parts $cell $key [expr {[dict get $parts $cell $key] * $scale}]
    }
    return $parts
}

test generator-3.1 {the settings come from the two cells' fresh sizes} -body {
    set settings [pulsegen::settings [parts]]
    list [dict keys $settings] [dict get $settings supply] [dict get $settings load_resistance]
} -result {{supply clock_frequency spike_reference_temperature phase_offset supply_band load_resistance} 1.5 50}

test generator-3.2 {a supply 2e-9 apart is refused, whichever cell holds it} -body {
    lmap cell {pulsegen_core pulsegen_spike} {
        catch {pulsegen::settings [parts $cell supply 1.000000002]} message
        string match "pulsegen: pulsegen_core was sized with supply * and pulsegen_spike with *" $message
    }
} -result {1 1}

test generator-3.3 {a phase offset 0.5e-9 apart is taken, whichever cell holds it} -body {
    lmap cell {pulsegen_core pulsegen_spike} {
        format %.6g [dict get [pulsegen::settings [parts $cell phase_offset 1.0000000005]] phase_offset]
    }
} -result {0.1 0.1}

test generator-3.4 {without the spike path's sizes the top cell stops} -body {
    pulsegen::settings [dict remove [parts] pulsegen_spike]
} -returnCodes error -result {pulsegen: the sizes of pulsegen_spike are needed first, since the top cell joins it}

test generator-3.5 {a cell's sizes without a setting name it} -body {
    set cells [parts]
    dict unset cells pulsegen_core load_resistance
    pulsegen::settings $cells
} -returnCodes error -result {pulsegen: the sizes of pulsegen_core have no load_resistance}

# The draw from VREG, read twice from one run

# The fresh pulse testbench with the inductor model by its full path and
# lines added after the transient, before linearize makes its own plot
proc bench_deck {more} {
    set text [read_text [fresh_netlist pulsegen_tb_pulse.spice]]
    set model [file normalize [fresh_netlist pulsegen_core_inductor3.lib]]
    if {[regsub -line {^\.include pulsegen_core_inductor3\.lib$} $text ".include $model" text] != 1
            || [regsub -line {^tran .*$} $text "&\n[string map {\\ \\\\ & \\&} $more]" text] != 1} {
        error "the pulse testbench has no single inductor include or tran line"
    }
    return $text
}

# The window that the testbench writes, from its tran line
proc window {text} {
    if {![regexp -line {^tran 1p (\S+) (\S+) 10p$} $text -> stop start]} {
        error "the pulse testbench has no `tran 1p STOP START 10p` line"
    }
    return [list $start $stop]
}

test generator-2.1 {vreg_ma at typical against ngspice's meas avg of the same run} -body {
    set text [read_text [fresh_netlist pulsegen_tb_pulse.spice]]
    lassign [window $text] start stop
    set folder [file join $work typical]
    set output [wellsizer::spice::run $folder \
        [bench_deck "meas tran vreg_avg avg i(vsup) from=$start to=$stop\nprint vreg_avg"]]
    set average [dict get [wellsizer::spice::values $output vreg_avg "the typical pulse run"] vreg_avg]
    set figures [wellsizer::pulse::measure [file join $folder pulse.txt]]
    list [expr {$average < 0}] [expr {[ratio [dict get $figures vreg_ma] [expr {-$average / 1e-3}]] < 0.005}] \
        [expr {[dict get $figures vreg_ma] > 1.0}]
} -result {1 1 1}

# The testbench with the top cell replaced by 1.2 kohm from VREG and a
# Gaussian 6 GHz tone on OUTP: vreg_ma is 1.5 V / 1.2 kohm = 1.25 mA
test generator-2.2 {vreg_ma of a resistor from VREG is 1.25 mA, and fc the tone's 6 GHz} -body {
    set text [bench_deck ""]
    lassign [window $text] start stop
    set centre [expr {($start + $stop) / 2.0}]
    set tone "RVREG VREG GND 1.2k\nBTONE OUTP GND V = '0.2 * exp(-(time - $centre) * (time - $centre) / 1e-19) * cos(2 * pi * 6e9 * (time - $centre))'"
    if {[regsub -line {^XDUT VREG GND CLK BIASP BIASN OUTP OUTN pulsegen$} $text $tone text] != 1} {
        error "the pulse testbench has no XDUT line of the top cell"
    }
    set folder [file join $work resistor]
    wellsizer::spice::values [wellsizer::spice::run $folder $text] {} "the resistor run"
    set figures [wellsizer::pulse::measure [file join $folder pulse.txt]]
    list [expr {[ratio [dict get $figures vreg_ma] 1.25] < 0.001}] [expr {[ratio [dict get $figures fc_ghz] 6.0] < 0.002}]
} -result {1 1}

cleanupTests
