# Magic procedures for the oscillator core's own extraction, called by pulsegen_core_pex.tcl

proc read_layout {gds_file cell} {
    drc off
    gds readonly true
    gds read $gds_file
    if {[cellname list exists $cell] eq 0} {
        error "$gds_file holds no cell $cell"
    }
}

proc nodes_in {x1 y1 x2 y2 layers} {
    box $x1 $y1 $x2 $y2
    select clear
    select area $layers
    if {[lindex [what -list] 0] eq ""} {
        return {}
    }
    return [lsort -unique [getnode]]
}

proc one_node {x y layers what} {
    set found [nodes_in [expr {$x - 0.005}] [expr {$y - 0.005}] [expr {$x + 0.005}] [expr {$y + 0.005}] $layers]
    if {[llength $found] != 1} {
        error "$what at ($x, $y) lies on [llength $found] nets of $layers: $found"
    }
    return [lindex $found 0]
}

proc extract_to {netlist} {
    select top cell
    extract do local
    extract no resistance
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice -o $netlist
}

# inductor pins
# The kit's inductor PCells draw their pins across y = -1 um to 1 um, with
# LA and LB on TopMetal1 left and right of the centre and LC on TopMetal2.
# We label them in the inductor's own cell, so that the top cell can find
# them through the instance.
proc label_inductor_pins {cell} {
    load $cell
    set pins {}
    foreach {name layer x1 x2} {LA m6 -1000 0 LB m6 0 1000 LC m7 -1000 1000} {
        box $x1 -1 $x2 1
        select clear
        select area $layer
        if {[lindex [what -list] 0] eq ""} {
            error "the inductor $cell has no $layer pin for $name"
        }
        set rect [select bbox]
        box {*}$rect
        label $name c $layer
        lappend pins $name $layer $rect
    }
    return $pins
}

proc inductor_parameters {cell} {
    load $cell
    select top cell
    select area labels
    foreach entry [lindex [what -list] 1] {
        set text [lindex $entry 0]
        if {[string match *width=* $text]} {
            return [string trim [regsub -all {\s+} $text " "]]
        }
    }
    return ""
}

# core without the inductor
proc extract_core {gds_file cell work_dir} {
    read_layout $gds_file $cell
    cd $work_dir
    set facts {}

    # the one inductor
    set inductors {}
    foreach definition [cellname list allcells] {
        if {[regexp {^inductor} $definition]} {
            # KLayout's context cell refers to every PCell that it wrote.
            set parents [lsearch -all -inline -not -exact [cellname list parents $definition] {$$$CONTEXT_INFO$$$}]
            if {$parents ne $cell} {
                error "the inductor cell $definition is placed in $parents, not only in $cell"
            }
            lappend inductors $definition
        }
    }
    load $cell
    select top cell
    set found {}
    foreach use [instance list children] {
        select top cell
        select cell $use
        if {[cellname list self] in $inductors} {
            lappend found $use [cellname list self]
        }
    }
    if {[llength $found] != 2} {
        error "$cell must place exactly one inductor, and places [expr {[llength $found] / 2}]"
    }
    lassign $found use definition
    lappend facts [list inductor $use $definition [inductor_parameters $definition]]

    # pins in the top cell's coordinates
    set pins [label_inductor_pins $definition]
    load $cell
    set placed {}
    foreach {name layer rect} $pins {
        # findlabel leaves the box as it was when it finds nothing.
        box 0 0 0 0
        findlabel $use/$name
        lassign [box values] x1 y1 x2 y2
        lassign $rect u1 v1 u2 v2
        if {$x2 == $x1 || abs(($x2 - $x1) * ($y2 - $y1) - ($u2 - $u1) * ($v2 - $v1)) > 1e-6} {
            error "the inductor's pin $name was not found in $cell"
        }
        lappend placed $name $layer [list $x1 $y1 $x2 $y2]
    }

    # flatten without the inductor
    select top cell
    select cell $use
    delete
    select top cell
    flatten -dotoplabels ${cell}_flat
    load ${cell}_flat
    set unit [cif scale out]

    # The top cell's wires may end at the edge of a pin. Painting each pin
    # back keeps them joined to whatever they reached.
    foreach {name layer rect} $placed {
        box {*}$rect
        paint $layer
    }
    foreach {name layer rect} $placed {
        lassign $rect x1 y1 x2 y2
        set net [one_node [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}] all$layer "the pin $name"]
        lappend facts [list pin $name $net]
    }

    # emitters
    # Magic keeps each npn13G2 emitter window (gec) as a node of its own,
    # joined to no metal. We list every window with its base region and the
    # Metal1 net over it, so that the netlist can count the emitters of each
    # device and connect them.
    select top cell
    lassign [box values] left bottom right top
    foreach window [nodes_in $left $bottom $right $top gec] {
        if {![regexp {^[a-z0-9]+_(n?[0-9]+)_(n?[0-9]+)#$} $window -> x y]} {
            error "cannot place the emitter window $window"
        }
        set x [expr {([string map {n -} $x] + 1) * $unit}]
        set y [expr {([string map {n -} $y] + 1) * $unit}]
        box $x $y $x $y
        select clear
        select region npn
        if {[lindex [what -list] 0] eq ""} {
            error "the emitter window $window lies in no npn13G2 base"
        }
        set base [select bbox]
        set net [one_node $x $y allm1 "the emitter window $window"]
        lappend facts [list emitter $window $base $net]
    }

    extract_to core.spice
    set file [open layout.txt w]
    puts $file [join $facts \n]
    close $file
}

# inductor alone
# Magic sees the spiral as one conductor from LA through LC to LB. We cut
# it where the centre tap meets the outer turn, so that each half winding
# and the tap lead become nets of their own.
proc extract_spiral {gds_file cell work_dir} {
    read_layout $gds_file $cell
    cd $work_dir
    set pins [label_inductor_pins $cell]
    load $cell

    # cut at the centre tap
    lassign [lindex $pins 8] x1 y1 x2 y2
    set middle [expr {($x1 + $x2) / 2}]
    box $middle 0 $middle 0
    select clear
    select chunk m7
    lassign [select bbox] left bottom right top
    set width [expr {$right - $left}]
    if {abs($width - ($x2 - $x1)) > 1e-6} {
        error "the centre tap of $cell is not drawn as a straight lead"
    }
    set joint [expr {$top - $width}]
    box $left [expr {$joint - 0.01}] $right $joint
    erase m7
    box [expr {$middle - 0.005}] $joint [expr {$middle + 0.005}] $top
    erase m7

    extract_to spiral.spice
}
