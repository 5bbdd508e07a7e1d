# Lumped model of the kit's centre-tapped inductor3 on TopMetal2

package require Tcl 8.6
package provide wellsizer::inductor 0.1

namespace eval ::wellsizer::inductor {
    variable mu0 [expr {4e-7 * acos(-1)}]
    variable epsilon0 8.854e-12

    # TopMetal2 and the oxide under it (the kit's typical ITF stack)
    variable sheet_resistance 0.011
    variable thickness 3.0e-6

    # Leads and underpass on TopMetal1, joined to the turns through TopVia2
    # arrays (the typical figures of the kit's Magic extraction rules)
    variable lead_sheet_resistance 0.018
    variable lead_thickness 2.0e-6
    variable via_resistance 1.1
    variable underpass_oxide 2.8e-6
    variable oxide_permittivity 4.1
    variable temperature_coefficient 3.53e-3
    variable nominal_temperature 27.0

    # Coupling between the two halves, assumed: no field solver is installed
    variable half_coupling 0.6
}

# Octagonal outer diameter, mean diameter and fill ratio
proc ::wellsizer::inductor::geometry {turns width space diameter} {
    set outer [expr {$diameter + 2.0 * $turns * $width + 2.0 * ($turns - 1) * $space}]
    set mean [expr {($outer + $diameter) / 2.0}]
    set fill [expr {($outer - $diameter) / ($outer + $diameter)}]
    return [list outer $outer mean $mean fill $fill]
}

# Current-sheet expression, octagonal coefficients 1.07 2.29 0 0.19
# (Mohan et al., "Simple Accurate Expressions for Planar Spiral Inductances", Section III)
proc ::wellsizer::inductor::inductance {turns width space diameter} {
    variable mu0
    set g [geometry $turns $width $space $diameter]
    set mean [dict get $g mean]
    set fill [dict get $g fill]
    return [expr {$mu0 * $turns**2 * $mean * 1.07 / 2.0 * (log(2.29 / $fill) + 0.0 * $fill + 0.19 * $fill**2)}]
}

# Track length of an octagonal spiral: turns times the mean octagon's perimeter
proc ::wellsizer::inductor::length {turns width space diameter} {
    set mean [dict get [geometry $turns $width $space $diameter] mean]
    return [expr {$turns * 8.0 * $mean * tan(acos(-1) / 8.0)}]
}

# Current crowded into one skin depth of a track of this thickness and sheet resistance
proc ::wellsizer::inductor::skin {sheet thickness frequency} {
    variable mu0
    set depth [expr {sqrt($sheet * $thickness / (acos(-1) * $frequency * $mu0))}]
    return [list $depth [expr {$thickness / ($depth * (1.0 - exp(-$thickness / $depth)))}]]
}

# TopMetal1 and TopVia2 of the PCell: two leads from the pins to the outer turn,
# one underpass at each of the turns - 1 crossings, and a via array at both ends
# of each (the drawing of the kit's inductors_code.py, in um)
proc ::wellsizer::inductor::leads {turns width space} {
    set w [expr {$width * 1e6}]
    set s [expr {$space * 1e6}]
    set vias [expr {max(1, round(($w + 0.06) / 1.96 - 0.5))}]
    set lead [expr {31.0 + $turns * $w + ($turns - 1) * $s}]
    set crossing [expr {$w / sqrt(2.0) + $s / 2.0 + $s * 0.4143 + 0.02}]
    set underpass [expr {2.0 * ($crossing + $w)}]
    set crossings [expr {$turns - 1}]
    return [dict create squares [expr {(2.0 * $lead + $crossings * $underpass) / $w}] \
        arrays [expr {2 + 2 * $crossings}] vias_per_array [expr {$vias * $vias}]]
}

# Series resistance at frequency and temperature: the turns on TopMetal2, the
# leads and underpass on TopMetal1 and the via arrays
proc ::wellsizer::inductor::resistance {turns width space diameter frequency {temperature 27.0}} {
    variable sheet_resistance
    variable thickness
    variable lead_sheet_resistance
    variable lead_thickness
    variable via_resistance
    variable temperature_coefficient
    variable nominal_temperature
    set track [length $turns $width $space $diameter]
    set direct [expr {$sheet_resistance * $track / $width}]
    lassign [skin $sheet_resistance $thickness $frequency] depth factor
    lassign [skin $lead_sheet_resistance $lead_thickness $frequency] - lead_factor
    set leads [leads $turns $width $space]
    set lead_direct [expr {$lead_sheet_resistance * [dict get $leads squares]}]
    set vias [expr {[dict get $leads arrays] * $via_resistance / [dict get $leads vias_per_array]}]
    set heat [expr {1.0 + $temperature_coefficient * ($temperature - $nominal_temperature)}]
    set turns_ac [expr {$direct * $factor}]
    set leads_ac [expr {$lead_direct * $lead_factor + $vias}]
    return [dict create direct $direct skin_depth $depth skin_factor $factor \
        turns_resistance [expr {$turns_ac * $heat}] lead_resistance [expr {$leads_ac * $heat}] \
        resistance [expr {($turns_ac + $leads_ac) * $heat}]]
}

# Overlap of the underpass with the turns it crosses (Yue and Wong's series capacitance)
proc ::wellsizer::inductor::capacitance {turns width} {
    variable epsilon0
    variable oxide_permittivity
    variable underpass_oxide
    return [expr {$turns * $width**2 * $epsilon0 * $oxide_permittivity / $underpass_oxide}]
}

# Everything the model and the sizing need, at the nominal temperature
proc ::wellsizer::inductor::model {turns width space diameter frequency} {
    variable half_coupling
    set inductance [inductance $turns $width $space $diameter]
    set loss [resistance $turns $width $space $diameter $frequency]
    set resistance [dict get $loss resistance]
    set quality [expr {2.0 * acos(-1) * $frequency * $inductance / $resistance}]
    return [dict create \
        inductance $inductance \
        resistance $resistance \
        direct_resistance [dict get $loss direct] \
        skin_factor [dict get $loss skin_factor] \
        lead_resistance [dict get $loss lead_resistance] \
        capacitance [capacitance $turns $width] \
        quality $quality \
        half_coupling $half_coupling \
        half_inductance [expr {$inductance / (2.0 * (1.0 + $half_coupling))}]]
}

# SPICE subcircuit with the kit symbol's pin order (LA LC LB and substrate)
proc ::wellsizer::inductor::subcircuit {model command geometry} {
    variable temperature_coefficient
    variable nominal_temperature
    set half [dict get $model half_inductance]
    set resistance [expr {[dict get $model resistance] / 2.0}]
    set lines {}
    lappend lines "* Generated by `$command`; do not edit."
    lappend lines "* Lumped inductor3 model: [dict get $geometry turns] turns, w [dict get $geometry width],\
        s [dict get $geometry space], inner diameter [dict get $geometry diameter]."
    lappend lines [format "* Differential %.4g nH, %.4g ohm at %.4g GHz (skin factor %.3g), Q %.3g at %g C." \
        [expr {[dict get $model inductance] * 1e9}] [dict get $model resistance] \
        [expr {[dict get $geometry frequency] / 1e9}] [dict get $model skin_factor] [dict get $model quality] \
        $nominal_temperature]
    lappend lines [format "* The series resistance holds %.3g ohm of TopMetal1 leads, underpass and TopVia2 arrays." \
        [dict get $model lead_resistance]]
    lappend lines "* Substrate capacitance is left to the extraction."
    lappend lines ".subckt inductor3 LA LC LB B w=0 s=0 d=0 nr_r=0 m=1"
    lappend lines [format "L1 LA n1 %.6g" $half]
    lappend lines [format "R1 n1 LC %.6g tc1=%g" $resistance $temperature_coefficient]
    lappend lines [format "L2 LC n2 %.6g" $half]
    lappend lines [format "R2 n2 LB %.6g tc1=%g" $resistance $temperature_coefficient]
    lappend lines [format "K1 L1 L2 %.6g" [dict get $model half_coupling]]
    lappend lines [format "C1 LA LB %.6g" [dict get $model capacitance]]
    lappend lines ".ends inductor3"
    return [join $lines \n]\n
}
