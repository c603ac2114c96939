namespace eval ::rocsize {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

foreach module {spec meas sizing netlist dft sweep tones bench p1db ifbw deck ngspice drive firstcut search evaluate resistors} {
    source [file join $::rocsize::home $module.tcl]
}

package provide rocsize 0.1
