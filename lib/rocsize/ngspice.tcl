namespace eval ::rocsize::ngspice {
    namespace export run batch library outcomes spawn
    variable workers 2
    variable progress stderr
    variable quiet_for 5
    variable report_every 30
    variable settings {
        "set num_threads=1"
        "set ngbehavior=hsa"
        "set ng_nomodcheck"
    }
}

# Model lines of a corner: the .lib section of the process, then the kit's
# resistor and capacitor parameters where the corner moves them. The .lib
# sections of ss and ff load nominal resistors and capacitors, so a corner
# with res or cap low would otherwise simulate at typical values.
proc ::rocsize::ngspice::library {process {res ""} {cap ""} {kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "ngspice: PDK_ROOT is unset"
    }
    set home [file join $::env(PDK_ROOT) $kit libs.tech combined]
    set path [file join $home sky130.lib.spice]
    if {![file readable $path]} {
        error "ngspice: no model library $path"
    }
    set lines [list ".lib $path $process"]
    foreach {kind level} [list res $res cap $cap] {
        if {$level in {"" nom}} continue
        if {$level ni {low high}} {
            error "ngspice: $kind corner $level is not low, high or nom"
        }
        set parameters [file join $home continuous parameters_${kind}_$level.spice]
        if {![file readable $parameters]} {
            error "ngspice: no $kind parameters $parameters"
        }
        lappend lines ".include $parameters"
    }
    return $lines
}

# One deck with model lines and trailing circuit lines given whole, run in
# its folder. The bench's files land in the folder.
proc ::rocsize::ngspice::run {deck netlist folder {models {}} {trailer {}}} {
    foreach path [list $deck $netlist] {
        if {![file readable $path]} {
            error "ngspice: cannot read $path"
        }
    }
    ::rocsize::deck::write $deck $netlist $folder $models {{}} $trailer
    batch [list [list $folder $deck]] 1
    return [file join [file normalize $folder] run.log]
}

# Run folder/run.sp of each job, a list of {folder label} pairs, with at most
# the given number of ngspice processes at once. Every job runs to its end;
# then the first failure, in job order, is raised naming its label and log.
proc ::rocsize::ngspice::batch {jobs {count ""}} {
    set problems [lsearch -all -inline -not -exact [outcomes $jobs $count] ""]
    if {[llength $problems]} {
        set message "ngspice: [lindex $problems 0]"
        if {[llength $problems] > 1} {
            append message " (and [expr {[llength $problems] - 1}] more failed runs)"
        }
        error $message
    }
    return [lmap job $jobs {file join [file normalize [lindex $job 0]] run.log}]
}

# The same, returning for each job its failure with label and log, or an
# empty string, so that a caller can set one failed job apart.
proc ::rocsize::ngspice::outcomes {jobs {count ""}} {
    foreach job $jobs {
        if {[llength $job] != 2} {
            error "ngspice: a job is a folder and a label: $job"
        }
        set deck [file join [lindex $job 0] run.sp]
        if {![file readable $deck]} {
            error "ngspice: [lindex $job 1]: no deck $deck"
        }
    }
    set commands [lmap job $jobs {list [lindex $job 0] [lindex $job 1] {ngspice -b run.sp} run.log}]
    set problems {}
    foreach job $jobs status [spawn $commands $count] {
        lassign $job folder label
        set log [file join [file normalize $folder] run.log]
        set problem [judge $folder $status]
        lappend problems [expr {$problem eq "" ? "" : "$label $problem, see $log"}]
    }
    return $problems
}

# Run each job, a list of {folder label command log}, in its folder with its
# output in the log, at most count at once. Returns for each job its status:
# {exit code}, or {launch message} or {shell message} when it did not run.
proc ::rocsize::ngspice::spawn {jobs {count ""}} {
    variable workers
    variable report_every
    if {$count eq ""} {
        set count $workers
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ngspice: the worker count must be a whole number from 1: $count"
    }
    foreach job $jobs {
        if {[llength $job] != 4} {
            error "ngspice: a command job is a folder, a label, a command and a log: $job"
        }
    }
    if {[llength $jobs] == 0} {
        return {}
    }

    variable state
    array unset state
    set state(waiting) {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend state(waiting) $index
    }
    set state(running) 0
    set state(left) [llength $jobs]
    set state(start) [clock milliseconds]
    set state(done) 0
    set state(total) [llength $jobs]
    set state(jobs) $jobs
    set state(trouble) {}

    try {
        while {$state(running) < $count && [llength $state(waiting)]} {
            launch
        }
        after [expr {$report_every * 1000}] ::rocsize::ngspice::tick
        while {$state(left) > 0} {
            vwait ::rocsize::ngspice::state(left)
            while {$state(running) < $count && [llength $state(waiting)]} {
                launch
            }
        }
    } finally {
        after cancel ::rocsize::ngspice::tick
    }

    set statuses {}
    for {set index 0} {$index < [llength $jobs]} {incr index} {
        lappend statuses $state(status,$index)
    }
    set trouble $state(trouble)
    array unset state
    if {[llength $trouble]} {
        error "ngspice: [lindex $trouble 0]"
    }
    return $statuses
}

proc ::rocsize::ngspice::launch {} {
    variable state
    set index [lindex $state(waiting) 0]
    set state(waiting) [lrange $state(waiting) 1 end]
    lassign [lindex $state(jobs) $index] folder label command log
    set folder [file normalize $folder]

    # ngspice reads .spiceinit and writes the bench's files in its working
    # folder. The shell keeps the pipe open until the command ends and then
    # prints its exit status, so the end of the pipe is the end of the run.
    set script {cd "$1" || exit 97; log=$2; shift 2; "$@" >"$log" 2>&1; echo "status $?"}
    if {[catch {open |[list /bin/sh -c $script sh $folder $log {*}$command] r} channel]} {
        set state(status,$index) [list launch $channel]
        incr state(left) -1
        return
    }
    fconfigure $channel -blocking 0
    set state(channel,$index) $channel
    set state(output,$index) ""
    set state(begin,$index) [clock milliseconds]
    incr state(running)
    fileevent $channel readable [list ::rocsize::ngspice::finish $index]
}

proc ::rocsize::ngspice::finish {index} {
    variable state
    variable progress
    variable quiet_for
    set channel $state(channel,$index)
    append state(output,$index) [read $channel]
    if {![eof $channel]} return

    # bookkeeping first, so that a failed progress line cannot stall the batch
    try {
        fconfigure $channel -blocking 1
        if {[catch {close $channel} message]} {
            set state(status,$index) [list shell $message]
        } elseif {[regexp {status (\d+)} $state(output,$index) -> code]} {
            set state(status,$index) [list exit $code]
        } else {
            set state(status,$index) [list shell "no exit status"]
        }
        incr state(running) -1
        incr state(done)
        set seconds [expr {([clock milliseconds] - $state(begin,$index)) / 1000.0}]
        if {$seconds > $quiet_for && $progress ne ""} {
            if {[catch {
                puts $progress [format "ngspice: %s done in %.0f s (%d of %d)" \
                    [lindex $state(jobs) $index 1] $seconds $state(done) $state(total)]
                flush $progress
            } message]} {
                lappend state(trouble) "progress output failed: $message"
            }
        }
    } finally {
        incr state(left) -1
    }
}

proc ::rocsize::ngspice::tick {} {
    variable state
    variable progress
    variable report_every
    if {![info exists state(start)]} return
    if {$progress ne ""} {
        set seconds [expr {([clock milliseconds] - $state(start)) / 1000}]
        if {[catch {
            puts $progress "ngspice: $state(done) of $state(total) runs done, $state(running) running, ${seconds} s"
            flush $progress
        } message]} {
            lappend state(trouble) "progress output failed: $message"
            return
        }
    }
    after [expr {$report_every * 1000}] ::rocsize::ngspice::tick
}

# Why a finished run failed, or nothing. ngspice -b exits 0 after a failed
# control command, so the log is read whatever the exit status, and every
# point folder must hold the mark that its control block reached its end.
proc ::rocsize::ngspice::judge {folder status} {
    set log [file join $folder run.log]
    switch -- [lindex $status 0] {
        launch {
            return "failed: [lindex $status 1]"
        }
        shell {
            return "failed: the run could not start in its folder ([lindex $status 1])"
        }
    }
    set code [lindex $status 1]
    if {$code == 127} {
        return "failed: couldn't execute ngspice"
    }
    if {[catch {open $log r} channel]} {
        return "failed: no log"
    }
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|timestep too small|simulation(\(s\))? aborted} $line]} {
            return "failed: [string trim $line]"
        }
        if {[regexp -nocase {simulation interrupted} $line]} {
            return "failed: an analysis passed $::rocsize::deck::time_points time points and was stopped as hung"
        }
    }
    if {$code != 0} {
        return "failed: ngspice exited with status $code"
    }
    foreach place [::rocsize::deck::places $folder] {
        if {![file exists [file join $place $::rocsize::deck::mark]]} {
            return "failed: the run did not reach the end of [file tail $place]"
        }
    }
    return ""
}
