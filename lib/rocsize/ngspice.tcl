namespace eval ::rocsize::ngspice {
    namespace export run batch library
    variable limit 600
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
    variable workers
    variable limit
    variable progress
    variable report_every
    if {$count eq ""} {
        set count $workers
    }
    if {![string is integer -strict $count] || $count < 1} {
        error "ngspice: the worker count must be a whole number from 1: $count"
    }
    foreach job $jobs {
        if {[llength $job] != 2} {
            error "ngspice: a job is a folder and a label: $job"
        }
        set deck [file join [lindex $job 0] run.sp]
        if {![file readable $deck]} {
            error "ngspice: [lindex $job 1]: no deck $deck"
        }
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
    if {$state(left) == 0} {
        return {}
    }

    while {$state(running) < $count && [llength $state(waiting)]} {
        launch
    }
    set ticker [after [expr {$report_every * 1000}] ::rocsize::ngspice::tick]
    while {$state(left) > 0} {
        vwait ::rocsize::ngspice::state(left)
        while {$state(running) < $count && [llength $state(waiting)]} {
            launch
        }
    }
    after cancel $ticker
    after cancel ::rocsize::ngspice::tick

    set logs {}
    set problems {}
    set index -1
    foreach job $jobs {
        incr index
        lassign $job folder label
        set log [file join [file normalize $folder] run.log]
        lappend logs $log
        set problem [judge $log $state(status,$index) $state(code,$index)]
        if {$problem ne ""} {
            lappend problems "$label $problem, see $log"
        }
    }
    array unset state
    if {[llength $problems]} {
        set message "ngspice: [lindex $problems 0]"
        if {[llength $problems] > 1} {
            append message " (and [expr {[llength $problems] - 1}] more failed runs)"
        }
        error $message
    }
    return $logs
}

proc ::rocsize::ngspice::launch {} {
    variable state
    variable limit
    set index [lindex $state(waiting) 0]
    set state(waiting) [lrange $state(waiting) 1 end]
    lassign [lindex $state(jobs) $index] folder label
    set folder [file normalize $folder]

    # ngspice reads .spiceinit and writes the bench's files in its working folder
    set script {cd "$1" && exec timeout "$2" ngspice -b run.sp >run.log 2>&1}
    if {[catch {open |[list /bin/sh -c $script sh $folder $limit] r} channel]} {
        set state(status,$index) 1
        set state(code,$index) [list LAUNCH $channel]
        incr state(left) -1
        return
    }
    fconfigure $channel -blocking 0
    set state(channel,$index) $channel
    set state(begin,$index) [clock milliseconds]
    incr state(running)
    fileevent $channel readable [list ::rocsize::ngspice::finish $index]
}

proc ::rocsize::ngspice::finish {index} {
    variable state
    variable progress
    variable quiet_for
    set channel $state(channel,$index)
    read $channel
    if {![eof $channel]} return
    fconfigure $channel -blocking 1
    set state(status,$index) [catch {close $channel} message options]
    set state(code,$index) [expr {$state(status,$index)
        ? [list [dict get $options -errorcode] $message] : {}}]
    incr state(running) -1
    incr state(done)
    set seconds [expr {([clock milliseconds] - $state(begin,$index)) / 1000.0}]
    if {$seconds > $quiet_for && $progress ne ""} {
        puts $progress [format "ngspice: %s done in %.0f s (%d of %d)"             [lindex $state(jobs) $index 1] $seconds $state(done) $state(total)]
        flush $progress
    }
    incr state(left) -1
}

proc ::rocsize::ngspice::tick {} {
    variable state
    variable progress
    variable report_every
    if {![info exists state(start)]} return
    if {$progress ne ""} {
        set seconds [expr {([clock milliseconds] - $state(start)) / 1000}]
        puts $progress "ngspice: $state(done) of $state(total) runs done, $state(running) running, ${seconds} s"
        flush $progress
    }
    after [expr {$report_every * 1000}] ::rocsize::ngspice::tick
}

# Why a finished run failed, or nothing. ngspice -b exits 0 after a failed
# control command, so the log is read whatever the exit status.
proc ::rocsize::ngspice::judge {log status code} {
    variable limit
    if {$status} {
        lassign $code errorcode message
        if {[lindex $errorcode 0] eq "CHILDSTATUS" && [lindex $errorcode end] == 124} {
            return "timed out after $limit s"
        }
        if {[lindex $errorcode 0] eq "CHILDSTATUS" && [lindex $errorcode end] == 127} {
            return "failed: couldn't execute timeout or ngspice"
        }
        if {[lindex $errorcode 0] eq "LAUNCH"} {
            return "failed: [lindex $errorcode 1]"
        }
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
    }
    if {$status} {
        return "failed: ngspice exited with status [lindex $code 0 end]"
    }
    return ""
}
