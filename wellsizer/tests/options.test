# wellsizer refuses a bad option before it simulates or writes anything

package require tcltest 2.5
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] common.tcl]

set work [file join $root build tests options]
set superuser [expr {[exec id -u] == 0}]

# A run killed inside a test can leave an immutable folder behind
if {$superuser} {
    foreach folder [glob -nocomplain -types d -directory $work * */*] {
        exec chattr -i $folder
    }
}
file delete -force $work

# Size runs go with a PATH that holds only env. A run that misses its
# refusal then stops at the ngspice check instead of sizing for many minutes.
set nopath [file join $work nopath]
file mkdir $nopath
file link -symbolic [file join $nopath env] [auto_execok env]

proc without_ngspice {args} {
    set status [catch {exec env PATH=$::nopath [info nameofexecutable] [file join $::root wellsizer wellsizer] {*}$args 2>@1} output]
    return [whole $status $output]
}

proc views {args} {
    whole {*}[wellsizer views pulsegen {*}$args]
}

# The tool's output without the line that exec adds when it exits with 1
proc whole {status output} {
    regsub {\nchild process exited abnormally$} $output {} output
    return [list $status $output]
}

# An empty folder of its own for each test
proc scratch {name} {
    set folder [file join $::work $name]
    file mkdir $folder
    return $folder
}

# Root writes into a mode 0555 folder, so for root the folder is made
# immutable instead
proc lock {folder} {
    if {$::superuser} {
        exec chattr +i $folder
    } else {
        file attributes $folder -permissions 0555
    }
}

proc unlock {folder} {
    if {$::superuser} {
        exec chattr -i $folder
    } else {
        file attributes $folder -permissions 0755
    }
}

# Every name in a folder, hidden ones too
proc contents {folder} {
    lsort [lmap name [glob -nocomplain -tails -directory $folder * .*] {
        if {$name in {. ..}} continue
        set name
    }]
}

# A marker in place of two of the views
set markers {pulsegen_core.sch pulsegen_spike.sch}

proc mark {folder} {
    foreach name $::markers {
        write_text [file join $folder $name] marker
    }
}

proc marked {folder} {
    expr {[contents $folder] eq [lsort $::markers]
        && [lsearch -exact -not [lmap name $::markers {read_text [file join $folder $name]}] marker] < 0}
}

# size

test options-1.1 {an explicitly empty -cells is refused with the block's cells} -body {
    set folder [scratch empty_cells]
    file mkdir [file join $folder out]
    lassign [without_ngspice size pulsegen -cells {} -out [file join $folder out] -work [file join $folder runs]] status output
    list $status $output [contents [file join $folder out]] [contents [file join $folder runs]]
} -result {1 {wellsizer: -cells names no cell; the cells of pulsegen are pulsegen_core, pulsegen_spike, pulsegen} {} {}}

test options-2.1 {a read-only -out in size is refused before any tool is looked for} -setup {
    set folder [scratch size_out]
    file mkdir [file join $folder out]
    lock [file join $folder out]
} -body {
    lassign [without_ngspice size pulsegen -out [file join $folder out] -work [file join $folder runs]] status output
    list $status $output [contents [file join $folder out]] [contents [file join $folder runs]]
} -cleanup {
    unlock [file join $folder out]
} -result [list 1 "wellsizer: -out [file join $work size_out out] is not a writable folder" {} {}]

test options-2.2 {a read-only -work in size is refused before any tool is looked for} -setup {
    set folder [scratch size_work]
    file mkdir [file join $folder out] [file join $folder runs]
    lock [file join $folder runs]
} -body {
    lassign [without_ngspice size pulsegen -out [file join $folder out] -work [file join $folder runs]] status output
    list $status $output [contents [file join $folder out]] [contents [file join $folder runs]]
} -cleanup {
    unlock [file join $folder runs]
} -result [list 1 "wellsizer: -work [file join $work size_work runs] is not a writable folder" {} {}]

test options-2.3 {an -out to be made under a read-only folder is refused with that folder} -setup {
    set folder [scratch size_parent]
    file mkdir [file join $folder locked]
    lock [file join $folder locked]
} -body {
    lassign [without_ngspice size pulsegen -out [file join $folder locked out] -work [file join $folder runs]] status output
    list $status $output [contents [file join $folder locked]] [contents [file join $folder runs]]
} -cleanup {
    unlock [file join $folder locked]
} -result [list 1 "wellsizer: -out [file join $work size_parent locked out] cannot be made, since\
    [file join $work size_parent locked] is not a writable folder" {} {}]

# views

test options-3.1 {a read-only -out in views is refused and its files left alone} -setup {
    set folder [scratch views_out]
    file mkdir [file join $folder out]
    mark [file join $folder out]
    lock [file join $folder out]
} -body {
    lassign [views -out [file join $folder out] -build [file join $folder build] -work [file join $folder runs]] status output
    list $status $output [marked [file join $folder out]] [contents [file join $folder build]] [contents [file join $folder runs]]
} -cleanup {
    unlock [file join $folder out]
} -result [list 1 "wellsizer: -out [file join $work views_out out] is not a writable folder" 1 {} {}]

test options-3.2 {a read-only -build in views is refused before the views in -out are written} -setup {
    set folder [scratch views_build]
    file mkdir [file join $folder out] [file join $folder build]
    mark [file join $folder out]
    lock [file join $folder build]
} -body {
    lassign [views -out [file join $folder out] -build [file join $folder build] -work [file join $folder runs]] status output
    list $status $output [marked [file join $folder out]] [contents [file join $folder build]] [contents [file join $folder runs]]
} -cleanup {
    unlock [file join $folder build]
} -result [list 1 "wellsizer: -build [file join $work views_build build] is not a writable folder" 1 {} {}]

test options-3.3 {a file given as -build in views is refused} -body {
    set folder [scratch views_file]
    file mkdir [file join $folder out]
    mark [file join $folder out]
    write_text [file join $folder build] marker
    lassign [views -out [file join $folder out] -build [file join $folder build] -work [file join $folder runs]] status output
    list $status $output [marked [file join $folder out]] [read_text [file join $folder build]] [contents [file join $folder runs]]
} -result [list 1 "wellsizer: -build [file join $work views_file build] is not a folder" 1 marker {}]

# Files written whole

test options-4.1 {a write into a folder that turned read-only names the file and keeps the old one} -setup {
    set folder [scratch write]
    write_text [file join $folder views.sch] marker
    lock $folder
} -body {
    set status [catch {wellsizer::work::write [file join $folder views.sch] new} message options]
    list $status [dict get $options -errorcode] [string match "work: cannot write [file join $folder views.sch] (*)" $message] \
        [contents $folder] [read_text [file join $folder views.sch]]
} -cleanup {
    unlock $folder
} -result {1 {WELLSIZER WORK} 1 views.sch marker}

cleanupTests
