# Shared by the test files: the library, the core's recipe and a few helpers

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
foreach name {design work limits spice devices inductor xschem sizes budget waveform pulse spike} {
    source [file join $root wellsizer lib $name.tcl]
}
source [file join $root blocks pulsegen pulsegen_core.tcl]
source [file join $root blocks pulsegen pulsegen_spike.tcl]

set limits_file [file join $root signoff pulsegen.limits.toml]
set design_file [file join $root blocks pulsegen design.tcl]
set committed_sizes [file join $root blocks pulsegen pulsegen_core.sizes]

# The sizing, views and run folders that `make signoff` wrote, read by the
# tests instead of sizing again
set fresh [file join $root build fresh]

proc fresh_file {args} {
    set path [file join $::fresh {*}$args]
    if {![file exists $path]} {
        error "no $path: the tests read the fresh sizing of `make signoff` (run `make test`)"
    }
    return $path
}

# A netlist that `make signoff` wrote from the fresh sizes into build/pulsegen
proc fresh_netlist {name} {
    set path [file join $::root build pulsegen $name]
    if {![file exists $path]} {
        error "no $path: the tests read the netlists of `make signoff` (run `make test`)"
    }
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A copy of a committed file with whole lines replaced: pattern replacement ...
proc variant {source path args} {
    set text [read_text $source]
    foreach {pattern replacement} $args {
        if {![regsub -line $pattern $text $replacement text]} {
            error "[file tail $source] has no line matching $pattern"
        }
    }
    return [write_text $path $text]
}

# The wellsizer command in a child process: {status output}
proc wellsizer {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root wellsizer wellsizer] {*}$args 2>@1} output]
    return [list $status $output]
}

proc ratio {a b} {
    return [expr {abs(double($a) / $b - 1.0)}]
}
