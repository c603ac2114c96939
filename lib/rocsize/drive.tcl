namespace eval ::rocsize::drive {
    namespace export swing crossing point

    variable bench [file join $::rocsize::root benches p1db_drive.sp]
    variable amplitudes {0.5 0.6 0.7}
    variable level -8.0
}

# Deck of the bench with one point per drive amplitude, all in one process,
# as batch jobs, and the point folders in the order of the amplitudes.
proc ::rocsize::drive::decks {netlist condition folder amplitudes} {
    variable bench
    lassign [::rocsize::deck::header $condition] models settings
    set points [lmap amplitude $amplitudes {dict create adrv $amplitude}]
    set place [file join $folder sweep]
    set places [::rocsize::deck::write $bench $netlist $place $models $points $settings]
    set jobs [list [list $place "p1db_drive at [::rocsize::deck::label $condition]"]]
    return [list $jobs $places]
}

# Drive amplitude, compression figures and gate amplitude at flo of one run
# folder. The gate is read on the -20 dBm reference, where the IF barely
# loads it.
proc ::rocsize::drive::point {folder} {
    set stimulus [::rocsize::bench::read_stimulus [file join $folder p1db.stim] {adrv flo}]
    set figures [::rocsize::p1db::figures $folder]

    set path [file join $folder p1db_0.dat]
    set table [::rocsize::dft::read_table $path]
    set duration [expr {$::rocsize::bench::window_stop - $::rocsize::bench::window_start}]
    if {[catch {
        set samples [::rocsize::bench::window $table v(xdut.g1)]
        set gate [::rocsize::dft::amplitude $samples [dict get $stimulus flo] $duration]
    } message]} {
        error "drive: $path: $message"
    }

    return [dict create adrv [dict get $stimulus adrv] \
        op1db_dbm [dict get $figures op1db_dbm] op1db_bound [dict get $figures op1db_bound] \
        p1db_gain_db [dict get $figures p1db_gain_db] gate_v $gate]
}

# Drive amplitude where op1db first rises to the level, by a straight line
# between the two points around it, and the gate amplitude there on the same
# line. Points may come in any order.
proc ::rocsize::drive::crossing {points {level ""}} {
    if {$level eq ""} {
        set level $::rocsize::drive::level
    }
    if {![::rocsize::finite $level]} {
        error "drive: the level is not a finite number: $level"
    }
    if {[llength $points] < 2} {
        error "drive: a crossing needs two drive amplitudes or more, not [llength $points]"
    }

    # figures of every point
    set keyed {}
    foreach point $points {
        if {[llength $point] % 2} {
            error "drive: a point is not a dict: $point"
        }
        foreach name {adrv op1db_dbm op1db_bound gate_v} {
            if {![dict exists $point $name]} {
                error "drive: a point lacks $name: $point"
            }
            if {![::rocsize::finite [dict get $point $name]]} {
                error "drive: $name is not a finite number: $point"
            }
        }
        if {[dict get $point op1db_bound] ni {0 1}} {
            error "drive: op1db_bound is not 0 or 1: $point"
        }
        lappend keyed [list [dict get $point adrv] $point]
    }
    set sorted {}
    set previous ""
    foreach pair [lsort -real -index 0 $keyed] {
        lassign $pair amplitude point
        if {$previous ne "" && $amplitude == $previous} {
            error "drive: the drive amplitude $amplitude is given twice"
        }
        set previous $amplitude
        lappend sorted $point
    }

    set xs {}
    set ys {}
    foreach point $sorted {
        lappend xs [dict get $point adrv]
        lappend ys [dict get $point op1db_dbm]
    }
    if {[lindex $ys 0] >= $level} {
        error "drive: no step brackets $level dBm, op1db is already [lindex $ys 0] dBm at the lowest drive of [lindex $xs 0] V"
    }
    set found [::rocsize::sweep::crossing $xs $ys $level]
    if {[dict get $found bound]} {
        set last [lindex $sorted end]
        set note [expr {[dict get $last op1db_bound] ? " or more" : ""}]
        error "drive: no step brackets $level dBm, op1db is [lindex $ys end] dBm$note at the highest drive of [lindex $xs end] V"
    }

    # A lower bound at or before the crossing might hide an earlier one, or
    # move the line through it, so the crossing is not trusted.
    set index [dict get $found index]
    for {set k 0} {$k <= $index} {incr k} {
        set point [lindex $sorted $k]
        if {[dict get $point op1db_bound]} {
            error "drive: op1db at [dict get $point adrv] V is only a lower bound ([dict get $point op1db_dbm] dBm or more), and the crossing at $level dBm depends on it"
        }
    }

    set below [lindex $sorted [expr {$index - 1}]]
    set above [lindex $sorted $index]
    set place [dict get $found place]
    set share [expr {($place - [dict get $below adrv]) / ([dict get $above adrv] - [dict get $below adrv])}]
    set gate [expr {[dict get $below gate_v] + $share * ([dict get $above gate_v] - [dict get $below gate_v])}]
    return [dict create level $level adrv $place gate_v $gate \
        bracket [list [dict get $below adrv] [dict get $above adrv]] points $sorted]
}

# The drive swing that compression needs for a sizing at one condition, a
# dict of process, temp, vdd, res and cap. The switch core is written into
# the folder and the bench runs each amplitude as a point of one process.
proc ::rocsize::drive::swing {sizing condition folder {amplitudes ""} {workers ""}} {
    lassign [prepare $sizing $condition $folder $amplitudes] jobs places
    ::rocsize::ngspice::batch $jobs $workers
    return [collect $places $condition $amplitudes]
}

# Switch core and decks of a sweep, as {jobs places}, so that a caller can
# run them in a batch of its own.
proc ::rocsize::drive::prepare {sizing condition folder {amplitudes ""}} {
    if {$amplitudes eq ""} {
        set amplitudes $::rocsize::drive::amplitudes
    }
    foreach amplitude $amplitudes {
        if {![::rocsize::finite $amplitude] || $amplitude <= 0} {
            error "drive: a drive amplitude must be a positive number: $amplitude"
        }
    }
    # amplitudes that print alike count as repeats
    set names [lmap amplitude $amplitudes {format %.4f $amplitude}]
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "drive: the drive amplitudes repeat: $amplitudes"
    }
    foreach key {process temp vdd} {
        if {![dict exists $condition $key]} {
            error "drive: the condition lacks $key"
        }
    }
    set condition [dict merge {res "" cap ""} $condition]

    # switch core
    file mkdir $folder
    set netlist [file join [file normalize $folder] switch_core.spice]
    set channel [open $netlist w]
    puts -nonewline $channel [::rocsize::netlist::core $sizing]
    close $channel

    return [decks $netlist $condition $folder $amplitudes]
}

# Crossing of a finished sweep.
proc ::rocsize::drive::collect {places condition {amplitudes ""}} {
    if {$amplitudes eq ""} {
        set amplitudes $::rocsize::drive::amplitudes
    }
    set points {}
    foreach place $places amplitude $amplitudes {
        set point [point $place]

        # a point that lost to the bench's own .param would run the default drive
        if {abs([dict get $point adrv] - $amplitude) > 1e-5 * $amplitude} {
            error "drive: $place ran at [dict get $point adrv] V, not $amplitude V"
        }
        lappend points $point
    }

    set result [crossing $points]
    dict set result condition [dict merge {res "" cap ""} $condition]
    return $result
}
