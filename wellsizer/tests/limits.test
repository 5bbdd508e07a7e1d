# Tests for wellsizer::limits

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root wellsizer lib limits.tcl]

set cases [file join $root tests cases limits]
set signoff [file join $root signoff pulsegen.limits.toml]

proc case {name} {
    return [file join $::cases $name.toml]
}

proc names {rows} {
    lmap row $rows {dict get $row name}
}

# Real limits file

test limits-1.1 {top level of the real file} -body {
    set limits [wellsizer::limits::read $signoff]
    list [dict get $limits kind] [dict get $limits kit] [dict get $limits file]
} -result [list analog ihp-sg13g2 $signoff]

test limits-1.2 {corners of the real file in file order} -body {
    names [dict get [wellsizer::limits::read $signoff] corners]
} -result {typical slow_hot_low fast_cold_high}

test limits-1.3 {spec rows of the real file} -body {
    set specs [dict get [wellsizer::limits::read $signoff] specs]
    list [llength $specs] [lindex [names $specs] 0] [lindex [names $specs] end]
} -result {11 centre_frequency polarity_tight}

test limits-1.4 {polarity row} -body {
    set row [wellsizer::limits::spec [wellsizer::limits::read $signoff] polarity]
    list [dict get $row samples] [dict get $row min] [dict get $row max] \
        [dict exists $row unit] [dict exists $row stretch]
} -result {20 -1.0 -0.9 0 0}

test limits-1.5 {stretch rows are flagged} -body {
    set specs [dict get [wellsizer::limits::read $signoff] specs]
    set stretch {}
    foreach row $specs {
        if {[dict exists $row stretch] && [dict get $row stretch]} {
            lappend stretch [dict get $row name]
        }
    }
    set stretch
} -result {envelope_fwhm_reference amplitude_reference bandwidth_10db_reference power_half polarity_tight}

test limits-1.6 {corner lookup} -body {
    set row [wellsizer::limits::corner [wellsizer::limits::read $signoff] fast_cold_high]
    list [dict get $row process] [dict get $row vdd] [dict get $row temp] \
        [dict get $row res] [dict get $row cap] [dict get $row hbt]
} -result {ff 3.6 -40 bcs bcs bcs}

test limits-1.7 {bounds of the real file} -body {
    set limits [wellsizer::limits::read $signoff]
    list [wellsizer::limits::bound $limits centre_frequency min] \
        [wellsizer::limits::bound $limits centre_frequency max] \
        [wellsizer::limits::bound $limits bandwidth_10db min] \
        [wellsizer::limits::bound $limits envelope_fwhm max]
} -result {5.0 7.0 500 0.5}

test limits-1.8 {hot and cold corners of the real file} -body {
    set limits [wellsizer::limits::read $signoff]
    list [dict get [wellsizer::limits::hot $limits] name] \
        [dict get [wellsizer::limits::cold $limits] name]
} -result {slow_hot_low fast_cold_high}

# Hot and cold in both orders

test limits-2.1 {hottest corner first} -body {
    set limits [wellsizer::limits::read [case hot_first]]
    list [dict get [wellsizer::limits::hot $limits] name] \
        [dict get [wellsizer::limits::cold $limits] name]
} -result {hot cold}

test limits-2.2 {hottest corner last, ties keep the first} -body {
    set limits [wellsizer::limits::read [case hot_last]]
    list [dict get [wellsizer::limits::hot $limits] name] \
        [dict get [wellsizer::limits::cold $limits] name]
} -result {hot cold}

test limits-2.3 {no corners to choose from} -body {
    wellsizer::limits::hot [wellsizer::limits::read [case strings]]
} -returnCodes error -match glob -result {*strings.toml: no corners}

# Strings, comments and numbers

test limits-3.1 {escapes, trailing comments and exponents} -body {
    set row [lindex [dict get [wellsizer::limits::read [case strings]] specs] 0]
    list [expr {[dict get $row about] eq "say \"hi\" # not a comment\\\n\tend"}] \
        [dict get $row max] [dict get $row stretch]
} -result {1 1.5e-3 0}

# Lookup errors

test limits-4.1 {missing spec row} -body {
    wellsizer::limits::spec [wellsizer::limits::read $signoff] gain
} -returnCodes error -result "limits: $signoff: no spec row \"gain\""

test limits-4.2 {missing corner} -body {
    wellsizer::limits::corner [wellsizer::limits::read $signoff] nominal
} -returnCodes error -match glob -result {*pulsegen.limits.toml: no corner "nominal"}

test limits-4.3 {max asked of a min-only row} -body {
    wellsizer::limits::bound [wellsizer::limits::read $signoff] bandwidth_10db max
} -returnCodes error -match glob -result {*: spec row "bandwidth_10db" has no max}

test limits-4.4 {min asked of a max-only row} -body {
    wellsizer::limits::bound [wellsizer::limits::read $signoff] envelope_fwhm min
} -returnCodes error -match glob -result {*: spec row "envelope_fwhm" has no min}

test limits-4.5 {bound other than min or max} -body {
    wellsizer::limits::bound [wellsizer::limits::read $signoff] power typ
} -returnCodes error -match glob -result {*bound must be min or max, not "typ"}

test limits-4.6 {error code} -body {
    catch {wellsizer::limits::spec [wellsizer::limits::read $signoff] gain} message options
    dict get $options -errorcode
} -result {WELLSIZER LIMITS}

# File errors

test limits-5.1 {missing file} -body {
    wellsizer::limits::read [case no_such_file]
} -returnCodes error -match glob -result {limits: *no_such_file.toml: no such file}

test limits-5.2 {garbled line} -body {
    wellsizer::limits::read [case garbled]
} -returnCodes error -match glob -result {limits: *garbled.toml:3: expected a bare key*}

test limits-5.3 {wrong kit} -body {
    wellsizer::limits::read [case wrong_kit]
} -returnCodes error -match glob -result {limits: *wrong_kit.toml: kit "nokit" is not supported (wellsizer sizes for ihp-sg13g2)}

test limits-5.4 {no kit} -body {
    wellsizer::limits::read [case no_kit]
} -returnCodes error -match glob -result {*no_kit.toml: no kit given}

test limits-5.5 {unterminated string} -body {
    wellsizer::limits::read [case unterminated]
} -returnCodes error -match glob -result {*unterminated.toml:2: unterminated string}

test limits-5.6 {unknown key} -body {
    wellsizer::limits::read [case unknown_key]
} -returnCodes error -match glob -result {*unknown_key.toml:7: unknown key "typ" in spec row}

test limits-5.7 {duplicate key} -body {
    wellsizer::limits::read [case duplicate_key]
} -returnCodes error -match glob -result {*duplicate_key.toml:8: duplicate key "vdd" in corner}

test limits-5.8 {row with no bound} -body {
    wellsizer::limits::read [case no_bound]
} -returnCodes error -match glob -result {*no_bound.toml:4: spec row "amplitude" has no bound*}

test limits-5.9 {min greater than max} -body {
    wellsizer::limits::read [case min_over_max]
} -returnCodes error -match glob -result {*min_over_max.toml:4: spec row "centre_frequency" has min 7.0 greater than max 5.0}

test limits-5.10 {plain table header} -body {
    wellsizer::limits::read [case table_header]
} -returnCodes error -match glob -result {*table_header.toml:4: only*tables are allowed*}

test limits-5.11 {unknown array table} -body {
    wellsizer::limits::read [case unknown_table]
} -returnCodes error -match glob -result {*unknown_table.toml:4: unknown table*figure*}

test limits-5.12 {inline array} -body {
    wellsizer::limits::read [case inline_array]
} -returnCodes error -match glob -result {*inline_array.toml:6: inline arrays are not allowed}

test limits-5.13 {inline table} -body {
    wellsizer::limits::read [case inline_table]
} -returnCodes error -match glob -result {*inline_table.toml:7: inline tables are not allowed}

test limits-5.14 {bare word value} -body {
    wellsizer::limits::read [case bare_word]
} -returnCodes error -match glob -result {*bare_word.toml:1: value "analog" is not a string*}

test limits-5.15 {trailing junk} -body {
    wellsizer::limits::read [case trailing_junk]
} -returnCodes error -match glob -result {*trailing_junk.toml:2: unexpected text after the value of kit}

test limits-5.16 {process outside the known set} -body {
    wellsizer::limits::read [case bad_process]
} -returnCodes error -match glob -result {*bad_process.toml:6: process "xx" is not one of*}

test limits-5.17 {corner without temp} -body {
    wellsizer::limits::read [case no_temp]
} -returnCodes error -match glob -result {*no_temp.toml:4: corner "typical" has no temp}

# PDK location

test limits-6.1 {kit root found} -setup {
    set saved [array get ::env PDK_ROOT]
    close [file tempfile scratch]
    file delete $scratch
    file mkdir [file join $scratch ihp-sg13g2]
    set ::env(PDK_ROOT) $scratch
} -body {
    expr {[wellsizer::limits::kit_root [wellsizer::limits::read $signoff]] eq
        [file join $scratch ihp-sg13g2]}
} -cleanup {
    file delete -force $scratch
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -result 1

test limits-6.2 {kit root missing} -setup {
    set saved [array get ::env PDK_ROOT]
    close [file tempfile scratch]
    set ::env(PDK_ROOT) $scratch
} -body {
    wellsizer::limits::kit_root [wellsizer::limits::read $signoff]
} -cleanup {
    file delete -force $scratch
    unset ::env(PDK_ROOT)
    array set ::env $saved
} -returnCodes error -match glob -result {*: PDK directory */ihp-sg13g2 does not exist}

test limits-6.3 {PDK_ROOT not set} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    wellsizer::limits::kit_root [wellsizer::limits::read $signoff]
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*: PDK_ROOT is not set*}

# Exit non-zero on failure when run alone, since tclsh would otherwise exit 0.
set failed [expr {$::tcltest::testSingleFile && $::tcltest::numTests(Failed) > 0}]
cleanupTests
if {$failed} {
    exit 1
}
