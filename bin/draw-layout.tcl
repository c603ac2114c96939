set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

proc fail {message} {
    puts stderr "draw-layout: $message"
    exit 1
}

if {[catch {
    package require rocsize
    source [file join $root lib rocsize layout.tcl]

    # the area search draws its candidates into folders of their own
    set sizing_path [file join $root design mixer.sizing.tcl]
    set build [file join $root build]
    foreach {variable name} {ROCSIZE_SIZING sizing_path ROCSIZE_BUILD build} {
        if {[info exists ::env($variable)]} {
            set $name [file normalize $::env($variable)]
        }
    }
    set sizing [::rocsize::sizing::load $sizing_path]
    file mkdir [file join $build gds]

    set drawn [::rocsize::layout::draw $sizing mixer]

    # Write before the DRC run: after a full-rule check Magic writes the
    # generated resistor cells without their implant markers.
    set gds [file join $build gds mixer.gds]
    file delete $gds
    set partial [file join $build gds mixer.partial.gds]
    gds write $partial

    # netlist for the resistor check, which runs apart from the build
    set extract [file join $build extract]
    file delete -force $extract
    file mkdir $extract
    cd $extract
    extract do local

    # Extract twice: the first extraction after a GDS write gives the
    # generated resistor cells without their devices.
    extract all
    extract all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice -o mixer.spice

    select top cell
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    set errors [drc list count total]
    if {$errors > 0} {
        foreach {why boxes} [drc listall why] {
            puts stderr "drc: $why ([llength $boxes])"
        }
        file delete $partial
        error "mixer has $errors DRC errors"
    }

    lassign [box values] x0 y0 x1 y1
    set width [expr {($x1 - $x0) / 200.0}]
    set height [expr {($y1 - $y0) / 200.0}]
    puts [format "mixer: %.2f x %.2f um, %.0f um2" $width $height [expr {$width * $height}]]

    # where the area goes
    set floorplan [::rocsize::floorplan::report [dict get $drawn parts] $width $height]
    puts $floorplan
    ::rocsize::replace [file join $build floorplan.txt] \
        "# written by bin/draw-layout.tcl from the drawn mixer; do not edit\n$floorplan\n" draw-layout

    # abstract view, every port a pin and the rest obstruction
    set lef [file join $build lef]
    file mkdir $lef
    file delete [file join $lef mixer.lef]
    set path [file join $lef mixer.lef]
    lef write $path
    if {![file exists $path]} {
        file delete $partial
        error "Magic wrote no LEF"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel "# written by Magic's lef write in bin/draw-layout.tcl from the drawn mixer; do not edit\n$text"
    close $channel

    file rename -force $partial $gds
} message]} {
    fail $message
}
quit -noprompt
