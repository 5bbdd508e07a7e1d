# ngspice runs on the IHP SG13G2 models, one folder and one thread each

package require Tcl 8.6
package provide wellsizer::spice 0.1

namespace eval ::wellsizer::spice {
    variable jobs 2
    if {[info exists ::env(WELLSIZER_JOBS)] && [string is integer -strict $::env(WELLSIZER_JOBS)]} {
        set jobs [expr {max(1, $::env(WELLSIZER_JOBS))}]
    }
}

proc ::wellsizer::spice::fail {message} {
    return -code error -errorcode {WELLSIZER SPICE} "ngspice: $message"
}

# ngspice on PATH and the kit's models under PDK_ROOT, before any run
proc ::wellsizer::spice::ready {} {
    if {[auto_execok ngspice] eq ""} {
        fail "ngspice is not on PATH"
    }
    return [models]
}

proc ::wellsizer::spice::models {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    if {![file isdirectory [file join $folder models]]} {
        fail "the ihp-sg13g2 models are not under $::env(PDK_ROOT)"
    }
    return $folder
}

# The .lib lines and temperature of one corner of the limits file. A seed
# takes the kit's mismatch sections and draws that sample.
proc ::wellsizer::spice::corner_lines {corner {seed ""}} {
    set folder [file join [models] models]
    set end [expr {$seed eq "" ? "" : "_mismatch"}]
    set process [dict get $corner process]
    set lines {}
    lappend lines ".lib $folder/cornerMOSlv.lib mos_$process$end"
    foreach {key file} {hbt cornerHBT res cornerRES cap cornerCAP} {
        set section typ
        if {[dict exists $corner $key]} {
            set section [dict get $corner $key]
        }
        lappend lines ".lib $folder/$file.lib ${key}_$section$end"
    }
    lappend lines ".temp [dict get $corner temp]"
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    return [join $lines \n]
}

# Start one deck in its own folder; the kit's .spiceinit loads the OSDI models
proc ::wellsizer::spice::start {folder text} {
    set models [ready]
    file mkdir $folder
    file copy -force [file join $models .spiceinit] [file join $folder .spiceinit]
    set deck [file join $folder deck.sp]
    set out [open $deck w]
    puts $out $text
    close $out
    return [launch $folder [list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 ngspice -b deck.sp]]
}

# Start a command in a folder, its output and errors on one channel
proc ::wellsizer::spice::launch {folder command} {
    set here [pwd]
    cd $folder
    try {
        set channel [open |[concat $command {2>@1}] r]
    } finally {
        cd $here
    }
    fconfigure $channel -blocking 0
    return $channel
}

# Run decks, a few at a time: {name folder text ...} -> {name output ...}
proc ::wellsizer::spice::batch {runs} {
    return [pool $runs ::wellsizer::spice::start]
}

# Run commands in their folders, a few at a time, as batch runs decks:
# {name folder command ...} -> {name output ...}
proc ::wellsizer::spice::commands {runs} {
    return [pool $runs ::wellsizer::spice::launch]
}

proc ::wellsizer::spice::pool {runs starter} {
    variable jobs
    variable pending
    variable output
    variable running 0
    set queue $runs
    array unset output
    array unset pending
    set results {}
    set names {}
    while {[llength $queue] || $running} {
        while {[llength $queue] && $running < $jobs} {
            set queue [lassign $queue name folder text]
            lappend names $name
            set channel [{*}$starter $folder $text]
            set pending($channel) $name
            set output($name) ""
            incr running
            fileevent $channel readable [list ::wellsizer::spice::collect $channel]
        }
        vwait ::wellsizer::spice::running
    }
    foreach name $names {
        lappend results $name $output($name)
    }
    return $results
}

proc ::wellsizer::spice::collect {channel} {
    variable pending
    variable output
    variable running
    set name $pending($channel)
    append output($name) [read $channel]
    if {[eof $channel]} {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message options]} {
            append output($name) "\nwellsizer: ngspice exited with an error: $message"
        }
        unset pending($channel)
        incr running -1
    }
}

proc ::wellsizer::spice::run {folder text} {
    return [lindex [batch [list run $folder $text]] 1]
}

# Values printed as "name = number"; any error line or a missing name fails
proc ::wellsizer::spice::values {output wanted {where ""}} {
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*(error|.*measure.*failed|.*no such vector|wellsizer: ngspice exited)} $line]} {
            fail "$where: [string trim $line]"
        }
    }
    set found {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> name value]} {
            dict set found [string tolower $name] $value
        }
    }
    set values {}
    foreach name $wanted {
        if {![dict exists $found $name]} {
            fail "$where: no value for $name in the ngspice output"
        }
        set value [dict get $found $name]
        if {![string is double -strict $value] || [regexp -nocase {nan|inf} $value]} {
            fail "$where: $name is $value"
        }
        dict set values $name $value
    }
    return $values
}
