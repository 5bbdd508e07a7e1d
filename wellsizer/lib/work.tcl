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
    file mkdir $parent
    close [file tempfile claim [file join [file normalize $parent] $prefix-]]
    set folder $claim.run
    if {[file exists $folder]} {
        fail "the run folder $folder exists already"
    }
    file mkdir $folder
    return $folder
}

# Write through a temporary file beside the target and a rename, so a reader
# never sees half a file
proc ::wellsizer::work::write {path text} {
    file mkdir [file dirname $path]
    set channel [file tempfile temporary [file join [file dirname [file normalize $path]] .[file tail $path]-]]
    puts -nonewline $channel $text
    close $channel
    file attributes $temporary -permissions 0644
    file rename -force $temporary $path
}

proc ::wellsizer::work::text {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}
