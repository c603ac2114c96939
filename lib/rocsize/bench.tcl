namespace eval ::rocsize::bench {
    namespace export read_stimulus conv post

    variable load 50.0
    variable window_start 100e-9
    variable window_stop 300e-9
}

# Numbered "name value" lines of a stimulus file that a deck echoes beside
# its waveform. The module argument names the caller in the messages.
proc ::rocsize::bench::read_pairs {path {module bench}} {
    if {[catch {open $path r} channel]} {
        error "$module: no stimulus file $path"
    }
    set text [read $channel]
    close $channel
    set pairs {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        lassign $fields name value
        if {[llength $fields] != 2 || ![string is double -strict $value]
                || !($value > -Inf && $value < Inf)} {
            error "$module: $path:$number: expected a name and a number: $line"
        }
        lappend pairs $number $name $value
    }
    return $pairs
}

# Stimulus levels of a deck as a dict, each name required.
proc ::rocsize::bench::read_stimulus {path names} {
    set stimulus [dict create]
    foreach {number name value} [read_pairs $path] {
        dict set stimulus $name $value
    }
    foreach name $names {
        if {![dict exists $stimulus $name]} {
            error "bench: $path lacks $name"
        }
    }
    return $stimulus
}

proc ::rocsize::bench::window {table name {shape cubic}} {
    variable window_start
    variable window_stop
    if {![dict exists $table $name]} {
        error "bench: the waveform has no vector $name"
    }
    set samples [::rocsize::dft::resample [dict get $table time] [dict get $table $name] \
        $window_start $window_stop "" $shape]
    return $samples
}

# Figures of the conversion bench from its waveform and stimulus.
proc ::rocsize::bench::conv {table stimulus} {
    variable load
    variable window_start
    variable window_stop
    set duration [expr {$window_stop - $window_start}]
    set flo [dict get $stimulus flo]
    set fif [dict get $stimulus fif]

    set rf [window $table v(rf)]
    set upper [::rocsize::dft::amplitude $rf [expr {$flo + $fif}] $duration]
    set lower [::rocsize::dft::amplitude $rf [expr {$flo - $fif}] $duration]
    set leak [::rocsize::dft::amplitude $rf $flo $duration]
    set second [::rocsize::dft::amplitude $rf [expr {2 * $flo}] $duration]

    set upper_dbm [::rocsize::dft::dbm $upper $load]
    set figures [dict create]
    dict set figures gain_db [expr {$upper_dbm - [dict get $stimulus pif_dbm]}]
    dict set figures gain_lsb_db [expr {[::rocsize::dft::dbm $lower $load] - [dict get $stimulus pif_dbm]}]
    dict set figures iso_db [expr {[dict get $stimulus plo_dbm] - [::rocsize::dft::dbm $leak $load]}]
    dict set figures lo2_dbc [expr {[::rocsize::dft::dbm $second $load] - $upper_dbm}]

    # supply current leaves the source's positive node, so ngspice reads it negative
    set current [window $table i(vdd)]
    set sum 0.0
    foreach value $current {
        set sum [expr {$sum + $value}]
    }
    dict set figures idd_ma [expr {-1e3 * $sum / [llength $current]}]

    # The gate bias references feed their IF ports, and ngspice reads the
    # current that leaves a port through its source as positive.
    foreach port {p n} {
        set current [window $table i(vif$port)]
        set sum 0.0
        foreach value $current {
            set sum [expr {$sum + $value}]
        }
        dict set figures iif_${port}_ua [expr {1e6 * $sum / [llength $current]}]
    }
    return $figures
}

# conv figures and the mean gate bias of both references over the usual
# window and over the last 200 ns of a 500 ns run, the second with _late
# in its name.
proc ::rocsize::bench::settle {folder} {
    variable window_start
    variable window_stop
    set table [::rocsize::dft::read_table [file join $folder settle.dat]]
    set stimulus [read_stimulus [file join $folder settle.stim] {pif_dbm plo_dbm fif flo}]
    set times [dict get $table time]
    if {[lindex $times end] < 500e-9 * (1 - 1e-9)} {
        error "bench: the settle run ends at [lindex $times end] s, before 500 ns"
    }
    set figures [dict create]
    set saved [list $window_start $window_stop]
    try {
        foreach {start stop suffix} {100e-9 300e-9 "" 300e-9 500e-9 _late} {
            set window_start $start
            set window_stop $stop
            dict for {name value} [conv $table $stimulus] {
                dict set figures $name$suffix $value
            }
            foreach node {vb1 vb2} {
                set samples [window $table v(xdut.$node)]
                dict set figures ${node}_v$suffix [expr {[tcl::mathop::+ {*}$samples] / [llength $samples]}]
            }
        }
    } finally {
        lassign $saved window_start window_stop
    }
    return $figures
}

# Figures of a bench from the files its deck left in a run folder.
proc ::rocsize::bench::figures {name folder} {
    switch -- $name {
        conv {
            set table [::rocsize::dft::read_table [file join $folder conv.dat]]
            set stimulus [read_stimulus [file join $folder conv.stim] {pif_dbm plo_dbm fif flo}]
            return [conv $table $stimulus]
        }
        p1db {
            return [::rocsize::p1db::figures $folder]
        }
        ifbw {
            return [::rocsize::ifbw::figures $folder]
        }
        ports {
            return [::rocsize::ports::figures $folder]
        }
        search {
            return [::rocsize::p1db::point $folder]
        }
        settle {
            return [settle $folder]
        }
        default {
            error "bench: no post-processing for bench $name"
        }
    }
}

# The same as name = value lines, as sign-off reads them.
proc ::rocsize::bench::post {name folder} {
    return [lines [figures $name $folder]]
}

proc ::rocsize::bench::lines {figures} {
    set lines {}
    dict for {figure value} $figures {
        lappend lines [format "%s = %.6g" $figure $value]
    }
    return [join $lines \n]
}

# Run one deck at one corner into build/sim, at each temperature and supply
# of the pairs in turn in one process, and print the figures of each.
# Settings are bench parameters given to every point.
proc ::rocsize::bench::simulate {deck netlist corner pairs {res ""} {cap ""} {settings {}}} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "bench: conditions come as pairs of temperature and supply: $pairs"
    }
    set base [dict create process $corner res $res cap $cap]
    set points [lmap {temp vdd} $pairs {dict merge $settings [dict create temp $temp vdd $vdd]}]
    set bench [file rootname [file tail $deck]]
    set kind [lindex [split $bench _] 0]
    set cell [file rootname [file tail $netlist]]
    set where [::rocsize::deck::label [::rocsize::deck::condition $base [lindex $points 0]]]
    if {[llength $points] > 1} {
        append where _and_[expr {[llength $points] - 1}]_more
    }
    dict for {name value} $settings {
        append where _${name}_$value
    }
    set folder [file join $::rocsize::root build sim [join [list $bench $cell $where] _]]

    set start [clock milliseconds]
    if {[llength $points] == 1 && ![dict size $settings]} {
        set places [::rocsize::deck::run $deck $netlist [::rocsize::deck::condition $base [lindex $points 0]] $folder]
    } else {
        set places [::rocsize::deck::run $deck $netlist $base $folder $points]
    }
    set seconds [expr {([clock milliseconds] - $start) / 1000.0}]
    set blocks {}
    foreach point $points place $places {
        set condition [::rocsize::deck::condition $base $point]
        set text [lines [::rocsize::deck::figures $kind $place $condition]]
        if {[llength $points] > 1} {
            set text "# [::rocsize::deck::label $condition]\n$text"
        }
        lappend blocks $text
    }
    return "[join $blocks \n]\nwall_s = $seconds"
}

# Figures of two runs that differ in their first digits, as a list of
# {figure first second}. A figure that only one run gives differs too.
proc ::rocsize::bench::differences {first second {digits 6}} {
    if {![string is integer -strict $digits] || $digits < 1} {
        error "bench: digits must be a whole number from 1: $digits"
    }
    set found {}
    foreach name [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $name] || ![dict exists $second $name]} {
            lappend found [list $name [expr {[dict exists $first $name] ? [dict get $first $name] : "none"}] \
                [expr {[dict exists $second $name] ? [dict get $second $name] : "none"}]]
            continue
        }
        set a [dict get $first $name]
        set b [dict get $second $name]
        foreach value [list $a $b] {
            if {![::rocsize::finite $value]} {
                error "bench: $name is not a finite number: $value"
            }
        }
        set size [expr {max(abs($a), abs($b))}]
        if {$size == 0} continue
        set unit [expr {10.0 ** (floor(log10($size)) - $digits + 1)}]
        if {abs($a - $b) > 0.5 * $unit} {
            lappend found [list $name $a $b]
        }
    }
    return $found
}
