namespace eval ::rocsize::ngspice {
    namespace export run library
    variable limit 600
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

proc ::rocsize::ngspice::run {deck netlist folder {models {}} {trailer {}}} {
    variable limit
    variable settings
    foreach path [list $deck $netlist] {
        if {![file readable $path]} {
            error "ngspice: cannot read $path"
        }
    }
    set channel [open $deck r]
    set bench [split [string trim [read $channel]] \n]
    close $channel

    file mkdir $folder
    set folder [file normalize $folder]
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $settings \n]
    close $channel

    # deck
    set lines [list [lindex $bench 0] {*}$models]
    lappend lines ".include [file normalize $netlist]"

    # the deck moves to the run folder, so its own includes get whole paths
    set home [file dirname [file normalize $deck]]
    foreach line [lrange $bench 1 end] {
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file join $home $path]"
        }
        if {[string tolower [string trim $line]] eq ".end"} continue
        lappend lines $line
    }
    lappend lines {*}$trailer .end
    set channel [open [file join $folder run.sp] w]
    puts -nonewline $channel [join $lines \n]
    close $channel

    # ngspice reads .spiceinit and writes the bench's output files in its
    # working folder, so the run changes into the folder and back
    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec timeout $limit ngspice -b run.sp >& $log} message options]
    } finally {
        cd $here
    }

    set problem ""
    if {$status} {
        set errorcode [dict get $options -errorcode]
        if {[lindex $errorcode 0] eq "CHILDSTATUS" && [lindex $errorcode end] == 124} {
            error "ngspice: $deck timed out after $limit s, see $log"
        }
        set problem $message
    }

    # ngspice -b exits 0 after a failed control command, so the log is read either way
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {\merror\M|timestep too small|simulation(\(s\))? aborted} $line]} {
            set problem [string trim $line]
            break
        }
    }
    if {$problem ne ""} {
        error "ngspice: $deck failed: $problem, see $log"
    }
    return $log
}
