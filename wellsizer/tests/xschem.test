# Tests for wellsizer::xschem and the drawn template of the core

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach name {design sizes xschem} {
    source [file join $root wellsizer lib $name.tcl]
}

set cases [file join $root tests cases xschem]
set template [file join $root blocks pulsegen pulsegen_core_template.sch]
set sizes_file [file join $root blocks pulsegen pulsegen_core.sizes]
set reference [file join $root tests cases pulsegen pulsegen_core_e8b376f.spice]
set reference_sizes [file join $root tests cases pulsegen pulsegen_core_e8b376f.sizes]
set work [file join $root build tests xschem]
file mkdir $work

namespace eval ::xschemtest {}

proc ::xschemtest::read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A netlist as {ports {...} devices {name {model nets parameters}}}. Every
# line must be a comment, the subcircuit's head or end, or a device.
proc ::xschemtest::parse {text} {
    set ports {}
    set devices {}
    set inside 0
    set number 0
    foreach line [split [string map [list \n+ " "] $text] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt {
                if {$inside} {
                    error "line $number: nested .subckt"
                }
                set inside 1
                set ports [lrange $words 2 end]
            }
            .ends {
                set inside 0
            }
            X* {
                if {!$inside} {
                    error "line $number: device outside the subcircuit: $line"
                }
                set positional {}
                set parameters {}
                foreach word [lrange $words 1 end] {
                    if {[regexp {^([^=]+)=(.+)$} $word -> key value]} {
                        dict set parameters $key $value
                    } elseif {[dict size $parameters]} {
                        error "line $number: $word after the parameters"
                    } else {
                        lappend positional $word
                    }
                }
                if {[llength $positional] < 2} {
                    error "line $number: no nets or no model: $line"
                }
                dict set devices [lindex $words 0] [list [lindex $positional end] \
                    [lrange $positional 0 end-1] $parameters]
            }
            default {
                error "line $number: not read: $line"
            }
        }
    }
    if {![llength $ports] || ![dict size $devices]} {
        error "no subcircuit with devices"
    }
    return [dict create ports $ports devices $devices]
}

# Differences between two parsed netlists, numbers to 1e-6 relative
proc ::xschemtest::differences {expected actual} {
    set found {}
    if {[dict get $expected ports] ne [dict get $actual ports]} {
        lappend found "ports [dict get $actual ports], not [dict get $expected ports]"
    }
    set want [dict get $expected devices]
    set have [dict get $actual devices]
    foreach name [lsort [dict keys $want]] {
        if {![dict exists $have $name]} {
            lappend found "$name missing"
            continue
        }
        lassign [dict get $want $name] model nets parameters
        lassign [dict get $have $name] other_model other_nets other_parameters
        if {$model ne $other_model} {
            lappend found "$name: model $other_model, not $model"
        }
        if {$nets ne $other_nets} {
            lappend found "$name: nets $other_nets, not $nets"
        }
        foreach key [lsort -unique [concat [dict keys $parameters] [dict keys $other_parameters]]] {
            if {![dict exists $parameters $key] || ![dict exists $other_parameters $key]} {
                lappend found "$name: $key on one side only"
                continue
            }
            set a [dict get $parameters $key]
            set b [dict get $other_parameters $key]
            if {[string is double -strict $a] && [string is double -strict $b]} {
                if {abs($a - $b) > 1e-6 * max(abs($a), abs($b))} {
                    lappend found "$name: $key=$b, not $a"
                }
            } elseif {$a ne $b} {
                lappend found "$name: $key=$b, not $a"
            }
        }
    }
    foreach name [lsort [dict keys $have]] {
        if {![dict exists $want $name]} {
            lappend found "$name added"
        }
    }
    return $found
}

proc ::xschemtest::filled {{path ""}} {
    if {$path eq ""} {
        set path $::sizes_file
    }
    return [wellsizer::xschem::fill $::template [wellsizer::sizes::read $path] "wellsizer test" $path]
}

# The drawn core against the netlist of e8b376f

test xschem-1.1 {filled template names its writer on the first line} -body {
    lindex [split [::xschemtest::filled] \n] 0
} -result [wellsizer::xschem::header "wellsizer test"]

test xschem-1.2 {no placeholder is left} -body {
    regexp {@\\?\{} [::xschemtest::filled]
} -result 0

test xschem-1.3 {netlist of the drawing, filled with e8b376f's sizes, matches e8b376f} -body {
    set schematic [file join $work pulsegen_core.sch]
    set channel [open $schematic w]
    puts -nonewline $channel [::xschemtest::filled $reference_sizes]
    close $channel
    set netlist [wellsizer::xschem::netlist $schematic $work]
    ::xschemtest::differences [::xschemtest::parse [::xschemtest::read_text $reference]] \
        [::xschemtest::parse [::xschemtest::read_text $netlist]]
} -result {}

test xschem-1.4 {reference holds the whole core} -body {
    set parsed [::xschemtest::parse [::xschemtest::read_text $reference]]
    list [dict get $parsed ports] [lsort [dict keys [dict get $parsed devices]]]
} -result {{VREG VSS TAIL BIASP BIASN OUTP OUTN} {XC1 XC2 XC3 XC4 XC5 XC6 XC7 XC8 XL1 XQ1 XQ2 XR1 XR2 XR3}}

test xschem-1.5 {comparison finds swapped nets, a changed size and a lost device} -body {
    set text [::xschemtest::read_text $reference]
    set changed [string map {
        "XC3 CP BN" "XC3 BN CP"
        "XQ2 CN BN TAIL VSS npn13G2 Nx=7" "XQ2 CN BN TAIL VSS npn13G2 Nx=8"
        "XR3 BN BIASN VSS rppd w=1.0000e-06" "XR3 BN BIASN VSS rppd w=1.0001e-06"
    } $text]
    regsub -line {^XC8 .*$} $changed "" changed
    ::xschemtest::differences [::xschemtest::parse $text] [::xschemtest::parse $changed]
} -result {{XC3: nets BN CP, not CP BN} {XC8 missing} {XQ2: Nx=8, not 7} {XR3: w=1.0001e-06, not 1.0000e-06}}

test xschem-1.6 {comparison takes numbers to 1e-6 relative} -body {
    set text [::xschemtest::read_text $reference]
    set changed [string map {"w=1.6310e-05 l=1.6310e-05" "w=1.631e-05 l=1.6310001e-05"} $text]
    ::xschemtest::differences [::xschemtest::parse $text] [::xschemtest::parse $changed]
} -result {}

test xschem-1.7 {a line the reader does not know fails} -body {
    ::xschemtest::parse ".subckt a x\nXR1 x y rppd w=1\n.param w=1\n.ends\n"
} -returnCodes error -result {line 3: not read: .param w=1}

# Placeholders

test xschem-2.1 {missing key names the key, the template and the sizes file} -body {
    set sizes [wellsizer::sizes::read $sizes_file]
    dict unset sizes cross_cap_l
    wellsizer::xschem::fill $template $sizes "wellsizer test" $sizes_file
} -returnCodes error -errorCode {WELLSIZER XSCHEM} -match glob \
    -result "xschem: $template:*: cross_cap_l is not in $sizes_file"

test xschem-2.2 {missing template is named} -body {
    wellsizer::xschem::fill [file join $cases absent.sch] {} "wellsizer test" $sizes_file
} -returnCodes error -errorCode {WELLSIZER XSCHEM} -result "xschem: cannot read the template [file join $cases absent.sch]"

test xschem-2.3 {both spellings of a placeholder are filled} -body {
    set text [wellsizer::xschem::fill [file join $cases both_spellings.sch] \
        {tank_cap_w 1.631e-05 tank_cap_l 2e-5} "wellsizer test" sizes]
    regexp -inline {w=\S+ l=\S+} $text
} -result {{w=1.631e-05 l=2e-05}}

test xschem-2.4 {a size that is not a number fails} -body {
    wellsizer::xschem::fill [file join $cases both_spellings.sch] \
        {tank_cap_w wide tank_cap_l 2e-5} "wellsizer test" sizes
} -returnCodes error -errorCode {WELLSIZER XSCHEM} -match glob -result {*tank_cap_w is "wide" in sizes, not a number}

test xschem-3.1 {unclosed placeholder fails with its line} -body {
    wellsizer::xschem::fill [file join $cases unclosed_placeholder.sch] \
        {tank_cap_w 1e-5 tank_cap_l 1e-5} "wellsizer test" sizes
} -returnCodes error -errorCode {WELLSIZER XSCHEM} \
    -result "xschem: [file join $cases unclosed_placeholder.sch]:10: malformed placeholder @\\{tank_cap_w"

test xschem-3.2 {placeholder with spaces in its key fails} -body {
    wellsizer::xschem::fill [file join $cases bad_key.sch] \
        {tank_cap_w 1e-5 tank_cap_l 1e-5} "wellsizer test" sizes
} -returnCodes error -errorCode {WELLSIZER XSCHEM} \
    -result "xschem: [file join $cases bad_key.sch]:10: malformed placeholder @\\{tank"

cleanupTests
