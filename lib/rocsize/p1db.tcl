namespace eval ::rocsize::p1db {
    namespace export steps figures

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

# Available IF power, output power, gain and compression of every step in
# the order the deck ran them, the reference first. Without a count, every
# step that p1db.stim lists is read.
proc ::rocsize::p1db::steps {folder {count ""}} {
    variable agreement
    set path [file join $folder p1db.stim]
    set stimulus [::rocsize::bench::read_stimulus $path {plo_dbm fif flo gain_db pif_dbm_0}]
    set frequency [expr {[dict get $stimulus flo] + [dict get $stimulus fif]}]

    # step numbers
    set numbers {}
    foreach {line name value} [::rocsize::bench::read_pairs $path p1db] {
        if {![regexp {^pif_dbm_(0|[1-9][0-9]*)$} $name -> number]} continue
        if {$number in $numbers} {
            error "p1db: $path:$line: pif_dbm_$number is given twice"
        }
        lappend numbers $number
    }
    set every [expr {$count eq ""}]
    if {$every} {
        set count [llength $numbers]
    }
    if {$count < 2} {
        error "p1db: $path holds no step after the reference"
    }
    set levels {}
    for {set k 0} {$k < $count} {incr k} {
        if {![dict exists $stimulus pif_dbm_$k]} {
            error "bench: $path lacks pif_dbm_$k"
        }
        lappend levels [dict get $stimulus pif_dbm_$k]
    }
    if {$every} {
        foreach waveform [glob -nocomplain -directory $folder p1db_*.dat] {
            if {[regexp {^p1db_(0|[1-9][0-9]*)\.dat$} [file tail $waveform] -> number]
                    && $number >= $count} {
                error "p1db: $waveform has no level in $path"
            }
        }
    }

    # the down step puts the levels out of order, but no two may meet
    set order [lsort -real -indices $levels]
    foreach lower [lrange $order 0 end-1] higher [lrange $order 1 end] {
        if {[lindex $levels $lower] == [lindex $levels $higher]} {
            error "p1db: $path: pif_dbm_$lower and pif_dbm_$higher are both at [lindex $levels $lower] dBm"
        }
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
    set path [file join $folder p1db.stim]
    set limit [dict get [::rocsize::bench::read_stimulus $path step_limit] step_limit]
    if {![string is integer -strict $limit] || $limit < 1} {
        error "p1db: $path: step_limit is not a whole number from 1: $limit"
    }
    set steps [steps $folder]
    set reference [dict get [lindex $steps 0] gain_db]

    # steps taken upward from the first, which the limit counts
    set first [dict get [lindex $steps 1] pin_dbm]
    set upward 0
    foreach step [lrange $steps 1 end] {
        if {[dict get $step pin_dbm] >= $first} {
            incr upward
        }
    }
    if {$upward > $limit} {
        error "p1db: $path: $upward steps from the first upward, more than the step_limit of $limit"
    }

    set order [lsort -real -indices [lmap step $steps {dict get $step pin_dbm}]]
    set levels {}
    set compressions {}
    foreach index $order {
        lappend levels [dict get [lindex $steps $index] pin_dbm]
        lappend compressions [dict get [lindex $steps $index] compression_db]
    }

    set crossing [::rocsize::sweep::crossing $levels $compressions $compression linear]
    set figures [dict create]
    if {[dict get $crossing bound]} {
        # A sweep that the deck ended on its own reading must cross here too,
        # so only a sweep that ran to its limit may give a bound.
        if {$upward < $limit} {
            error "p1db: $path: the deck ended its sweep after $upward of $limit steps upward, but no step reads $compression dB of compression here"
        }
        dict set figures op1db_dbm [dict get [lindex $steps [lindex $order end]] pout_dbm]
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
