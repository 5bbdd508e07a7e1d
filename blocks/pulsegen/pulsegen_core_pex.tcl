# Usage: tclsh blocks/pulsegen/pulsegen_core_pex.tcl LAYOUT.gds NETLIST.spice SCHEMATIC.spice SIZES

package require Tcl 8.6

set cell pulsegen_core
set ports {VREG VSS TAIL BIASP BIASN OUTP OUTN}

# schematic devices and their sizes keys
set device_sizes {
    XQ1 {Nx pair_nx} XQ2 {Nx pair_nx}
    XC1 {w tank_cap_w l tank_cap_l} XC2 {w tank_cap_w l tank_cap_l}
    XC3 {w cross_cap_w l cross_cap_l} XC4 {w cross_cap_w l cross_cap_l}
    XC5 {w tap_series_cap_w l tap_series_cap_l} XC6 {w tap_series_cap_w l tap_series_cap_l}
    XC7 {w tap_shunt_cap_w l tap_shunt_cap_l} XC8 {w tap_shunt_cap_w l tap_shunt_cap_l}
    XR1 {w quench_w l quench_l}
    XR2 {w base_res_w l base_res_l} XR3 {w base_res_w l base_res_l}
}

set here [file dirname [file normalize [info script]]]

proc fail {args} {
    foreach message $args {
        puts stderr "pulsegen_core_pex.tcl: $message"
    }
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} file]} {
        fail "cannot read $path"
    }
    set text [read $file]
    close $file
    return $text
}

proc si_value {text} {
    set scales {a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([afpnum]?)$} $text -> value unit]} {
        fail "cannot read the value $text"
    }
    return [expr {$value * ($unit eq "" ? 1 : [dict get $scales [string tolower $unit]])}]
}

proc femto {value} {
    return [format %.6gf [expr {$value * 1e15}]]
}

# sizes and the kit's grid, through wellsizer's own readers
foreach name {design sizes devices} {
    source [file join [file dirname [file dirname $here]] wellsizer lib $name.tcl]
}
proc read_sizes {path} {
    global device_sizes
    if {[catch {wellsizer::sizes::read $path} sizes]} {
        fail $sizes
    }
    set keys {inductor_width inductor_space inductor_diameter inductor_turns}
    foreach pairs [dict values $device_sizes] {
        lappend keys {*}[dict values $pairs]
    }
    if {[catch {wellsizer::sizes::require $sizes [lsort -unique $keys] $path} message]} {
        fail $message
    }
    return $sizes
}

# Magic
proc run_magic {work_dir name call} {
    global env here
    if {![info exists env(PDK_ROOT)]} {
        fail "PDK_ROOT is not set"
    }
    set setup [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    set driver [file join $work_dir $name.tcl]
    set log [file join $work_dir $name.log]
    set file [open $driver w]
    puts $file "crashbackups stop"
    puts $file [list source [file join $here pulsegen_core_magic.tcl]]
    puts $file "if {\[catch {$call} problem\]} { puts \"MAGIC FAILED: \$problem\" } else { puts \"MAGIC DONE\" }"
    puts $file "quit -noprompt"
    close $file
    catch {exec magic -dnull -noconsole -rcfile $setup $driver < /dev/null >& $log}
    set text [read_text $log]
    if {[regexp -line {^MAGIC FAILED: (.*)$} $text -> problem]} {
        fail "Magic: $problem (see $log)"
    }
    if {![regexp -line {^MAGIC DONE$} $text]} {
        fail "Magic stopped early (see $log)"
    }
}

# Magic's netlist, as {kind name nodes model parameters} for each line
proc read_netlist {path} {
    set lines {}
    set text [regsub -all {\n\+} [read_text $path] " "]
    foreach line [split $text \n] {
        set line [string trim [regsub {\$.*$} $line ""]]
        if {$line eq "" || [string index $line 0] eq "*" || [regexp -nocase {^\.(subckt|ends)\M} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set parameters [dict create]
        set plain {}
        foreach word [lrange $words 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $word -> key value]} {
                dict set parameters [string tolower $key] $value
            } else {
                lappend plain $word
            }
        }
        switch -regexp -- [lindex $words 0] {
            {^[Xx]} { lappend lines [list device [lindex $words 0] [lrange $plain 0 end-1] [string tolower [lindex $plain end]] $parameters] }
            {^[Cc]} {
                if {[llength $plain] != 3 || [dict size $parameters]} {
                    fail "$path: cannot read '$line'"
                }
                lappend lines [list capacitor [lindex $words 0] [lrange $plain 0 1] "" [si_value [lindex $plain 2]]]
            }
            default { fail "$path: cannot map '$line'" }
        }
    }
    return $lines
}

proc parameters_only {parameters allowed what} {
    foreach key [dict keys $parameters] {
        if {$key ni $allowed} {
            fail "Magic gave $what the parameter $key, which this script does not map"
        }
    }
}

# arguments
if {$argc != 4} {
    puts stderr "usage: tclsh blocks/pulsegen/pulsegen_core_pex.tcl LAYOUT.gds NETLIST.spice SCHEMATIC.spice SIZES"
    exit 2
}
lassign $argv gds_file netlist_file schematic_file sizes_file
set started [clock milliseconds]
set sizes [read_sizes $sizes_file]
if {[catch {dict get [wellsizer::devices::limits] grid} grid]} {
    fail $grid
}
if {![file exists $gds_file]} {
    fail "no layout $gds_file"
}
set work_dir [file normalize [file rootname $netlist_file].magic]
file mkdir $work_dir
foreach old [glob -nocomplain -directory $work_dir {{core,spiral}.{tcl,log,spice}} layout.txt *.ext] {
    file delete $old
}
set layout [file normalize $gds_file]

# core
run_magic $work_dir core [list extract_core $layout $cell $work_dir]
set facts [split [string trim [read_text [file join $work_dir layout.txt]]] \n]
set core [read_netlist [file join $work_dir core.spice]]
if {![regexp -line {^substrate "([^"]+)"} [read_text [file join $work_dir ${cell}_flat.ext]] -> substrate]} {
    fail "Magic wrote no substrate for $cell"
}
if {$substrate ne "VSS"} {
    fail "the substrate is not tied to VSS in the layout (Magic calls it $substrate)"
}

set pins [dict create]
set windows [dict create]
set inductor_text ""
foreach fact $facts {
    switch [lindex $fact 0] {
        inductor { lassign $fact - inductor_use inductor_cell inductor_text }
        pin { dict set pins [lindex $fact 1] [lindex $fact 2] }
        emitter { dict set windows [lindex $fact 1] [lrange $fact 2 3] }
        default { fail "unknown fact in layout.txt: $fact" }
    }
}

# drawn inductor against the sizes
if {$inductor_text eq ""} {
    fail "$inductor_cell carries no text with its parameters, so its sizes cannot be compared with pulsegen_core.sizes"
}
foreach {word key scale tolerance} {
    width inductor_width 1e6 0.051 space inductor_space 1e6 0.051
    diameter inductor_diameter 1e6 0.0051 turns inductor_turns 1 0
} {
    if {![regexp "$word=(\[0-9.\]+)" $inductor_text -> drawn]} {
        fail "cannot read $word in the inductor's text '$inductor_text'"
    }
    set wanted [expr {[dict get $sizes $key] * $scale}]
    if {abs($drawn - $wanted) > $tolerance} {
        fail "the drawn inductor has $word $drawn, pulsegen_core.sizes gives $wanted"
    }
}

# net names
# Labelled nets keep their labels. Magic's own names lose the '#', and an
# emitter window takes the name of the metal over it.
set magic_nodes [dict create]
foreach line $core {
    foreach node [lindex $line 2] {
        dict set magic_nodes $node 1
    }
}
set names [dict create]
set owners [dict create]
foreach node [dict keys $magic_nodes] {
    if {[dict exists $windows $node]} {
        continue
    }
    set name [string trimright $node #]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $name]} {
        fail "the net $node has a name that SPICE can't take"
    }
    if {[dict exists $owners $name]} {
        fail "the nets [dict get $owners $name] and $node would both be called $name"
    }
    dict set owners $name $node
    dict set names $node $name
}
dict for {window place} $windows {
    set metal [lindex $place 1]
    if {![dict exists $names $metal]} {
        fail "the emitter window $window is under the net $metal, which is not in Magic's netlist"
    }
    dict set names $window [dict get $names $metal]
}
foreach port $ports {
    if {![dict exists $owners $port]} {
        fail "the port $port is on no net of the layout (a label on metal in $cell is needed)"
    }
}
proc name_of {node} {
    global names
    if {![dict exists $names $node]} {
        fail "Magic's net $node has no name"
    }
    return [dict get $names $node]
}

# inductor
set inductor_nets {}
foreach pin {LA LC LB} {
    if {![dict exists $pins $pin]} {
        fail "no net was found on the inductor's pin $pin"
    }
    set net [dict get $pins $pin]
    if {![dict exists $names $net]} {
        fail "the inductor's pin $pin is on $net, which is not in Magic's netlist"
    }
    lappend inductor_nets [dict get $names $net]
}
if {[llength [lsort -unique $inductor_nets]] != 3} {
    fail "the inductor's pins LA LC LB are on the nets $inductor_nets"
}
set inductor_line [list XL1 {*}$inductor_nets VSS inductor3 \
    w=[dict get $sizes inductor_width] s=[dict get $sizes inductor_space] \
    d=[dict get $sizes inductor_diameter] nr_r=[dict get $sizes inductor_turns] m=1]

# devices, as {prefix nets model parameters}
set devices {}
set wires {}
set claimed [dict create]
foreach line $core {
    lassign $line kind label nodes model parameters
    set nets [lmap node $nodes {name_of $node}]
    if {$kind eq "capacitor"} {
        lappend wires [list {*}[lsort $nets] $parameters]
        continue
    }
    set count [expr {[dict exists $parameters m] ? [dict get $parameters m] : 1}]
    switch -- $model {
        npn13g2 {
            # Magic finds one emitter per base and exchanges le and we. The
            # kit's model takes neither, so only the emitters are counted.
            parameters_only $parameters {le we} "the npn13G2 $label"
            if {[llength $nets] != 4} {
                fail "the npn13G2 $label has [llength $nets] terminals"
            }
            set emitter [lindex $nodes 2]
            if {![dict exists $windows $emitter]} {
                fail "the npn13G2 $label has its emitter on $emitter, which is no emitter window"
            }
            set base [lindex [dict get $windows $emitter] 0]
            if {[dict exists $claimed $base]} {
                fail "the npn13G2 $label shares its base with [dict get $claimed $base]"
            }
            dict set claimed $base $label
            set emitters [dict filter $windows script {window place} {expr {[lindex $place 0] eq $base}}]
            set metals [lsort -unique [lmap place [dict values $emitters] {name_of [lindex $place 1]}]]
            if {[llength $metals] != 1} {
                fail "the emitters of the npn13G2 $label are on the nets $metals"
            }
            lappend devices [list XQ [lreplace $nets 2 2 $metals] npn13G2 [list Nx=[dict size $emitters]]]
        }
        cap_cmim {
            parameters_only $parameters {w l m} "the cap_cmim $label"
            lappend devices [list XC $nets cap_cmim [list w=[dict get $parameters w] l=[dict get $parameters l] m=$count]]
        }
        rppd {
            parameters_only $parameters {w l b m} "the rppd $label"
            set bends [expr {[dict exists $parameters b] ? [dict get $parameters b] : 0}]
            lappend devices [list XR $nets rppd [list w=[dict get $parameters w] l=[dict get $parameters l] b=$bends m=$count]]
        }
        default { fail "Magic found a $model ($label), which this script does not map" }
    }
}
dict for {window place} $windows {
    if {![dict exists $claimed [lindex $place 0]]} {
        fail "the emitter window $window is part of no npn13G2 that Magic found"
    }
}

# spiral
# The spiral's own run gives each piece's capacitance to the substrate, area
# and fringe of TopMetal1 and TopMetal2 as Magic counts them. Each half
# winding runs from its outer pin to the centre tap, so we split its share
# equally between the two ends, as in the usual pi model.
set spiral_gds [file join $work_dir spiral.gds]
if {[catch {exec klayout -zz -r [file join $here pulsegen_core_spiral.py] -rd gds=$layout -rd cell=$inductor_cell -rd out=$spiral_gds 2>@1} problem]} {
    fail "cannot keep the metal of $inductor_cell: $problem"
}
run_magic $work_dir spiral [list extract_spiral $spiral_gds $inductor_cell $work_dir]
set pieces [dict create LA 0 LB 0 LC 0]
set between 0
set grounds {}
foreach line [read_netlist [file join $work_dir spiral.spice]] {
    lassign $line kind label nodes model value
    if {$kind ne "capacitor"} {
        fail "the inductor's own run found a device: $label $model"
    }
    set inner {}
    foreach node $nodes {
        if {$node in {LA LB LC}} {
            lappend inner $node
        } elseif {$node ni $grounds} {
            lappend grounds $node
        }
    }
    if {[llength $inner] == 2} {
        set between [expr {$between + $value}]
    } elseif {[llength $inner] == 1} {
        dict set pieces $inner [expr {[dict get $pieces $inner] + $value}]
    } else {
        fail "cannot place the spiral's capacitor $label on $nodes"
    }
}
if {[llength $grounds] != 1} {
    fail "the cut spiral should hold LA, LB, LC and the substrate, but Magic found [join $grounds] besides"
}
dict for {piece value} $pieces {
    if {$value <= 0} {
        fail "the spiral's piece $piece has no capacitance to the substrate, so the cut at the centre tap went wrong"
    }
}
set halves [expr {([dict get $pieces LA] + [dict get $pieces LB]) / 2}]
set lumped [dict create \
    LA [expr {[dict get $pieces LA] / 2}] \
    LB [expr {[dict get $pieces LB] / 2}] \
    LC [expr {[dict get $pieces LC] + $halves}]]

# floating nets
# ngspice needs a DC path from a net that touches only capacitors, such as
# a resistor's body.
set wired [dict create]
foreach net [concat $ports $inductor_nets] {
    dict set wired $net 1
}
foreach device $devices {
    foreach net [lindex $device 1] {
        dict set wired $net 1
    }
}
set floating {}
foreach wire $wires {
    foreach net [lrange $wire 0 1] {
        if {![dict exists $wired $net] && $net ni $floating} {
            lappend floating $net
        }
    }
}

# schematic names
# Each extracted device takes the name of the one schematic device of its
# model whose named nets agree, so that benches can probe it. A net that
# Magic leaves unnamed agrees with any net there, so we hold each of them
# to one schematic net across all devices.
proc schematic_devices {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp -nocase {^(X\S+)\s+(.*?)\s+(npn13G2|cap_cmim|rppd)\s} $line -> name nets model]} {
            lappend found [list $name [lrange $nets 0 [expr {$model eq "cap_cmim" ? 1 : 2}]] $model]
        }
    }
    return $found
}

# the schematic's nets in the order that agrees with ours, or none
proc agreement {mine theirs model named} {
    set orders [list $theirs]
    if {$model eq "rppd"} {
        lappend orders [list [lindex $theirs 1] [lindex $theirs 0]]
    }
    foreach order $orders {
        set same 1
        foreach a [lrange $mine 0 [llength $order]-1] b $order {
            if {([dict exists $named $a] || [dict exists $named $b]) && $a ne $b} {
                set same 0
            }
        }
        if {$same} {
            return $order
        }
    }
    return {}
}

set schematic [schematic_devices $schematic_file]
if {![llength $schematic]} {
    fail "$schematic_file holds no npn13G2, cap_cmim or rppd"
}
set schematic_names [lmap candidate $schematic {lindex $candidate 0}]
foreach name $schematic_names {
    if {![dict exists $device_sizes $name]} {
        fail "$schematic_file has $name, which has no sizes keys in this script"
    }
}
foreach name [dict keys $device_sizes] {
    if {$name ni $schematic_names} {
        fail "$schematic_file has no $name"
    }
}
set named [dict create]
foreach device $devices {
    foreach net [lindex $device 1] {
        if {[dict exists $owners $net] && ![string match {[aw]_*} $net]} {
            dict set named $net 1
        }
    }
}

set taken [dict create]
set problems {}
set body {}
set counts [dict create]
set seen [dict create]
foreach device [lsort -index 1 $devices] {
    lassign $device prefix nets model parameters
    dict incr counts $prefix
    set matches [dict create]
    foreach candidate $schematic {
        lassign $candidate name theirs kind
        if {[string equal -nocase $kind $model] && ![dict exists $taken $name]} {
            set order [agreement $nets $theirs $model $named]
            if {[llength $order]} {
                dict set matches $name $order
            }
        }
    }
    if {[dict size $matches] != 1} {
        set which [expr {[dict size $matches] ? [join [dict keys $matches] " and "] : "no device"}]
        lappend problems "the extracted $model on [join $nets] matches $which of $schematic_file"
        continue
    }
    lassign $matches name order
    dict set taken $name $nets

    # unnamed nets, one schematic net each
    foreach mine $nets theirs $order {
        if {$theirs eq "" || [dict exists $named $mine]} {
            continue
        }
        foreach {key other what} [list schematic:$theirs $mine "the schematic's $theirs" layout:$mine $theirs "the layout's $mine"] {
            if {![dict exists $seen $key]} {
                dict set seen $key [list $other $name]
            } elseif {[lindex [dict get $seen $key] 0] ne $other} {
                lassign [dict get $seen $key] first at
                lappend problems "$what is $first at $at but $other at $name"
            }
        }
    }

    # sizes
    set drawn [dict create]
    foreach parameter $parameters {
        lassign [split $parameter =] key value
        dict set drawn $key $value
    }
    dict for {parameter key} [dict get $device_sizes $name] {
        set wanted [dict get $sizes $key]
        if {![dict exists $drawn $parameter]} {
            lappend problems "$name has no $parameter in Magic's netlist"
            continue
        }
        set value [dict get $drawn $parameter]
        if {$parameter eq "Nx"} {
            set off [expr {$value != $wanted}]
        } else {
            set off [expr {abs([si_value $value] - $wanted) > $grid / 2}]
        }
        if {$off} {
            lappend problems "$name has $parameter=$value in the layout, $sizes_file gives $key $wanted"
        }
    }
    lappend body "$name [join $nets] $model [join $parameters]"
}
foreach candidate $schematic {
    lassign $candidate name theirs kind
    if {![dict exists $taken $name]} {
        lappend problems "$name of $schematic_file ($kind on [join $theirs]) has no extracted device"
    }
}
if {[llength $problems]} {
    fail {*}$problems
}

set body [lsort -dictionary $body]
lappend body [join $inductor_line]
lappend body "* spiral to substrate, Magic's area and fringe capacitance, half of each half winding at each end"
foreach pin {LA LC LB} net $inductor_nets {
    lappend body "Cspiral_$pin $net VSS [femto [dict get $lumped $pin]]"
}
set wiring 0
set shorted 0
set n 0
foreach wire [lsort $wires] {
    lassign $wire a b value
    if {$a eq $b} {
        set shorted [expr {$shorted + $value}]
        continue
    }
    set wiring [expr {$wiring + $value}]
    lappend body "C[incr n] $a $b [femto $value]"
}
set n 0
foreach net [lsort $floating] {
    lappend body "Rfloat[incr n] $net VSS 1e15"
}

file mkdir [file dirname $netlist_file]
set file [open $netlist_file w]
puts $file "* $cell, written by: tclsh $argv0 $gds_file $netlist_file $schematic_file $sizes_file"
puts $file "* devices and wiring capacitance from Magic, each device checked against [file tail $sizes_file], the inductor's sizes taken from it"
puts $file ".subckt $cell $ports"
puts $file [join $body \n]
puts $file ".ends $cell"
close $file

# summary
set total [expr {[dict get $pieces LA] + [dict get $pieces LB] + [dict get $pieces LC]}]
set kinds [lmap prefix {XQ XC XR} model {npn13G2 cap_cmim rppd} {format "%d %s" [expr {[dict exists $counts $prefix] ? [dict get $counts $prefix] : 0}] $model}]
puts "$cell: [join $kinds {, }], inductor3 on [join $inductor_nets]"
puts "wiring [format %.4g [expr {$wiring * 1e15}]] fF from Magic in [llength $wires] capacitors"
puts "spiral to substrate [format %.4g [expr {$total * 1e15}]] fF:\
    LA [format %.4g [expr {[dict get $pieces LA] * 1e15}]],\
    LB [format %.4g [expr {[dict get $pieces LB] * 1e15}]],\
    LC [format %.4g [expr {[dict get $pieces LC] * 1e15}]] fF by piece;\
    [join [lmap pin {LA LC LB} net $inductor_nets {format "%s %.4g" $net [expr {[dict get $lumped $pin] * 1e15}]}] {, }] fF as written"
puts "left out: [format %.4g [expr {$between * 1e15}]] fF between the spiral's pieces,\
    [format %.4g [expr {$shorted * 1e15}]] fF between an emitter window and its own metal"
puts "wrote $netlist_file in [format %.1f [expr {([clock milliseconds] - $started) / 1000.0}]] s"
