# The kit's devices: drawing limits from the PCell library, and short
# characterising runs of npn13G2, cmim and rppd

package require Tcl 8.6
package require json
package provide wellsizer::devices 0.1

namespace eval ::wellsizer::devices {
    variable pi [expr {acos(-1)}]

    # Sizing grid; the kit's own drawing grid is 5 nm
    variable grid 0.01e-6

    # Emitter currents of the single-emitter fT sweep
    variable ft_currents {0.4e-3 0.55e-3 0.75e-3 1.0e-3 1.35e-3 1.8e-3 2.4e-3 3.2e-3 4.2e-3 5.6e-3 7.5e-3 10e-3}

    variable limits {}
}

proc ::wellsizer::devices::fail {message} {
    return -code error -errorcode {WELLSIZER DEVICES} "devices: $message"
}

proc ::wellsizer::devices::snap {value} {
    variable grid
    return [expr {round($value / $grid) * $grid}]
}

proc ::wellsizer::devices::um {value} {
    return [format %.6g [expr {$value * 1e6}]]u
}

# Kit limits

proc ::wellsizer::devices::engineering {text} {
    set scales {m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {![regexp {^([0-9.eE+-]+)([munpf]?)$} $text -> value unit] || ![string is double -strict $value]} {
        fail "cannot read the kit value \"$text\""
    }
    return [expr {$value * ($unit eq "" ? 1.0 : [dict get $scales $unit])}]
}

# Drawing limits of the PCells, from the kit's technology file
proc ::wellsizer::devices::limits {} {
    variable limits
    if {[dict size $limits]} {
        return $limits
    }
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set, so the kit's device limits cannot be read"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout python sg13g2_pycell_lib sg13g2_tech.json]
    if {![file readable $path]} {
        fail "cannot read the kit's technology file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {[catch {json::json2dict $text} tech]} {
        fail "cannot parse $path: $tech"
    }
    if {![dict exists $tech techParams]} {
        fail "$path has no techParams"
    }
    set params [dict get $tech techParams]
    set found {}
    foreach {key name} {
        rppd_minW rppd_min_width rppd_maxW rppd_max_width rppd_minL rppd_min_length rppd_maxL rppd_max_length
        cmim_minLW cmim_min_side cmim_maxLW cmim_max_side cmim_minC cmim_min_farads cmim_maxC cmim_max_farads
        npn13G2_minNX npn_min_nx npn13G2_maxNX npn_max_nx
    } {
        if {![dict exists $params $key]} {
            fail "$path has no $key"
        }
        dict set found $name [engineering [dict get $params $key]]
    }
    if {![dict exists $params grid]} {
        fail "$path has no grid"
    }
    dict set found grid [expr {[dict get $params grid] * 1e-6}]
    set limits $found
    return $limits
}

# One size against the kit: kind is rppd_width, rppd_length, cmim_side,
# cmim_farads or npn_nx
proc ::wellsizer::devices::drawable {kind key value where} {
    set kit [limits]
    switch -- $kind {
        rppd_width {set range [list [dict get $kit rppd_min_width] [dict get $kit rppd_max_width]]}
        rppd_length {set range [list [dict get $kit rppd_min_length] [dict get $kit rppd_max_length]]}
        cmim_side {set range [list [dict get $kit cmim_min_side] [dict get $kit cmim_max_side]]}
        cmim_farads {set range [list [dict get $kit cmim_min_farads] [dict get $kit cmim_max_farads]]}
        npn_nx {set range [list [dict get $kit npn_min_nx] [dict get $kit npn_max_nx]]}
        default {fail "no kit limit for $kind"}
    }
    lassign $range low high
    if {$kind eq "npn_nx"} {
        if {$value != round($value)} {
            fail "$where: $key is $value, but npn13G2 takes a whole Nx"
        }
    } elseif {$kind ne "cmim_farads"} {
        set steps [expr {$value / [dict get $kit grid]}]
        if {abs($steps - round($steps)) > 1e-6} {
            fail [format "%s: %s is %.6g um, off the kit's %.3g um grid" $where $key [expr {$value * 1e6}] \
                [expr {[dict get $kit grid] * 1e6}]]
        }
    }
    if {$value < $low * (1.0 - 1e-9) || $value > $high * (1.0 + 1e-9)} {
        fail [format "%s: %s is %.6g, outside the kit's %s range %.6g to %.6g" $where $key $value $kind $low $high]
    }
}

# Characterising runs

# fT of one emitter against current, read at 20 GHz on the -20 dB/decade
# slope; two MIM squares; each rppd width at two lengths
proc ::wellsizer::devices::passive_deck {corner supply widths frequency} {
    variable ft_currents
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
    set resistors {}
    set measures {}
    dict for {name width} $widths {
        foreach {length suffix} {2u short 12u long} {
            set node r_${name}_$suffix
            append resistors "X$node $node 0 0 rppd w=[um $width] l=$length b=0 m=1\nV$node $node 0 1\n"
            append measures "let ${name}_$suffix = -1/i(v$node)\nprint ${name}_$suffix\n"
        }
    }
    return [string map [list @corner [wellsizer::spice::corner_lines $corner] @sweep $sweep @names $names \
        @resistors $resistors @measures $measures @frequency $frequency] {* wellsizer passive and fT characterisation
@corner

* fT sweep
@sweep
* MIM at two sizes
XM1 m1 0 cap_cmim w=20u l=20u m=1
XM2 m2 0 cap_cmim w=10u l=10u m=1
VM1 m1 0 dc 0 ac 1
VM2 m2 0 dc 0 ac 1

* rppd
@resistors
.control
set num_threads=1
op
@measures
ac lin 1 20e9 20e9
@names
ac lin 1 @frequency @frequency
let mim_large = abs(imag(i(vm1)))/(2*pi*@frequency)
let mim_small = abs(imag(i(vm2)))/(2*pi*@frequency)
print mim_large mim_small
.endc
.end}]
}

# The fT sweep's values in current order, from ft1 to ftN of the output
proc ::wellsizer::devices::ft_sweep {output where} {
    variable ft_currents
    set names {}
    for {set number 1} {$number <= [llength $ft_currents]} {incr number} {
        lappend names ft$number
    }
    set values [wellsizer::spice::values $output $names $where]
    return [lmap name $names {dict get $values $name}]
}

# Current of peak fT, from a parabola in log current through the sweep's
# best point and its two neighbours
proc ::wellsizer::devices::peak_ft {currents values} {
    if {[llength $currents] != [llength $values] || [llength $values] < 3} {
        fail "the fT sweep needs as many values as currents, and at least three"
    }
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

# Characterise at one corner: figures named as the deck prints them, and
# ft_current and ft_peak from the sweep
proc ::wellsizer::devices::characterise {corner supply widths frequency folder} {
    variable ft_currents
    set output [wellsizer::spice::run $folder [passive_deck $corner $supply $widths $frequency]]
    set names {}
    foreach name [dict keys $widths] {
        lappend names ${name}_short ${name}_long
    }
    lappend names mim_large mim_small
    set figures [wellsizer::spice::values $output $names "passive characterisation"]
    lassign [peak_ft $ft_currents [ft_sweep $output "fT sweep"]] current peak
    dict set figures ft_current $current
    dict set figures ft_peak $peak
    return $figures
}

# An npn13G2 of Nx emitters at its bias: base capacitance with the collector
# held, collector and feedback capacitance with the base held
proc ::wellsizer::devices::npn_deck {corner nx supply bias frequency} {
    return [string map [list @corner [wellsizer::spice::corner_lines $corner] @nx $nx @supply $supply \
        @bias $bias @frequency $frequency] {* wellsizer npn13G2 characterisation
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

proc ::wellsizer::devices::npn {corner nx supply bias frequency folder} {
    set output [wellsizer::spice::run $folder [npn_deck $corner $nx $supply $bias $frequency]]
    return [wellsizer::spice::values $output {pair_vbe base_cap collector_cap feedback_cap} "npn13G2 characterisation"]
}

# Sizes from the characterised figures

# MIM area and edge capacitance from the 20 um and 10 um squares
proc ::wellsizer::devices::mim_terms {figures} {
    set large [dict get $figures mim_large]
    set small [dict get $figures mim_small]
    set edge [expr {($large - 4.0 * $small) / (4.0 * 20e-6 - 16.0 * 10e-6)}]
    set area [expr {($large - 4.0 * $edge * 20e-6) / (20e-6 ** 2)}]
    return [list $area $edge]
}

proc ::wellsizer::devices::mim_farads {figures width length} {
    lassign [mim_terms $figures] area edge
    return [expr {$area * $width * $length + 2.0 * $edge * ($width + $length)}]
}

# Side of a square MIM for a capacitance: {side drawn-capacitance}
proc ::wellsizer::devices::mim_side {figures capacitance} {
    lassign [mim_terms $figures] area edge
    set side [snap [expr {(-4.0 * $edge + sqrt(16.0 * $edge**2 + 4.0 * $area * $capacitance)) / (2.0 * $area)}]]
    set least [dict get [limits] cmim_min_side]
    if {$side < $least} {
        fail [format "a %.3g fF MIM needs a %.3g um side, under the kit's %.3g um" \
            [expr {$capacitance * 1e15}] [expr {$side * 1e6}] [expr {$least * 1e6}]]
    }
    return [list $side [mim_farads $figures $side $side]]
}

# rppd head resistance and resistance per length, from the 2 um and 12 um runs
proc ::wellsizer::devices::poly_ohms {short long length} {
    set slope [expr {($long - $short) / 10e-6}]
    return [expr {$short + $slope * ($length - 2e-6)}]
}

# rppd length for a resistance: {length drawn-resistance}
proc ::wellsizer::devices::poly_length {short long resistance} {
    set slope [expr {($long - $short) / 10e-6}]
    set length [snap [expr {2e-6 + ($resistance - $short) / $slope}]]
    set least [dict get [limits] rppd_min_length]
    if {$length < $least} {
        fail [format "a %.4g ohm rppd needs %.3g um, under the kit's %.3g um; narrow it" \
            $resistance [expr {$length * 1e6}] [expr {$least * 1e6}]]
    }
    return [list $length [poly_ohms $short $long $length]]
}
