source [file join [file dirname [file normalize [info script]]] support.tcl]

set conv [file join $root benches conv.sp]
set leak [file join $cases tone_leak.spice]
set path $env(PATH)

# run with the stand-in ngspice of tests/cases/fake in the given mode
proc fake {mode folder} {
    set ::env(PATH) [file join $::cases fake]:$::path
    set ::env(ROCSIZE_FAKE) $mode
    try {
        ::rocsize::ngspice::run $::conv $::leak $folder
    } finally {
        set ::env(PATH) $::path
        unset ::env(ROCSIZE_FAKE)
    }
}

test ngspice-1.1 {a run returns its log and leaves the bench's files} -body {
    set folder [scratch ngspice clean]
    set log [::rocsize::ngspice::run $conv $leak $folder]
    list [file tail $log] [file exists [file join $folder conv.dat]] \
        [file exists [file join $folder conv.stim]]
} -result {run.log 1 1}

test ngspice-1.2 {the deck is the title, the netlist, the circuit, the control section and one .end} -body {
    set folder [scratch ngspice clean]
    ::rocsize::ngspice::run $conv $leak $folder
    set lines [split [string trim [contents [file join $folder run.sp]]] \n]
    set bench [split [string trim [contents $conv]] \n]
    set open [lsearch -exact $bench .control]
    set close [lsearch -exact $bench .endc]
    list [expr {[lindex $lines 0] eq [lindex $bench 0]}] [lindex $lines 1] \
        [expr {[lrange $lines 2 end] eq [list {*}[lrange $bench 1 [expr {$open - 1}]] \
            .control "setseed 1" reset "stop after 60000" {*}[lrange $bench [expr {$open + 1}] [expr {$close - 1}]] \
            "echo done > rocsize.done" .endc .end]}]
} -result [list 1 ".include $leak" 1]

test ngspice-1.2a {a relative include of the bench is read in place, and the trailer follows the circuit} -body {
    set folder [scratch ngspice choke]
    ::rocsize::ngspice::run [file join $root benches conv_choke.sp] $leak $folder "" {{.param lif=1n}}
    set lines [split [string trim [contents [file join $folder run.sp]]] \n]
    set open [lsearch -exact $lines .control]
    list [lsearch -all -regexp $lines {^\.include}] [lrange $lines [expr {$open - 2}] $open] \
        [llength [lsearch -all -exact $lines .control]] [lindex $lines end]
} -result {1 {{.param lif=100n} {.param lif=1n} .control} 1 .end}

test ngspice-1.3 {ngspice runs on one thread} -body {
    set folder [scratch ngspice clean]
    ::rocsize::ngspice::run $conv $leak $folder
    contents [file join $folder .spiceinit]
} -result "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"

test ngspice-1.4 {the model library line follows the title} -body {
    set folder [scratch ngspice nokit]
    set line ".lib [file join $env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice] tt"
    catch {::rocsize::ngspice::run $conv $leak $folder [list $line]}
    lindex [split [contents [file join $folder run.sp]] \n] 1
} -result ".lib [file join $env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice] tt"

set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]

test ngspice-1.5 {a corner with typical resistors and capacitors is the .lib line alone} -body {
    list [::rocsize::ngspice::library tt] [::rocsize::ngspice::library tt nom nom]
} -result [list [list ".lib [file join $combined sky130.lib.spice] tt"] \
    [list ".lib [file join $combined sky130.lib.spice] tt"]]

test ngspice-1.5a {resistors and capacitors low follow the .lib section} -body {
    ::rocsize::ngspice::library ss low low
} -result [list ".lib [file join $combined sky130.lib.spice] ss" \
    ".include [file join $combined continuous parameters_res_low.spice]" \
    ".include [file join $combined continuous parameters_cap_low.spice]"]

test ngspice-1.5b {resistors and capacitors are set apart} -body {
    list [::rocsize::ngspice::library ff "" high] [::rocsize::ngspice::library ff high ""]
} -result [list [list ".lib [file join $combined sky130.lib.spice] ff" \
        ".include [file join $combined continuous parameters_cap_high.spice]"] \
    [list ".lib [file join $combined sky130.lib.spice] ff" \
        ".include [file join $combined continuous parameters_res_high.spice]"]]

test ngspice-1.5c {the corner lines sit between the title and the netlist} -body {
    set folder [scratch ngspice corner]
    ::rocsize::ngspice::run $conv $leak $folder [::rocsize::ngspice::library ss low low]
    lrange [split [contents [file join $folder run.sp]] \n] 1 4
} -result [list ".lib [file join $combined sky130.lib.spice] ss" \
    ".include [file join $combined continuous parameters_res_low.spice]" \
    ".include [file join $combined continuous parameters_cap_low.spice]" \
    ".include $leak"]

test ngspice-1.6 {a kit that is not installed has no library line} -body {
    ::rocsize::ngspice::library tt "" "" nokit
} -returnCodes error -match glob -result {ngspice: no model library */nokit/libs.tech/combined/sky130.lib.spice}

test ngspice-1.7 {a resistor corner that the kit lacks fails} -body {
    ::rocsize::ngspice::library ss lo low
} -returnCodes error -result {ngspice: res corner lo is not low, high or nom}

test ngspice-1.8 {a capacitor corner that the kit lacks fails} -body {
    ::rocsize::ngspice::library ss low typical
} -returnCodes error -result {ngspice: cap corner typical is not low, high or nom}

# failed runs

test ngspice-2.1 {a library that is not there fails the run} -body {
    set line ".lib [file join $env(PDK_ROOT) nokit libs.tech combined sky130.lib.spice] tt"
    ::rocsize::ngspice::run $conv $leak [scratch ngspice nokit] [list $line]
} -returnCodes error -match glob -result "ngspice: $conv failed: Error: Could not find library file *nokit*"

test ngspice-2.2 {a netlist that uses an undefined cell fails} -body {
    ::rocsize::ngspice::run $conv [file join $cases unknown_cell.spice] [scratch ngspice unknown]
} -returnCodes error -match glob -result "ngspice: $conv failed: Error: unknown subckt*"

test ngspice-2.3 {an error line fails a run that exits 0} -body {
    ::rocsize::ngspice::run [file join $cases no_vector.sp] $leak [scratch ngspice no_vector]
} -returnCodes error -match glob -result {ngspice: *no_vector.sp failed: Error: no such vector missing*}

test ngspice-2.4 {a missing netlist fails before ngspice starts} -body {
    ::rocsize::ngspice::run $conv [file join $cases no_such.spice] [scratch ngspice no_netlist]
} -returnCodes error -match glob -result {ngspice: cannot read *no_such.spice}

test ngspice-2.5 {a machine without ngspice fails the run} -body {
    set env(PATH) [scratch ngspice empty_path]
    try {
        ::rocsize::ngspice::run $conv $leak [scratch ngspice no_tool]
    } finally {
        set env(PATH) $path
    }
} -returnCodes error -match glob -result "ngspice: $conv failed: couldn't execute ngspice, see *"

test ngspice-2.6 {a non-zero exit fails the run} -body {
    fake crash [scratch ngspice crash]
} -returnCodes error -match glob -result "ngspice: $conv failed: ngspice exited with status 3, see *"

test ngspice-2.7 {too small a timestep fails a run that exits 0} -body {
    fake timestep [scratch ngspice timestep]
} -returnCodes error -match glob -result "ngspice: $conv failed: doAnalyses: TRAN:  Timestep too small*"

test ngspice-2.8 {an aborted analysis fails a run that exits 0} -body {
    fake aborted [scratch ngspice aborted]
} -returnCodes error -match glob -result "ngspice: $conv failed: tran simulation(s) aborted*"

test ngspice-2.9 {a transient past its count of time points is stopped and fails the run} -setup {
    set count $::rocsize::deck::time_points
    set ::rocsize::deck::time_points 100
} -body {
    set folder [scratch ngspice hung]
    ::rocsize::deck::fill $conv $leak {process tt temp 27 vdd 1.8} $folder
    ::rocsize::ngspice::batch [list [list $folder conv]] 1
} -cleanup {
    set ::rocsize::deck::time_points $count
} -returnCodes error -match glob -result "ngspice: conv failed: an analysis passed 100 time points and was stopped as hung, see *"

test ngspice-2.9a {a transient of exactly its count of time points passes, and fails with one point less} -setup {
    set count $::rocsize::deck::time_points
} -body {
    set folder [scratch ngspice count]
    ::rocsize::deck::fill $conv $leak {process tt temp 27 vdd 1.8} $folder
    ::rocsize::ngspice::batch [list [list $folder conv]] 1
    set points [expr {[llength [split [string trim [contents [file join $folder conv.dat]]] \n]] - 1}]
    set result {}
    foreach limit [list $points [expr {$points - 1}]] {
        set ::rocsize::deck::time_points $limit
        ::rocsize::deck::fill $conv $leak {process tt temp 27 vdd 1.8} $folder
        lappend result [catch {::rocsize::ngspice::batch [list [list $folder conv]] 1}]
    }
    set result
} -cleanup {
    set ::rocsize::deck::time_points $count
} -result {0 1}

# Listed miss: the count of time points covers stored points only, and no
# limit in seconds is left, so a run that stalls before it stores one (the
# stand-in sleeps) holds the batch. The child tclsh is bounded here alone.
test ngspice-2.9b {a run that stalls before its first stored point fails} -constraints knownMiss -body {
    set folder [scratch ngspice stall]
    set script [file join $folder stall.tcl]
    write_file $script [join [list \
        [list lappend auto_path [file join $::root lib]] \
        {package require rocsize} \
        {set ::rocsize::ngspice::progress ""} \
        [list ::rocsize::deck::fill $::conv $::leak {process tt temp 27 vdd 1.8} [file join $folder run]] \
        [list catch [list ::rocsize::ngspice::batch [list [list [file join $folder run] conv]] 1] message] \
        {puts $message}] \n]
    set env(PATH) [file join $cases fake]:$path
    set env(ROCSIZE_FAKE) stall
    try {
        set status [catch {exec timeout 20 tclsh $script} output]
    } finally {
        set env(PATH) $path
        unset env(ROCSIZE_FAKE)
    }
    string match "*failed*" $output
} -result 1

# several runs

# folders with a stand-in deck each, the named ones failing, and each
# sleeping for its entry in sleeps or a second
proc decks {name count {failing {}} {sleeps {}}} {
    set jobs {}
    for {set index 1} {$index <= $count} {incr index} {
        set folder [scratch ngspice $name $index]
        set text [expr {$index in $failing ? "FAIL\n" : "* run $index\n"}]
        if {[llength $sleeps] >= $index} {
            append text "* sleep [lindex $sleeps [expr {$index - 1}]]\n"
        }
        write_file [file join $folder run.sp] $text
        lappend jobs [list $folder "deck $index"]
    }
    return $jobs
}

proc stamp {job name} {
    string trim [contents [file join [lindex $job 0] $name]]
}

proc batch {jobs args} {
    set ::env(PATH) [file join $::cases fake]:$::path
    set ::env(ROCSIZE_FAKE) deck
    try {
        ::rocsize::ngspice::batch $jobs {*}$args
    } finally {
        set ::env(PATH) $::path
        unset ::env(ROCSIZE_FAKE)
    }
}

# greatest number of runs alive at once, from their start and end stamps
proc overlap {jobs} {
    set events {}
    foreach job $jobs {
        set folder [lindex $job 0]
        lappend events [list [string trim [contents [file join $folder start]]] 1]
        lappend events [list [string trim [contents [file join $folder end]]] -1]
    }
    set alive 0
    set most 0
    foreach event [lsort -index 0 -integer $events] {
        incr alive [lindex $event 1]
        set most [expr {max($most, $alive)}]
    }
    return $most
}

test ngspice-3.1 {a batch returns the logs in job order} -body {
    set jobs [decks order 3]
    set logs [batch $jobs 3]
    set expected {}
    foreach job $jobs {
        lappend expected [file join [lindex $job 0] run.log]
    }
    expr {$logs eq $expected}
} -result 1

test ngspice-3.2 {no more runs than workers are alive at once} -body {
    set two [decks two 4]
    batch $two 2
    set one [decks one 3]
    batch $one 1
    list [overlap $two] [overlap $one]
} -result {2 1}

test ngspice-3.3 {the workers do run side by side} -body {
    set jobs [decks side 3]
    batch $jobs 3
    overlap $jobs
} -result 3

test ngspice-3.4 {a failed run is named, and the others still run} -body {
    set jobs [decks failing 3 2]
    set status [catch {batch $jobs 2} message]
    list $status [string match "ngspice: deck 2 failed: ngspice exited with status 3, see *2/run.log" $message] \
        [file exists [file join [lindex $jobs 0 0] end]] [file exists [file join [lindex $jobs 2 0] end]]
} -result {1 1 1 1}

test ngspice-3.5 {the first failure in job order is raised with a count of the rest} -body {
    set jobs [decks failing_two 3 {3 1}]
    catch {batch $jobs 2} message
    list [string match "ngspice: deck 1 failed:*" $message] [string match "*(and 1 more failed runs)" $message]
} -result {1 1}

test ngspice-3.6 {a worker count that is not a whole number from 1 fails} -body {
    set jobs [decks count 1]
    list [catch {batch $jobs 0} first] $first [catch {batch $jobs two} second] $second
} -result {1 {ngspice: the worker count must be a whole number from 1: 0} 1 {ngspice: the worker count must be a whole number from 1: two}}

test ngspice-3.7 {a job without a deck fails before any run starts} -body {
    set jobs [decks missing 2]
    file delete [file join [lindex $jobs 1 0] run.sp]
    list [catch {batch $jobs 2} message] [string match "ngspice: deck 2: no deck *run.sp" $message] \
        [file exists [file join [lindex $jobs 0 0] start]]
} -result {1 1 0}

test ngspice-3.7a {a long run does not hold back the other worker} -body {
    set jobs [decks long 4 {} {4 1 1 1}]
    batch $jobs 2
    list [expr {[stamp [lindex $jobs 2] start] < [stamp [lindex $jobs 0] end]}] \
        [expr {[stamp [lindex $jobs 3] start] < [stamp [lindex $jobs 0] end]}]
} -result {1 1}

test ngspice-3.7b {a run that does not mark its end fails} -body {
    set jobs [decks unmarked 1]
    set ::env(PATH) [file join $::cases fake]:$::path
    set ::env(ROCSIZE_FAKE) crash_silent
    try {
        set status [catch {::rocsize::ngspice::batch $jobs 1} message]
    } finally {
        set ::env(PATH) $::path
        unset ::env(ROCSIZE_FAKE)
    }
    list $status [string match "ngspice: deck 1 failed: the run did not reach the end of 1, see *" $message]
} -result {1 1}

test ngspice-3.7c {a progress channel that fails does not stall the batch, and fails it} -setup {
    set capture [file join [scratch ngspice closed_out] progress]
    set channel [open $capture w]
    close $channel
    set ::rocsize::ngspice::progress $channel
    set ::rocsize::ngspice::quiet_for 0
} -body {
    set jobs [decks closed 2]
    set status [catch {batch $jobs 2} message]
    list $status [string match "ngspice: progress output failed: *" $message] \
        [file exists [file join [lindex $jobs 1 0] rocsize.done]]
} -cleanup {
    set ::rocsize::ngspice::progress ""
    set ::rocsize::ngspice::quiet_for 5
} -result {1 1 1}

test ngspice-3.8 {an empty batch runs nothing} -body {
    batch {} 2
} -result {}

test ngspice-3.9 {runs past the quiet time print a line each, and the ticker reports} -setup {
    set capture [file join [scratch ngspice progress_out] progress]
    set channel [open $capture w]
    set ::rocsize::ngspice::progress $channel
    set ::rocsize::ngspice::quiet_for 0.5
    set every $::rocsize::ngspice::report_every
    set ::rocsize::ngspice::report_every 1
} -body {
    batch [decks progress 3] 1
    close $channel
    set lines [split [string trim [contents $capture]] \n]
    list [llength [lsearch -all -regexp $lines {^ngspice: deck \d done in \d+ s \(\d of 3\)$}]] \
        [expr {[llength [lsearch -all -regexp $lines {^ngspice: \d of 3 runs done, \d running, \d+ s$}]] >= 1}]
} -cleanup {
    set ::rocsize::ngspice::progress ""
    set ::rocsize::ngspice::quiet_for 5
    set ::rocsize::ngspice::report_every $every
} -result {3 1}

cleanupTests
