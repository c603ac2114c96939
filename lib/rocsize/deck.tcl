namespace eval ::rocsize::deck {
    namespace export fill write run label schematic figures places
    variable depth 4

    # written by each point's control block at its end
    variable mark rocsize.done

    # each point restarts the random numbers, so every run draws the same
    variable seed 1

    # An analysis that takes more time points than this is stopped by
    # ngspice and fails the run, so a hung transient ends by count and not by
    # the clock. A 300 ns transient at a 50 ps step takes about 6000.
    variable time_points 60000
}

# Lines of a bench with its relative includes read in place, split into
# circuit lines and control lines. A bench that includes another (conv_choke
# includes conv) takes that bench's control section with it.
proc ::rocsize::deck::read_bench {path {level 0}} {
    variable depth
    if {$level > $depth} {
        error "deck: includes nest deeper than $depth at $path"
    }
    if {[catch {open $path r} channel]} {
        error "deck: cannot read $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set home [file dirname [file normalize $path]]

    set circuit {}
    set control {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {$number == 1 && $level == 0} continue
        set word [string tolower [lindex [regexp -inline {^\s*(\S*)} $line] 1]]
        if {$word eq ".control"} {
            if {$inside} {
                error "deck: $path:$number: .control inside .control"
            }
            set inside 1
            continue
        }
        if {$word eq ".endc"} {
            if {!$inside} {
                error "deck: $path:$number: .endc without .control"
            }
            set inside 0
            continue
        }
        if {$inside} {
            lappend control $line
            continue
        }
        if {$word eq ".end"} break
        if {$word eq ".include" && [regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> file]} {
            if {[file pathtype $file] eq "relative"} {
                lassign [read_bench [file join $home $file] [expr {$level + 1}]] inner inner_control
                lappend circuit {*}$inner
                lappend control {*}$inner_control
                continue
            }
        }
        lappend circuit $line
    }
    if {$inside} {
        error "deck: $path: .control without .endc"
    }
    return [list $circuit $control]
}

proc ::rocsize::deck::title {path} {
    if {[catch {open $path r} channel]} {
        error "deck: cannot read $path"
    }
    set line [gets $channel]
    close $channel
    return $line
}

# Model lines that follow the title, and the condition's lines that follow
# the circuit. The supply must come after the bench's own .param vdd, since
# ngspice takes the last definition. The temperature is the circuit option
# set from a parameter, because a reset re-reads the circuit and drops a
# temperature set by the option command, while alterparam survives it.
proc ::rocsize::deck::header {condition} {
    foreach key {process temp vdd} {
        if {![dict exists $condition $key]} {
            error "deck: the condition lacks $key"
        }
    }
    foreach key {temp vdd} {
        number $key [dict get $condition $key]
    }
    set res [expr {[dict exists $condition res] ? [dict get $condition res] : ""}]
    set cap [expr {[dict exists $condition cap] ? [dict get $condition cap] : ""}]
    set models [::rocsize::ngspice::library [dict get $condition process] $res $cap]
    set settings [list ".param vdd=[dict get $condition vdd]" \
        ".param temperature=[dict get $condition temp]" ".options temp={temperature}"]
    return [list $models $settings]
}

proc ::rocsize::deck::number {name value} {
    if {![::rocsize::finite $value]} {
        error "deck: $name is not a number: $value"
    }
}

# Parameter names of the bench that a point sets, by the name of its key.
proc ::rocsize::deck::parameter {key} {
    return [expr {$key eq "temp" ? "temperature" : $key}]
}

# Plain numeric defaults of the bench's .param lines.
proc ::rocsize::deck::defaults {circuit} {
    set defaults [dict create]
    foreach line $circuit {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> rest]} continue
        foreach {all name value} [regexp -all -inline {([A-Za-z_]\w*)\s*=\s*(\S+)} $rest] {
            dict set defaults $name $value
        }
    }
    return $defaults
}

# Short name of a condition for folders and messages.
proc ::rocsize::deck::label {condition} {
    set words [list [dict get $condition process]]
    foreach key {res cap} {
        if {[dict exists $condition $key] && [dict get $condition $key] ni {"" nom}} {
            lappend words $key[dict get $condition $key]
        }
    }
    lappend words [dict get $condition temp] [dict get $condition vdd]
    return [join $words _]
}

# Write folder/run.sp from a bench. Each point is a dict of parameters that
# override the bench's own, and may set the temperature (temp) and the
# supply (vdd) too. One point without parameters runs in the folder itself.
# Several points run in folders 1 to N under it, one after another in the
# same ngspice process, which loads the model library once and moves between
# points by alterparam and reset.
proc ::rocsize::deck::write {bench netlist folder header {points {{}}} {extra {}}} {
    variable time_points
    if {[llength $points] == 0} {
        error "deck: $bench has no points to run"
    }
    lassign [read_bench $bench] circuit control
    if {[llength $control] == 0} {
        error "deck: $bench has no control section"
    }
    if {$netlist ne "" && ![file readable $netlist]} {
        error "deck: cannot read $netlist"
    }

    set names [lsort [dict keys [lindex $points 0]]]
    foreach point $points {
        if {[lsort [dict keys $point]] ne $names} {
            error "deck: the points of $bench set different parameters"
        }
        dict for {name value} $point {
            if {![regexp {^[A-Za-z_]\w*$} $name]} {
                error "deck: bad parameter name $name"
            }
            number $name $value
        }
    }
    set several [expr {[llength $points] > 1 || [llength $names] > 0}]

    # A parameter that the bench alters keeps its altered value through the
    # next point's reset, so every point first puts it back to its default.
    set altered [lsort -unique [lmap {all name} [regexp -all -inline -line -nocase \
        {^\s*alterparam\s+([A-Za-z_]\w*)} [join $control \n]] {set name}]]
    set restore {}
    if {$several} {
        set defaults [defaults $circuit]
        foreach name $altered {
            if {$name in $names} continue
            if {![dict exists $defaults $name] || ![::rocsize::finite [dict get $defaults $name]]} {
                error "deck: $bench alters $name, which has no plain number as its default"
            }
            lappend restore "alterparam $name = [dict get $defaults $name]"
        }
    }

    # the folder is emptied so that no output of an earlier run is read as new
    set folder [file normalize $folder]
    foreach path [list $bench $netlist] {
        if {$path ne "" && [string first $folder/ [file normalize $path]] == 0} {
            error "deck: $path lies in the run folder $folder, which the run empties"
        }
    }
    if {[regexp {\s} $folder]} {
        error "deck: the run folder may not hold blanks: $folder"
    }
    file delete -force $folder
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join $::rocsize::ngspice::settings \n]
    close $channel

    set lines [list [title $bench] {*}$header]
    if {$netlist ne ""} {
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines {*}$circuit {*}$extra

    # the hang guard is cleared by every reset, so it follows each one
    set guard "stop after $time_points"
    set body {}
    foreach line $control {
        lappend body $line
        if {[regexp -nocase {^(\s*)reset\s*$} $line -> indent]} {
            lappend body $indent$guard
        }
    }

    variable mark
    variable seed
    # ngspice seeds its random numbers from the process id before it reads
    # any setting, so every point sets the seed and parses the circuit again
    set places {}
    set index 0
    foreach point $points {
        incr index
        lappend lines .control
        if {$several} {
            set place [file join $folder $index]
            file mkdir $place
            if {$index > 1} {
                lappend lines "destroy all"
            }
            lappend lines "cd $place"
        } else {
            set place $folder
        }
        lappend places $place
        lappend lines {*}$restore
        dict for {name value} $point {
            lappend lines "alterparam [parameter $name] = $value"
        }
        lappend lines "setseed $seed" reset $guard {*}$body "echo done > $mark" .endc
    }
    lappend lines .end

    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $places
}

# Condition of one point: the corner with the point's temperature and supply.
proc ::rocsize::deck::condition {corner point} {
    foreach key {temp vdd} {
        if {[dict exists $point $key]} {
            dict set corner $key [dict get $point $key]
        }
    }
    return $corner
}

# The corner's header takes the first point's temperature and supply where
# the corner gives none.
proc ::rocsize::deck::fill {bench netlist condition folder {points {{}}}} {
    lassign [header [condition $condition [lindex $points 0]]] models settings
    return [write $bench $netlist $folder $models $points $settings]
}

# Fill and run one deck, returning the folders of its points.
proc ::rocsize::deck::run {bench netlist condition folder {points {{}}}} {
    set places [fill $bench $netlist $condition $folder $points]
    set name [file rootname [file tail $bench]]
    set where [label [condition $condition [lindex $points 0]]]
    ::rocsize::ngspice::batch [list [list $folder "$name at $where"]] 1
    return $places
}

# Point folders of a written deck, in order.
proc ::rocsize::deck::places {folder} {
    set folder [file normalize $folder]
    set channel [open [file join $folder run.sp] r]
    set text [read $channel]
    close $channel
    set places [regexp -all -inline -line {^cd (\S+)$} $text]
    if {[llength $places] == 0} {
        return [list $folder]
    }
    return [lmap {line place} $places {set place}]
}

# Schematic of a sizing in a folder, which must not be a run folder.
proc ::rocsize::deck::schematic {sizing folder} {
    file mkdir $folder
    set path [file join [file normalize $folder] mixer.spice]
    ::rocsize::netlist::write [::rocsize::sizing::check $sizing] $path
    return $path
}

# Figures of a finished point, every one a finite number. A failure names
# the bench and the condition.
proc ::rocsize::deck::figures {name place condition} {
    set where "$name at [label $condition]"
    if {[catch {::rocsize::bench::figures $name $place} figures]} {
        error "deck: $where: $figures"
    }
    if {[dict size $figures] == 0} {
        error "deck: $where: no figures"
    }
    dict for {figure value} $figures {
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "deck: $where: $figure is not a finite number: $value"
        }
    }
    return $figures
}
