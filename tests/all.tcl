package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
::tcltest::configure -testdir $here -notfile {} -tmpdir [file join $root build tests tmp] \
    -verbose {body error skip} {*}$argv

# echo of the test output, kept to pick out misses and file errors
namespace eval echo {
    variable text ""

    proc initialize {channel mode} {
        return {initialize finalize watch write}
    }

    proc finalize {channel} {}

    proc watch {channel events} {}

    proc write {channel data} {
        variable text
        set line [encoding convertfrom utf-8 $data]
        puts -nonewline stdout $line
        flush stdout
        append text $line
        return [string length $data]
    }

    namespace export *
    namespace ensemble create
}
set output [chan create write ::echo]
chan configure $output -encoding utf-8 -translation lf -buffering line
set ::tcltest::outputChannel $output

# the totals are cleared once printed, so they are copied on the way in
trace add execution ::tcltest::cleanupTests enter {apply {args {
    array set ::totals [array get ::tcltest::numTests]
}}}

set failed [::tcltest::runAllTests]
close $output

set misses [regexp -all -inline -line {^\+\+\+\+ (\S+) SKIPPED: .*\mknownMiss\M} $::echo::text]
set errors [regexp -all -inline -line {^Test file error: .*$} $::echo::text]
if {[llength $misses]} {
    puts "\nlisted misses:"
    foreach {line name} $misses {
        puts "  $name"
    }
}

# a test file that stops in an error counts as a failure of its own
set failures [expr {$totals(Failed) + [llength $errors]}]
set closing "$totals(Passed) passed, $failures failed"
if {$totals(Skipped)} {
    append closing ", $totals(Skipped) skipped"
}
puts $closing
exit [expr {$failed || $failures || $totals(Total) == 0}]
