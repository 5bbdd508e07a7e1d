# xschem schematics and symbols of wellsizer's cells, netlisted with the kit's xschemrc

package require Tcl 8.6
package provide wellsizer::xschem 0.1

namespace eval ::wellsizer::xschem {}

proc ::wellsizer::xschem::fail {message} {
    return -code error -errorcode {WELLSIZER XSCHEM} "xschem: $message"
}

# xschem wants its own header first, so the generator is named inside it
proc ::wellsizer::xschem::header {command} {
    return "v {xschem version=3.4.5 file_version=1.2 generated_by=\"$command; do not edit\"}"
}

# A drawn template with its sizes filled in. xschem saves braces inside a
# property escaped, so a placeholder is written @\{key\} in the file and
# shows as @{key} in xschem. Both spellings are taken. xschem netlists a
# placeholder left unfilled as an empty value without a warning, so every
# one must resolve here.
proc ::wellsizer::xschem::fill {template sizes command where} {
    if {![file readable $template]} {
        fail "cannot read the template $template"
    }
    set channel [open $template]
    set text [read $channel]
    close $channel
    if {![regexp {^v \{[^{}]*\}} $text version]} {
        fail "$template does not begin with an xschem version line"
    }

    set pattern {^@(?:\\\{([a-z][a-z0-9_]*)\\\}|\{([a-z][a-z0-9_]*)\})}
    set filled [header $command]
    set start [string length $version]
    foreach found [regexp -all -inline -indices {@\\?\{} $text] {
        set first [lindex $found 0]
        set rest [string range $text $first end]
        if {![regexp $pattern $rest placeholder escaped plain]} {
            regexp {^[^\s"]{1,40}} $rest placeholder
            fail "$template:[line $text $first]: malformed placeholder $placeholder"
        }
        set key $escaped$plain
        if {![dict exists $sizes $key]} {
            fail "$template:[line $text $first]: $key is not in $where"
        }
        set value [dict get $sizes $key]
        if {![string is double -strict $value]} {
            fail "$template:[line $text $first]: $key is \"$value\" in $where, not a number"
        }
        append filled [string range $text $start [expr {$first - 1}]] [format %.10g $value]
        set start [expr {$first + [string length $placeholder]}]
    }
    return $filled[string range $text $start end]
}

proc ::wellsizer::xschem::line {text index} {
    return [expr {[regexp -all \n [string range $text 0 $index]] + 1}]
}


# A box symbol: ports on the left, outputs on the right
proc ::wellsizer::xschem::symbol {command ports} {
    set left {}
    set right {}
    foreach {port direction} $ports {
        if {$direction eq "out"} {
            lappend right $port
        } else {
            lappend left $port
        }
    }
    set rows [expr {max([llength $left], [llength $right])}]
    set height [expr {20 * $rows + 20}]
    set lines [list [header $command]]
    lappend lines "G {}"
    lappend lines "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}"
    lappend lines "V {}" "S {}" "E {}"
    lappend lines "L 4 -80 -10 80 -10 {}" "L 4 -80 $height 80 $height {}"
    lappend lines "L 4 -80 -10 -80 $height {}" "L 4 80 -10 80 $height {}"
    set number 0
    foreach {port direction} $ports {
        set side [expr {$direction eq "out" ? 1 : -1}]
        set row [lsearch -exact [expr {$side > 0 ? $right : $left}] $port]
        set x [expr {100 * $side}]
        set y [expr {20 * $row + 10}]
        set dir [dict get {in in out out inout inout} $direction]
        lappend lines "B 5 [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}]\
            {name=$port dir=$dir sim_pinnumber=[incr number]}"
        lappend lines "L 4 [expr {80 * $side}] $y $x $y {}"
        set anchor [expr {$side > 0 ? 1 : 0}]
        lappend lines "T {$port} [expr {75 * $side}] [expr {$y - 4}] 0 $anchor 0.2 0.2 {}"
    }
    lappend lines "T {@symname} -75 [expr {$height + 5}] 0 0 0.25 0.25 {}"
    lappend lines "T {@name} -75 -30 0 0 0.25 0.25 {}"
    return [join $lines \n]\n
}

# xschem on PATH and the kit's xschemrc, before anything is written
proc ::wellsizer::xschem::ready {} {
    if {[auto_execok xschem] eq ""} {
        fail "xschem is not on PATH"
    }
    return [rcfile]
}

proc ::wellsizer::xschem::rcfile {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's xschemrc cannot be found"
    }
    set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech xschem xschemrc]
    if {![file exists $rc]} {
        fail "the kit's xschemrc is missing under PDK_ROOT"
    }
    return $rc
}

# Netlist a cell as a subcircuit, or a testbench as a whole deck: returns
# the SPICE file's path
proc ::wellsizer::xschem::netlist {schematic folder {testbench 0}} {
    set rc [ready]
    # xschem exits without a netlist when HOME has no .xschem folder
    if {[info exists ::env(HOME)]} {
        file mkdir [file join $::env(HOME) .xschem]
    }
    file mkdir $folder
    set name [file rootname [file tail $schematic]].spice
    set spice [file join $folder $name]
    file delete -force $spice
    set here [pwd]
    cd $folder
    try {
        exec env PDK=ihp-sg13g2 xschem -n -s -q -x --rcfile $rc \
            --tcl "set top_is_subckt [expr {!$testbench}]; set undo_type memory" -o [pwd] -N $name [file normalize [file join $here $schematic]] 2>@1
    } on error message {
        fail "netlisting $schematic failed: $message"
    } finally {
        cd $here
    }
    if {![file exists $spice] || [file size $spice] == 0} {
        fail "no netlist from $schematic"
    }
    return $spice
}
