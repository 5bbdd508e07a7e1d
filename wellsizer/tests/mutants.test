# Deliberate bugs in a copy of the tool, each of which the budget tests must catch

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests mutants]

# Apply one patch of tests/mutants to a fresh copy and run some of its tests
# there: {applied exit-status summary-line}
proc mutant {name {tests {-file budgets.test}}} {
    set copy [file join $::work $name]
    file delete -force $copy
    file mkdir $copy
    foreach folder {wellsizer blocks tests signoff} {
        file copy [file join $::root $folder] $copy
    }
    set patch [file join $::root tests mutants $name.patch]
    if {$name ne "unpatched" && [catch {exec patch -d $copy -p1 --forward --batch -i $patch 2>@1} output]} {
        return [list 0 - $output]
    }
    set status [catch {exec [info nameofexecutable] [file join $copy wellsizer tests all.tcl] {*}$tests 2>@1} output]
    if {![regexp -line {^\d+ passed, \d+ failed.*$} $output summary]} {
        set summary "no summary line"
    }
    return [list 1 $status $summary]
}

test mutants-1.0 {the unpatched copy passes, so a failure below is the patch's} -body {
    mutant unpatched
} -match glob -result {1 0 {* passed, 0 failed*}}

test mutants-1.1 {settling divided by the base resistance is caught} -body {
    mutant settle_divided
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-1.2 {the quench share taken against the largest other tank loss instead of their sum is caught} -body {
    mutant share_largest
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-1.3 {the fT sweep read one point off is caught} -body {
    mutant ft_one_off
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

# The critical current at the hot and cold corners is seen only by their own
# transients, since the typical corner and the budgets stay as they were
test mutants-1.4 {the hot and cold corners' critical currents exchanged are caught} -body {
    mutant corners_swapped {-file pulsegen.test -match pulsegen-3.*}
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

# The spike path's run plan, kept figures, headroom deck and printed labels
# on recorded figures, without a sizing
set spike_tests {-file pulsegen_spike.test -match pulsegen_spike-7.*}

test mutants-1.5 {the unpatched copy passes the spike path's fast tests} -body {
    mutant unpatched $spike_tests
} -match glob -result {1 0 {7 passed, 0 failed*}}

test mutants-1.6 {per-corner figures kept from the 60 % duty run instead of the sine are caught} -body {
    mutant figures_sixty_duty {-file pulsegen_spike.test -match {pulsegen_spike-7.2 pulsegen_spike-7.3}}
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-1.7 {the headroom deck's temperature less 273.15 instead of plus is caught} -body {
    mutant headroom_kelvin_sign {-file pulsegen_spike.test -match pulsegen_spike-7.4}
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-1.8 {the samples run on a 100 % square clock instead of the sine are caught} -body {
    mutant samples_full_duty {-file pulsegen_spike.test -match pulsegen_spike-7.1}
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-1.9 {a duty row labelled 80 % for the 40 % run is caught} -body {
    mutant duty_label_doubled {-file pulsegen_spike.test -match {pulsegen_spike-7.5 pulsegen_spike-7.6}}
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-1.10 {the faulted trailing half level taken from the window's start instead of the edge is caught} -body {
    mutant cut_from_window {-file pulse_budgets.test}
} -match glob -result {1 1 {* passed, [1-9]* failed*}}

test mutants-2.1 {every patch in tests/mutants has a test here} -body {
    lsort [lmap path [glob -directory [file join $root tests mutants] *.patch] {file rootname [file tail $path]}]
} -result {corners_swapped cut_from_window duty_label_doubled figures_sixty_duty ft_one_off headroom_kelvin_sign samples_full_duty settle_divided share_largest}

cleanupTests
