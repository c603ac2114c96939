namespace eval ::rocsize::deck {
    namespace export fill write run label schematic figures places
    variable depth 4

    # written by each point's control block at its end
    variable mark rocsize.done

    # each point restarts the random numbers, so every run draws the same
    variable seed 1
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
# ngspice takes the last definition.
proc ::rocsize::deck::header {condition} {
    foreach key {process temp vdd} {
        if {![dict exists $condition $key]} {
            error "deck: the condition lacks $key"
        }
    }
    foreach key {temp vdd} {
        set value [dict get $condition $key]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "deck: $key is not a number: $value"
        }
    }
    set res [expr {[dict exists $condition res] ? [dict get $condition res] : ""}]
    set cap [expr {[dict exists $condition cap] ? [dict get $condition cap] : ""}]
    set models [::rocsize::ngspice::library [dict get $condition process] $res $cap]
    set settings [list ".temp [dict get $condition temp]" ".param vdd=[dict get $condition vdd]"]
    return [list $models $settings]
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
# override the bench's own. One point without parameters runs in the folder
# itself. Several points run in folders 1 to N under it, one after another in
# the same ngspice process, which loads the model library once and moves
# between points by alterparam and reset.
proc ::rocsize::deck::write {bench netlist folder header {points {{}}} {extra {}}} {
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
    foreach name {vdd temp} {
        if {$name in $names} {
            error "deck: $name belongs to the condition, not to a point"
        }
    }
    foreach point $points {
        if {[lsort [dict keys $point]] ne $names} {
            error "deck: the points of $bench set different parameters"
        }
        dict for {name value} $point {
            if {![regexp {^[A-Za-z_]\w*$} $name]} {
                error "deck: bad parameter name $name"
            }
            if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
                error "deck: $name is not a number: $value"
            }
        }
    }
    set several [expr {[llength $points] > 1 || [llength $names] > 0}]
    if {$several && [lsearch -regexp -nocase $control {^\s*(alterparam|reset)\M}] >= 0} {
        error "deck: $bench alters its own parameters, so it runs one point without overrides"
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
        dict for {name value} $point {
            lappend lines "alterparam $name = $value"
        }
        lappend lines "setseed $seed" reset {*}$control "echo done > $mark" .endc
    }
    lappend lines .end

    set channel [open [file join $folder run.sp] w]
    puts $channel [join $lines \n]
    close $channel
    return $places
}

proc ::rocsize::deck::fill {bench netlist condition folder {points {{}}}} {
    lassign [header $condition] models settings
    return [write $bench $netlist $folder $models $points $settings]
}

# Fill and run one deck, returning the folders of its points.
proc ::rocsize::deck::run {bench netlist condition folder {points {{}}}} {
    set places [fill $bench $netlist $condition $folder $points]
    set name [file rootname [file tail $bench]]
    ::rocsize::ngspice::batch [list [list $folder "$name at [label $condition]"]] 1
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
