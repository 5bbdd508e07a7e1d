# Run folders and files written whole

package require Tcl 8.6
package provide wellsizer::work 0.1

namespace eval ::wellsizer::work {}

proc ::wellsizer::work::fail {message} {
    return -code error -errorcode {WELLSIZER WORK} "work: $message"
}

# A new folder under parent that no other run uses. file tempfile claims its
# name exclusively, and the folder takes that name with .run added.
proc ::wellsizer::work::folder {parent prefix} {
    try {
        file mkdir $parent
        close [file tempfile claim [file join [file normalize $parent] $prefix-]]
    } on error {message options} {
        fail "cannot make a run folder in $parent ([reason $message $options])"
    }
    set folder $claim.run
    if {[file exists $folder]} {
        fail "the run folder $folder exists already"
    }
    try {
        file mkdir $folder
    } on error {message options} {
        fail "cannot make the run folder $folder ([reason $message $options])"
    }
    return $folder
}

# Write through a temporary file beside the target and a rename, so a reader
# never sees half a file
proc ::wellsizer::work::write {path text} {
    try {
        file mkdir [file dirname $path]
        set channel [file tempfile temporary [file join [file dirname [file normalize $path]] .[file tail $path]-]]
        puts -nonewline $channel $text
        close $channel
        unset channel
        file attributes $temporary -permissions 0644
        file rename -force $temporary $path
    } on error {message options} {
        # a full disk fails the puts or the close, and the temporary file
        # must not stay behind
        if {[info exists channel]} {
            catch {close $channel}
        }
        if {[info exists temporary]} {
            catch {file delete $temporary}
        }
        fail "cannot write $path ([reason $message $options])"
    }
}

# The system's own words for a failed file operation, without Tcl's prefix
proc ::wellsizer::work::reason {message options} {
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "POSIX" && [llength $code] >= 3} {
        return [lindex $code 2]
    }
    return $message
}

proc ::wellsizer::work::text {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}
