# The layout script refuses a sizes file it cannot read whole

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set work [file join $root build tests layout]
file mkdir $work

proc draw {sizes} {
    set out [file join $::work out.gds]
    file delete $out
    set status [catch {exec env KLAYOUT_PATH=[file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech klayout] \
        klayout -zz -r [file join $::root blocks pulsegen pulsegen_core_layout.py] -rd sizes=$sizes -rd out=$out 2>@1} output]
    return [list $status [file exists $out] $output]
}

test layout-1.1 {a garbled sizes line stops the layout and writes no GDS} -body {
    draw [file join $::root tests cases layout garbled.sizes]
} -match glob -result {1 0 *garbled.sizes:3: not a 'key number' line*}

test layout-1.2 {a missing size stops the layout and writes no GDS} -body {
    draw [file join $::root tests cases layout short.sizes]
} -match glob -result {1 0 *has no *}

cleanupTests
