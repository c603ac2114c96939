namespace eval ::rocsize::evaluate {
    namespace export candidates margins

    # search conditions, each with the bench that measures it there
    variable conditions {
        ss_125c_1v62 {bench p1db condition {process ss temp 125 vdd 1.62 res low cap low}}
        ff_125c_1v62 {bench p1db condition {process ff temp 125 vdd 1.62 res low cap low}}
        ff_m40c_1v98 {bench conv condition {process ff temp -40 vdd 1.98 res low cap low}}
    }

    # limits of the binding rows the search holds, and the project's own
    variable limits {gain -10.0 op1db -8.0 idd 4.0 tau 20.0 area 12000.0}

    variable magicrc ""
}

proc ::rocsize::evaluate::magicrc {} {
    variable magicrc
    if {$magicrc ne ""} {
        return $magicrc
    }
    if {![info exists ::env(PDK_ROOT)]} {
        error "evaluate: PDK_ROOT is unset"
    }
    return [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
}

# Margins of one candidate from its figures, each in its row's unit: dB for
# gain and compression, a fraction of the limit for current and the bias
# time constant. A margin of zero or more meets the row.
proc ::rocsize::evaluate::margins {figures} {
    variable limits
    foreach name {gain op1db idd tau} {
        if {![dict exists $figures $name]} {
            error "evaluate: no $name figure"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "evaluate: $name is not a finite number: $value"
        }
    }
    set margins [dict create]
    dict set margins gain [expr {[dict get $figures gain] - [dict get $limits gain]}]
    dict set margins op1db [expr {[dict get $figures op1db] - [dict get $limits op1db]}]
    dict set margins idd [expr {1.0 - [dict get $figures idd] / [dict get $limits idd]}]
    dict set margins tau [expr {1.0 - [dict get $figures tau] / [dict get $limits tau]}]
    return $margins
}

# Worst of each row over the conditions: the least gain and output
# compression point, the greatest current. The time constant is one figure.
proc ::rocsize::evaluate::worst {figures} {
    set worst [dict create]
    dict for {key value} $figures {
        if {$key eq "tau"} {
            dict set worst tau $value
            continue
        }
        if {![regexp {^(gain|op1db|idd)_\S+$} $key -> row]} {
            error "evaluate: unknown figure $key"
        }
        set sense [expr {$row eq "idd" ? 1 : -1}]
        if {![dict exists $worst $row] || $sense * ($value - [dict get $worst $row]) > 0} {
            dict set worst $row $value
        }
    }
    return $worst
}

# Draw and extract one candidate in its folder. Returns the drawn area and
# the extracted netlist.
proc ::rocsize::evaluate::build {sizing folder} {
    set root $::rocsize::root
    file delete -force $folder
    file mkdir [file join $folder cells]
    set folder [file normalize $folder]

    set sizing_path [file join $folder mixer.sizing.tcl]
    ::rocsize::sizing::write $sizing $sizing_path "::rocsize::evaluate::build"
    set schematic [file join $folder cells mixer.spice]
    ::rocsize::netlist::write $sizing $schematic

    # layout
    set log [file join $folder draw.log]
    set status [catch {
        exec env ROCSIZE_SIZING=$sizing_path ROCSIZE_BUILD=$folder \
            magic -dnull -noconsole -rcfile [magicrc] [file join $root bin draw-layout.tcl] \
            < /dev/null >& $log
    }]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    if {$status || ![regexp -line {^mixer: ([0-9.]+) x ([0-9.]+) um, [0-9.]+ um2$} $text -> width height]} {
        set reason [lindex [regexp -all -inline -line {^draw-layout: .*$} $text] 0]
        if {$reason eq ""} {
            set reason "no area line"
        }
        error "the layout failed: $reason, see $log"
    }
    set area [expr {$width * $height}]
    ::rocsize::resistors::check $schematic [file join $folder extract mixer.spice]

    # extraction, as sign-off extracts
    set log [file join $folder extract.log]
    if {[catch {
        exec signoff extract [file join $root signoff mixer.toml] mixer -j 1 \
            -D build=$folder -D cells=[file join $folder cells] \
            --out [file join $folder signoff] --to [file join $folder extracted] >& $log
    }]} {
        error "the extraction failed, see $log"
    }
    set netlist [file join $folder extracted mixer.spice]
    if {![file readable $netlist]} {
        error "the extraction wrote no netlist, see $log"
    }
    return [list $area $netlist]
}

# Evaluate candidate sizings side by side, each in a folder of its own under
# folder. Returns one dict per candidate: area, margins and figures, or an
# error with its reason. A failed candidate never passes.
proc ::rocsize::evaluate::candidates {sizings folder parameters {workers ""}} {
    variable conditions
    variable seconds
    file mkdir $folder
    set results {}
    set jobs {}
    set owners {}
    set runs {}
    set index -1
    set begin [clock milliseconds]
    foreach sizing $sizings {
        incr index
        set place [file join $folder [format candidate_%03d $index]]
        set result [dict create]
        if {[catch {
            ::rocsize::sizing::check $sizing
            lassign [build $sizing $place] area netlist
            dict set result area $area
            dict set result netlist $netlist
            set tau 0.0
            dict for {name values} $parameters {
                set tau [expr {max($tau, [dict get [::rocsize::firstcut::predict $sizing $values] tau_ns])}]
            }
            dict set result figures tau $tau
            dict for {name entry} $conditions {
                set bench [file join $::rocsize::root benches [dict get $entry bench].sp]
                set run [file join $place $name]
                set point [lindex [::rocsize::deck::fill $bench $netlist [dict get $entry condition] $run] 0]
                lappend jobs [list $run "[dict get $entry bench] of candidate $index at $name"]
                lappend owners $index
                lappend runs [list $index $name $point]
            }
        } message]} {
            dict set result error $message
        }
        lappend results $result
    }

    set built [clock milliseconds]
    set problems [::rocsize::ngspice::outcomes $jobs $workers]
    set seconds [dict create build [expr {($built - $begin) / 1000.0}] \
        simulate [expr {([clock milliseconds] - $built) / 1000.0}] runs [llength $jobs]]
    foreach problem $problems owner $owners {
        if {$problem ne "" && ![dict exists [lindex $results $owner] error]} {
            lset results $owner [dict create error $problem]
        }
    }

    # figures, the worst over the conditions
    foreach run $runs {
        lassign $run owner name point
        set result [lindex $results $owner]
        if {[dict exists $result error]} continue
        set entry [dict get $conditions $name]
        if {[catch {
            set figures [::rocsize::deck::figures [dict get $entry bench] $point [dict get $entry condition]]
            if {[dict get $entry bench] eq "p1db"} {
                dict set result figures op1db_$name [dict get $figures op1db_dbm]
                dict set result figures gain_$name [dict get $figures p1db_gain_db]
            } else {
                dict set result figures gain_$name [dict get $figures gain_db]
                dict set result figures idd_$name [dict get $figures idd_ma]
            }
        } message]} {
            set result [dict create error $message]
        }
        lset results $owner $result
    }
    set index -1
    foreach result $results {
        incr index
        if {[dict exists $result error]} continue
        if {[catch {margins [worst [dict get $result figures]]} margins]} {
            lset results $index [dict create error $margins]
            continue
        }
        dict set result margins $margins
        lset results $index $result
    }
    return $results
}

# area search

namespace eval ::rocsize::evaluate {
    # searched variables with their bounds; the search keeps the MIM caps
    # square, and each step draws them to the floorplan's row
    variable variables {
        {sw_w 0.42 10.0}
        {sw_nf 2 40}
        {sw_l 0.15 0.5}
        {cc_w 2.0 30.0}
        {cs_w 2.0 30.0}
        {cs_n 1 4}
        {buf_w 0.42 10.0}
        {buf_nf 2 20}
        {rl_l 1.0 12.0}
    }
    variable spread 0.15
    variable tolerance 0.01
}

# Every key of the start, with the searched ones replaced, squares kept
# square and the whole made drawable.
proc ::rocsize::evaluate::legalize {start point} {
    set sizing [dict merge $start $point]
    dict set sizing cs_n [expr {max(1, round([dict get $sizing cs_n]))}]
    dict set sizing cc_l [dict get $sizing cc_w]
    dict set sizing cs_l [dict get $sizing cs_w]
    set sizing [::rocsize::search::legal $sizing]
    dict set sizing cc_l [dict get $sizing cc_w]
    dict set sizing cs_l [dict get $sizing cs_w]
    return [::rocsize::sizing::check $sizing]
}

# One step's candidates, each a whole sizing, in a folder of the step's own.
proc ::rocsize::evaluate::step {folder parameters workers log candidates} {
    variable counter
    incr counter
    set place [file join $folder [format step_%03d $counter]]
    variable seconds
    variable steps
    variable evaluated

    # the search keeps the caps square; each is drawn to the floorplan's row
    set candidates [lmap sizing $candidates {::rocsize::sizing::fill_row $sizing}]
    set results [candidates $candidates $place $parameters $workers]
    foreach sizing $candidates result $results {
        lappend evaluated [list $counter $sizing $result]
    }
    lappend steps [dict merge [dict create step $counter candidates [llength $candidates]] $seconds]
    if {$log ne ""} {
        puts $log [format "step %d: %d candidates, drawn and extracted in %.0f s, %d runs in %.0f s" \
            $counter [llength $candidates] [dict get $seconds build] [dict get $seconds runs] \
            [dict get $seconds simulate]]
        flush $log
    }
    return $results
}

# The search from a start sizing, limited to a count of evaluations.
proc ::rocsize::evaluate::size {start folder limit {workers ""} {log ""}} {
    variable variables
    variable spread
    variable tolerance
    variable counter 0
    variable steps {}
    variable evaluated {}
    variable limits
    file mkdir $folder
    set parameters [::rocsize::firstcut::measure_all [file join $folder device] $workers]

    # a cap drawn to the floorplan's row starts as the square of its capacitance
    foreach {width length} {cc_w cc_l cs_w cs_l cin_w cin_l} {
        set side [::rocsize::sizing::square_side [dict get $start $width] [dict get $start $length]]
        set side [expr {round($side * 100) / 100.0}]
        dict set start $width $side
        dict set start $length $side
    }
    set point [dict create]
    foreach variable $variables {
        dict set point [lindex $variable 0] [dict get $start [lindex $variable 0]]
    }
    set problem [dict create variables $variables start $point step $spread \
        tolerance $tolerance limit $limit area_limit [dict get $limits area] \
        legalize [list ::rocsize::evaluate::legalize $start] \
        evaluate [list ::rocsize::evaluate::step $folder $parameters $workers $log]]
    if {$log ne ""} {
        dict set problem progress $log
    }
    if {[catch {::rocsize::search::minimize $problem} result]} {
        set result [dict create error $result]
    } elseif {[dict exists $result best point]} {
        dict set result best point [::rocsize::sizing::fill_row [dict get $result best point]]
    }
    dict set result steps $steps
    dict set result evaluated $evaluated
    return $result
}

# Short report of a search: its steps, every evaluation and the best.
proc ::rocsize::evaluate::report {result command seconds} {
    variable conditions
    set lines [list "# written by $command" ""]
    set reason [expr {[dict exists $result reason] ? [dict get $result reason] : "finding no pass"}]
    lappend lines [format "evaluations %d, stopped by %s, wall time %.0f s" \
        [llength [dict get $result evaluated]] $reason $seconds]
    set build 0.0
    set simulate 0.0
    set runs 0
    foreach step [dict get $result steps] {
        set build [expr {$build + [dict get $step build]}]
        set simulate [expr {$simulate + [dict get $step simulate]}]
        incr runs [dict get $step runs]
    }
    set conditions_text [join [lmap {name entry} $conditions {
        format "%s at %s" [dict get $entry bench] $name}] ", "]
    lappend lines [format "each candidate: %s (9 transients)" $conditions_text]
    lappend lines [format "drawing and extraction %.0f s, %d ngspice runs %.0f s, the rest in the device bench and the search" \
        $build $runs $simulate]
    lappend lines "" "steps"
    foreach step [dict get $result steps] {
        lappend lines [format "  %3d  %2d candidates  build %5.0f s  %2d runs %5.0f s" \
            [dict get $step step] [dict get $step candidates] [dict get $step build] \
            [dict get $step runs] [dict get $step simulate]]
    }
    variable variables
    set names [lmap variable $variables {lindex $variable 0}]
    lappend lines "" "evaluations (step, area in um2, worst margin and its row, searched variables)"
    set count 0
    foreach record [dict get $result evaluated] {
        lassign $record step sizing outcome
        incr count
        set point [join [lmap name $names {format %s=%s $name [dict get $sizing $name]}]]
        if {[dict exists $outcome error]} {
            lappend lines [format "  %3d  step %2d  failed: %s" $count $step [dict get $outcome error]]
            lappend lines "       $point"
            continue
        }
        set worst Inf
        set row ""
        dict for {name value} [dict get $outcome margins] {
            if {$value < $worst} {
                set worst $value
                set row $name
            }
        }
        lappend lines [format "  %3d  step %2d  %7.1f  %-6s %+.3f  %s" $count $step \
            [dict get $outcome area] $row $worst $point]
    }
    if {[dict exists $result error]} {
        lappend lines "" [dict get $result error]
    }
    if {[dict exists $result best] && [dict size [dict get $result best]]} {
        set best [dict get $result best]
        lappend lines "" [format "best: evaluation %d, area %.1f um2" [dict get $best count] [dict get $best area]]
        lappend lines "  margins: [join [lmap {name value} [dict get $best margins] {format %s=%+.3f $name $value}]]"
        lappend lines "  sizing: [dict get $best point]"
    }
    return [join $lines \n]\n
}
