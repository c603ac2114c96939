namespace eval ::rocsize {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

foreach module {sizing netlist dft bench ngspice resistors} {
    source [file join $::rocsize::home $module.tcl]
}

package provide rocsize 0.1
