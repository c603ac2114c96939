namespace eval ::rocsize::p1db {
    namespace export steps figures

    variable count 4
    variable compression 1.0
    # largest difference allowed between the deck's reference gain and the post's
    variable agreement 0.005
}

# Output power at flo + fif in one step's waveform, in dBm, through the
# cubic resample of the figures or the linear one the deck can reproduce.
proc ::rocsize::p1db::output {path frequency {shape cubic}} {
    if {![file readable $path]} {
        error "p1db: no step file $path"
    }
    set table [::rocsize::dft::read_table $path]
    if {![dict exists $table v(rf)]} {
        error "p1db: $path has no vector v(rf)"
    }
    set duration [expr {$::rocsize::bench::window_stop - $::rocsize::bench::window_start}]
    if {[catch {
        set samples [::rocsize::bench::window $table v(rf) $shape]
        set amplitude [::rocsize::dft::amplitude $samples $frequency $duration]
        set power [::rocsize::dft::dbm $amplitude $::rocsize::bench::load]
    } message]} {
        error "p1db: $path: $message"
    }
    return $power
}

# Available IF power, output power, gain and compression of every step,
# the reference first.
proc ::rocsize::p1db::steps {folder {count ""}} {
    variable agreement
    if {$count eq ""} {
        set count $::rocsize::p1db::count
    }

    set path [file join $folder p1db.stim]
    set names {plo_dbm fif flo gain_db}
    for {set k 0} {$k < $count} {incr k} {
        lappend names pif_dbm_$k
    }
    set stimulus [::rocsize::bench::read_stimulus $path $names]
    set frequency [expr {[dict get $stimulus flo] + [dict get $stimulus fif]}]

    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        set level [dict get $stimulus pif_dbm_$k]
        if {$k > 0 && $level <= [lindex $levels end]} {
            error "p1db: $path: the IF levels do not rise, pif_dbm_$k = $level follows [lindex $levels end]"
        }
        lappend levels $level
    }

    set steps {}
    for {set k 0} {$k < $count} {incr k} {
        set output [output [file join $folder p1db_$k.dat] $frequency]
        set gain [expr {$output - [lindex $levels $k]}]
        if {$k == 0} {
            set reference $gain
        }
        lappend steps [dict create pin_dbm [lindex $levels $k] pout_dbm $output \
            gain_db $gain compression_db [expr {$reference - $gain}]]
    }

    # The deck places its steps from its own reading of the reference gain,
    # through a linear resample. A drift from the same reading here would
    # move the step that the search relies on.
    set placed [expr {[output [file join $folder p1db_0.dat] $frequency linear] - [lindex $levels 0]}]
    set deck [dict get $stimulus gain_db]
    if {abs($deck - $placed) > $agreement} {
        error "p1db: $path: the deck set its steps from a reference gain of $deck dB, but the waveform gives $placed dB"
    }
    return $steps
}

proc ::rocsize::p1db::figures {folder} {
    variable compression
    set steps [steps $folder]
    set levels {}
    set compressions {}
    foreach step $steps {
        lappend levels [dict get $step pin_dbm]
        lappend compressions [dict get $step compression_db]
    }
    set reference [dict get [lindex $steps 0] gain_db]

    set crossing [::rocsize::sweep::crossing $levels $compressions $compression linear]
    set figures [dict create]
    if {[dict get $crossing bound]} {
        # never compressed by 1 dB, so the last output is a lower bound
        dict set figures op1db_dbm [dict get [lindex $steps end] pout_dbm]
        dict set figures op1db_bound 1
    } else {
        dict set figures op1db_dbm [expr {[dict get $crossing place] + $reference - $compression}]
        dict set figures op1db_bound 0
    }
    dict set figures p1db_gain_db $reference
    return $figures
}

# Figures of one point of the search bench: those of conv from its -20 dBm
# reference, and the compression at its one step when it has run one.
proc ::rocsize::p1db::point {folder} {
    set path [file join $folder p1db.stim]
    set stimulus [::rocsize::bench::read_stimulus $path {pif_dbm_0 plo_dbm fif flo}]
    dict set stimulus pif_dbm [dict get $stimulus pif_dbm_0]
    set table [::rocsize::dft::read_table [file join $folder p1db_0.dat]]
    set figures [::rocsize::bench::conv $table $stimulus]
    if {![dict exists $stimulus pif_dbm_1]} {
        return $figures
    }
    set step [lindex [steps $folder 2] 1]
    dict set figures compression_db [dict get $step compression_db]
    dict set figures step_pin_dbm [dict get $step pin_dbm]
    dict set figures step_pout_dbm [dict get $step pout_dbm]
    return $figures
}
