package require tcltest 2.5
namespace import ::tcltest::*
::tcltest::configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rocsize

set cases [file join $root tests cases]

# progress lines on stderr would count as a test file error
set ::rocsize::ngspice::progress ""

# fresh folder under build/tests
proc scratch {args} {
    set folder [file join $::root build tests {*}$args]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
