# Reader for the specification's limits file (a small TOML subset)

package require Tcl 8.6
package provide wellsizer::limits 0.1

namespace eval ::wellsizer::limits {
    namespace export read kit_root corner spec bound hot cold

    variable supported ihp-sg13g2

    # Known keys and their types
    variable keys {
        top {
            kind string kit string
        }
        corner {
            name string process string vdd number temp number
            res string cap string hbt string
        }
        spec {
            name string figure string min number max number unit string
            about string samples integer stretch boolean
        }
    }

    variable required {
        top {kind kit}
        corner {name process vdd temp}
        spec {name figure}
    }

    # Allowed corner settings
    variable choices {
        process {tt ss ff sf fs}
        res {typ bcs wcs}
        cap {typ bcs wcs}
        hbt {typ bcs wcs}
    }
}

proc ::wellsizer::limits::fail {message} {
    return -code error -errorcode {WELLSIZER LIMITS} "limits: $message"
}

proc ::wellsizer::limits::read {path} {
    variable supported

    # Load the text
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    if {[catch {open $path r} channel]} {
        fail "$path: cannot open ($channel)"
    }
    fconfigure $channel -encoding utf-8
    set text [::read $channel]
    close $channel

    # Parse line by line into tables
    set tables {}
    set section top
    set start 0
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set where $path:$number
        set body [string trim $line " \t\r"]
        if {$body eq "" || [string index $body 0] eq "#"} {
            continue
        }
        if {[string index $body 0] eq "\["} {
            lappend tables [list $section $start $values]
            set section [header $where $body]
            set start $number
            set values {}
            continue
        }
        lassign [assignment $where $section $body] key value
        if {[dict exists $values $key]} {
            fail "$where: duplicate key \"$key\" in [describe $section]"
        }
        dict set values $key $value
    }
    lappend tables [list $section $start $values]

    # Top-level keys
    set top [lindex $tables 0 2]
    foreach key {kind kit} {
        if {![dict exists $top $key]} {
            fail "$path: no $key given"
        }
    }
    set kit [dict get $top kit]
    if {$kit ne $supported} {
        fail "$path: kit \"$kit\" is not supported (wellsizer sizes for $supported)"
    }

    # Corners and spec rows
    set limits [dict create file $path kind [dict get $top kind] kit $kit \
        corners {} specs {}]
    set seen {}
    foreach table [lrange $tables 1 end] {
        lassign $table section start values
        check $path:$start $section $values
        set name [dict get $values name]
        if {[dict exists $seen $section $name]} {
            fail "$path:$start: [describe $section] \"$name\" repeats the one at\
                line [dict get $seen $section $name]"
        }
        dict set seen $section $name $start
        dict lappend limits ${section}s $values
    }
    return $limits
}

proc ::wellsizer::limits::describe {section} {
    switch -- $section {
        top {return "the top level"}
        corner {return corner}
        spec {return "spec row"}
    }
}

proc ::wellsizer::limits::header {where body} {
    if {![regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\](.*)$} $body -> name rest]} {
        fail "$where: only \[\[corner\]\] and \[\[spec\]\] tables are allowed, not $body"
    }
    if {$name ni {corner spec}} {
        fail "$where: unknown table \[\[$name\]\]"
    }
    if {![regexp {^[ \t]*(#.*)?$} $rest]} {
        fail "$where: unexpected text after \[\[$name\]\]"
    }
    return $name
}

proc ::wellsizer::limits::assignment {where section body} {
    variable keys
    variable choices

    if {![regexp {^([A-Za-z0-9_-]+)[ \t]*=[ \t]*(.*)$} $body -> key text]} {
        fail "$where: expected a bare key, \"=\" and a value"
    }
    if {![dict exists $keys $section $key]} {
        fail "$where: unknown key \"$key\" in [describe $section]"
    }

    lassign [value $where $text] type value rest
    if {![regexp {^[ \t]*(#.*)?$} $rest]} {
        fail "$where: unexpected text after the value of $key"
    }

    # Type and range
    set wanted [dict get $keys $section $key]
    switch -- $wanted {
        number {
            set fits [expr {$type in {integer float}}]
        }
        default {
            set fits [expr {$type eq $wanted}]
        }
    }
    if {!$fits} {
        fail "$where: $key must be a $wanted, not a $type"
    }
    if {$type eq "string" && $value eq ""} {
        fail "$where: $key is empty"
    }
    if {$section eq "corner" && [dict exists $choices $key]
            && $value ni [dict get $choices $key]} {
        fail "$where: $key \"$value\" is not one of [join [dict get $choices $key] {, }]"
    }
    if {$section eq "corner" && $key eq "vdd" && $value <= 0} {
        fail "$where: vdd must be positive"
    }
    if {$key eq "samples" && $value < 1} {
        fail "$where: samples must be at least 1"
    }
    return [list $key $value]
}

proc ::wellsizer::limits::value {where text} {
    switch -- [string index $text 0] {
        {"} {
            return [quoted $where $text]
        }
        {[} {
            fail "$where: inline arrays are not allowed"
        }
        "\{" {
            fail "$where: inline tables are not allowed"
        }
        "" - "#" {
            fail "$where: missing value"
        }
    }

    regexp {^[^ \t#]*} $text word
    set rest [string range $text [string length $word] end]
    if {$word in {true false}} {
        return [list boolean [expr {$word eq "true"}] $rest]
    }
    if {[regexp {^[+-]?(0|[1-9][0-9]*)$} $word]} {
        return [list integer $word $rest]
    }
    if {[regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]+)?([eE][+-]?[0-9]+)?$} $word]} {
        return [list float $word $rest]
    }
    fail "$where: value \"$word\" is not a string, number or boolean"
}

proc ::wellsizer::limits::quoted {where text} {
    set result ""
    set index 1
    set length [string length $text]
    while {$index < $length} {
        set char [string index $text $index]
        incr index
        if {$char eq "\""} {
            return [list string $result [string range $text $index end]]
        }
        if {$char ne "\\"} {
            append result $char
            continue
        }
        if {$index >= $length} {
            break
        }
        set escape [string index $text $index]
        incr index
        switch -- $escape {
            {"} {append result "\""}
            "\\" {append result "\\"}
            n {append result "\n"}
            t {append result "\t"}
            default {
                fail "$where: unsupported escape \\$escape in string"
            }
        }
    }
    fail "$where: unterminated string"
}

proc ::wellsizer::limits::check {where section values} {
    variable required

    if {![dict exists $values name]} {
        fail "$where: [describe $section] has no name"
    }
    set label "[describe $section] \"[dict get $values name]\""
    foreach key [dict get $required $section] {
        if {![dict exists $values $key]} {
            fail "$where: $label has no $key"
        }
    }
    if {$section ne "spec"} {
        return
    }

    # Bounds
    set hasMin [dict exists $values min]
    set hasMax [dict exists $values max]
    if {!$hasMin && !$hasMax} {
        fail "$where: $label has no bound (min or max)"
    }
    if {$hasMin && $hasMax && [dict get $values min] > [dict get $values max]} {
        fail "$where: $label has min [dict get $values min] greater than\
            max [dict get $values max]"
    }
}

proc ::wellsizer::limits::kit_root {limits} {
    set path [dict get $limits file]
    set kit [dict get $limits kit]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "$path: PDK_ROOT is not set, so the $kit PDK cannot be found"
    }
    set root [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $root]} {
        fail "$path: PDK directory $root does not exist"
    }
    return $root
}

# Lookups

proc ::wellsizer::limits::corner {limits name} {
    foreach row [dict get $limits corners] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "[dict get $limits file]: no corner \"$name\""
}

proc ::wellsizer::limits::spec {limits name} {
    foreach row [dict get $limits specs] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    fail "[dict get $limits file]: no spec row \"$name\""
}

proc ::wellsizer::limits::bound {limits name which} {
    if {$which ni {min max}} {
        fail "[dict get $limits file]: bound must be min or max, not \"$which\""
    }
    set row [spec $limits $name]
    if {![dict exists $row $which]} {
        fail "[dict get $limits file]: spec row \"$name\" has no $which"
    }
    return [dict get $row $which]
}

proc ::wellsizer::limits::hot {limits} {
    return [extreme $limits >]
}

proc ::wellsizer::limits::cold {limits} {
    return [extreme $limits <]
}

# Strict comparison keeps the first corner on a tie.
proc ::wellsizer::limits::extreme {limits order} {
    set best {}
    foreach row [dict get $limits corners] {
        if {$best eq "" || [::tcl::mathop::$order [dict get $row temp] [dict get $best temp]]} {
            set best $row
        }
    }
    if {$best eq ""} {
        fail "[dict get $limits file]: no corners"
    }
    return $best
}
