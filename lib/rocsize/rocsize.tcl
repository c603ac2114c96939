namespace eval ::rocsize {
    variable home [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $home]]
}

proc ::rocsize::finite {value} {
    return [expr {[string is double -strict $value] && $value > -Inf && $value < Inf}]
}

# Replace a file through a temporary one, so that a failed write leaves the
# old file. A folder is refused, because a rename onto it moves the file in.
proc ::rocsize::replace {path text module} {
    if {[file isdirectory $path]} {
        error "$module: $path is a folder"
    }
    set temporary $path.tmp[pid]
    try {
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } on error {message options} {
        catch {close $channel}
        catch {file delete $temporary}
        return -options $options $message
    }
    return $path
}

foreach module {spec meas sizing netlist dft sweep tones bench p1db ifbw ports deck ngspice drive firstcut search evaluate resistors floorplan datasheet model} {
    source [file join $::rocsize::home $module.tcl]
}

package provide rocsize 0.1
