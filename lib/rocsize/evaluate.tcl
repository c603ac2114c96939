namespace eval ::rocsize::evaluate {
    namespace export candidates margins

    # One ngspice process per corner, each running its points in order. A
    # point with compress 1 adds the compression step to the -20 dBm
    # reference.
    variable bench search
    variable processes {
        ss {corner {process ss res low cap low} points {
            ss_125c_1v62 {temp 125 vdd 1.62 compress 1}
        }}
        ff {corner {process ff res low cap low} points {
            ff_125c_1v62 {temp 125 vdd 1.62 compress 1}
            ff_m40c_1v98 {temp -40 vdd 1.98 compress 0}
        }}
    }

    # limits of the binding rows the search holds, and the project's own; the
    # compression point's level sets op1db's limit, so its row holds the
    # compression there
    variable limits {gain -10.0 compression 1.0 idd 4.0 tau 20.0 area 12000.0}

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
# gain and for the compression at Pin = -7 - G, a fraction of the limit for
# current and the bias time constant. A margin of zero or more meets the
# row. A compression under 1 dB there puts op1db at -8 dBm or above.
proc ::rocsize::evaluate::margins {figures} {
    variable limits
    foreach name {gain compression idd tau} {
        if {![dict exists $figures $name]} {
            error "evaluate: no $name figure"
        }
        set value [dict get $figures $name]
        if {![::rocsize::finite $value]} {
            error "evaluate: $name is not a finite number: $value"
        }
    }
    set margins [dict create]
    dict set margins gain [expr {[dict get $figures gain] - [dict get $limits gain]}]
    dict set margins op1db [expr {[dict get $limits compression] - [dict get $figures compression]}]
    dict set margins idd [expr {1.0 - [dict get $figures idd] / [dict get $limits idd]}]
    dict set margins tau [expr {1.0 - [dict get $figures tau] / [dict get $limits tau]}]
    return $margins
}

# Worst of each row over the conditions: the least gain, the greatest
# compression and current. The time constant is one figure.
proc ::rocsize::evaluate::worst {figures} {
    set worst [dict create]
    dict for {key value} $figures {
        if {$key eq "tau"} {
            dict set worst tau $value
            continue
        }
        if {![regexp {^(gain|compression|idd)_\S+$} $key -> row]} {
            error "evaluate: unknown figure $key"
        }
        set sense [expr {$row eq "gain" ? -1 : 1}]
        if {![dict exists $worst $row] || $sense * ($value - [dict get $worst $row]) > 0} {
            dict set worst $row $value
        }
    }
    return $worst
}

# Draw and extract one candidate in an empty folder. Returns the drawn area
# and the extracted netlist.
proc ::rocsize::evaluate::build {sizing folder} {
    set root $::rocsize::root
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

    # extraction, as sign-off extracts, from the root that its paths start at
    set log [file join $folder extract.log]
    set here [pwd]
    cd $root
    try {
        set status [catch {
            exec signoff extract [file join $root signoff mixer.toml] mixer -j 1 \
                -D build=$folder -D cells=[file join $folder cells] \
                --out [file join $folder signoff] --to [file join $folder extracted] >& $log
        }]
    } finally {
        cd $here
    }
    if {$status} {
        error "the extraction failed, see $log"
    }
    set netlist [file join $folder extracted mixer.spice]
    if {![file readable $netlist]} {
        error "the extraction wrote no netlist, see $log"
    }
    return [list $area $netlist]
}

# Area and netlist of a drawing that ran as a job, from its log: the lines
# that bin/rocsize build prints, or the reason it gave.
proc ::rocsize::evaluate::built {log status} {
    set text ""
    if {![catch {open $log r} channel]} {
        set text [read $channel]
        close $channel
    }
    if {[lindex $status 0] ne "exit" || [lindex $status 1] != 0} {
        if {[regexp -line {^rocsize: (.*)$} $text -> reason]} {
            error $reason
        }
        error "the drawing ended with $status"
    }
    if {![regexp -line {^area (\S+)$} $text -> area] || ![::rocsize::finite $area]
            || ![regexp -line {^netlist (\S+)$} $text -> netlist]} {
        error "the drawing printed no area or netlist, see $log"
    }
    return [list $area $netlist]
}

# Transients of one candidate: a reference per point and a step per point
# that compresses.
proc ::rocsize::evaluate::transients {} {
    variable processes
    set count 0
    dict for {corner entry} $processes {
        dict for {name point} [dict get $entry points] {
            incr count [expr {1 + ([dict get $point compress] ? 1 : 0)}]
        }
    }
    return $count
}

# Figures of one finished point of the search bench, named for its
# condition. A point that should have compressed and did not fails.
proc ::rocsize::evaluate::point {name place condition compress} {
    variable bench
    set figures [::rocsize::deck::figures $bench $place $condition]
    set result [dict create gain_$name [dict get $figures gain_db] idd_$name [dict get $figures idd_ma]]
    if {$compress} {
        if {![dict exists $figures compression_db]} {
            error "evaluate: $bench at [::rocsize::deck::label $condition]: no compression point"
        }
        dict set result compression_$name [dict get $figures compression_db]
    }
    return $result
}

# Evaluate candidate sizings side by side, each in a folder of its own under
# folder: every candidate drawn and extracted at once, then every process of
# every candidate on the workers. Returns one dict per candidate: area,
# margins and figures, or an error with its reason. A failed candidate never
# passes.
proc ::rocsize::evaluate::candidates {sizings folder parameters {workers ""}} {
    variable processes
    variable bench
    variable seconds
    file mkdir $folder
    set begin [clock milliseconds]

    # sizings and time constants
    set results {}
    set builds {}
    set owners {}
    set index -1
    foreach sizing $sizings {
        incr index
        set place [file normalize [file join $folder [format candidate_%03d $index]]]
        set result [dict create]
        if {[catch {
            ::rocsize::sizing::check $sizing
            file delete -force $place
            file mkdir $place
            set path [file join $place candidate.sizing.tcl]
            ::rocsize::sizing::write $sizing $path "::rocsize::evaluate::candidates"
            set tau 0.0
            dict for {name values} $parameters {
                set tau [expr {max($tau, [dict get [::rocsize::firstcut::predict $sizing $values] tau_ns])}]
            }
            dict set result figures tau $tau
            lappend builds [list $place "drawing of candidate $index" \
                [list [info nameofexecutable] [file join $::rocsize::root bin rocsize] build $path $place] \
                build.log]
            lappend owners $index
        } message]} {
            dict set result error $message
        }
        lappend results $result
    }

    # drawing and extraction, side by side
    set statuses [::rocsize::ngspice::spawn $builds $workers]
    foreach job $builds status $statuses owner $owners {
        set result [lindex $results $owner]
        if {[catch {built [file join [lindex $job 0] build.log] $status} outcome]} {
            lset results $owner [dict create error $outcome]
            continue
        }
        lassign $outcome area netlist
        dict set result area $area
        dict set result netlist $netlist
        dict set result place [lindex $job 0]
        lset results $owner $result
    }
    set built [clock milliseconds]

    # one process per corner and candidate
    set deck [file join $::rocsize::root benches $bench.sp]
    set jobs {}
    set runs {}
    set simulated 0
    set index -1
    foreach result $results {
        incr index
        if {[dict exists $result error]} continue
        set place [dict get $result place]
        if {[catch {
            dict for {corner entry} $processes {
                set run [file join $place $corner]
                set points [dict values [dict get $entry points]]
                set places [::rocsize::deck::fill $deck [dict get $result netlist] \
                    [dict get $entry corner] $run $points]
                lappend jobs [list $run "$bench of candidate $index at $corner"]
                foreach name [dict keys [dict get $entry points]] point $points point_place $places {
                    lappend runs [list $index $name [::rocsize::deck::condition [dict get $entry corner] $point] \
                        [dict get $point compress] $point_place [llength $jobs]]
                }
            }
            incr simulated
        } message]} {
            lset results $index [dict create error $message]
        }
    }
    set problems [::rocsize::ngspice::outcomes $jobs $workers]
    set seconds [dict create build [expr {($built - $begin) / 1000.0}] \
        simulate [expr {([clock milliseconds] - $built) / 1000.0}] \
        runs [llength $jobs] transients [expr {[transients] * $simulated}]]

    # figures, the worst over the conditions
    foreach run $runs {
        lassign $run owner name condition compress place job
        set result [lindex $results $owner]
        if {[dict exists $result error]} continue
        set problem [lindex $problems [expr {$job - 1}]]
        if {$problem ne ""} {
            lset results $owner [dict create error $problem]
            continue
        }
        if {[catch {point $name $place $condition $compress} figures]} {
            set result [dict create error $figures]
        } else {
            dict set result figures [dict merge [dict get $result figures] $figures]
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

# Lines of evaluated candidates: area, each figure and each margin.
proc ::rocsize::evaluate::summary {names results} {
    set lines {}
    foreach name $names result $results {
        if {[dict exists $result error]} {
            lappend lines "$name: failed: [dict get $result error]"
            continue
        }
        lappend lines [format "%s: area %.1f um2" $name [dict get $result area]]
        lappend lines "  figures: [join [lmap {key value} [dict get $result figures] {format %s=%.6g $key $value}]]"
        lappend lines "  margins: [join [lmap {key value} [dict get $result margins] {format %s=%+.4f $key $value}]]"
    }
    return [join $lines \n]
}

# The full p1db bench at each condition where the search compresses, on
# each candidate's extracted netlist, beside the search's compression
# margin. The margin and op1db + 8 dBm at the worse condition must agree in
# sign.
proc ::rocsize::evaluate::p1db_check {names results folder workers} {
    variable processes
    set jobs {}
    set runs {}
    foreach name $names result $results {
        if {[dict exists $result error]} continue
        dict for {corner entry} $processes {
            dict for {point_name point} [dict get $entry points] {
                if {![dict get $point compress]} continue
                set condition [::rocsize::deck::condition [dict get $entry corner] $point]
                set run [file join $folder [llength $runs]]
                set place [lindex [::rocsize::deck::fill [file join $::rocsize::root benches p1db.sp] \
                    [dict get $result netlist] $condition $run] 0]
                lappend jobs [list $run "p1db of $name at $point_name"]
                lappend runs [list $name $point_name $condition $place]
            }
        }
    }
    ::rocsize::ngspice::batch $jobs $workers

    set lines {}
    set readings [dict create]
    foreach run $runs {
        lassign $run name point_name condition place
        set figures [::rocsize::deck::figures p1db $place $condition]
        lappend lines [format "%s: p1db at %s reads %.4f dBm%s" $name $point_name \
            [dict get $figures op1db_dbm] [expr {[dict get $figures op1db_bound] ? " or more" : ""}]]
        dict lappend readings $name [list [dict get $figures op1db_dbm] [dict get $figures op1db_bound]]
    }
    set counts [dict create agree 0 differ 0 undecided 0]
    foreach name $names result $results {
        if {[dict exists $result error] || ![dict exists $readings $name]} {
            lappend lines "$name: not checked, the candidate has no p1db figures"
            dict incr counts undecided
            continue
        }
        lassign [signs [dict get $result margins op1db] [dict get $readings $name]] verdict excess
        dict incr counts $verdict
        lappend lines [format "%s: compression margin %+.4f dB, worst op1db + 8 = %+.4f dB, signs %s" \
            $name [dict get $result margins op1db] $excess $verdict]
    }
    return [list [join $lines \n] $counts]
}

# Whether the search's compression margin and op1db + 8 dBm at the worst of
# p1db's readings, each {op1db bound}, agree in sign. A lower bound under
# -8 dBm decides nothing. Returns {verdict excess}.
proc ::rocsize::evaluate::signs {margin readings} {
    if {![::rocsize::finite $margin]} {
        error "evaluate: the compression margin is not a finite number: $margin"
    }
    if {[llength $readings] == 0} {
        error "evaluate: no p1db reading"
    }
    set worst ""
    foreach reading $readings {
        lassign $reading op1db bound
        if {[llength $reading] != 2 || ![::rocsize::finite $op1db] || $bound ni {0 1}} {
            error "evaluate: a p1db reading is not {op1db bound}: $reading"
        }
        if {$worst eq "" || $op1db < [lindex $worst 0]} {
            set worst $reading
        }
    }
    lassign $worst op1db bound
    set excess [expr {$op1db + 8.0}]
    if {$bound && $excess < 0} {
        return [list undecided $excess]
    }
    return [list [expr {($margin >= 0) == ($excess >= 0) ? "agree" : "differ"}] $excess]
}

# area search

namespace eval ::rocsize::evaluate {
    # Searched variables with their bounds. The search keeps the MIM caps
    # square, and each step draws them to the floorplan's row. Fingers
    # under 1.12 um have no room for the three buses of their pair.
    variable variables {
        {sw_w 1.12 10.0}
        {sw_nf 2 40}
        {sw_l 0.15 0.5}
        {cc_w 2.0 30.0}
        {buf_w 1.12 10.0}
        {buf_nf 2 20}
        {rl_l 1.0 12.0}
    }
    variable opening 0.15
    variable tolerance 0.01

    # The search ends once this many evaluations have brought no fall of
    # the least feasible area by more than the gain, while the simplex
    # spans less than the spread in log units.
    variable patience 40
    variable spread 0.05
    variable gain 0.001
}

# Every key of the start, with the searched ones replaced, squares kept
# square and the whole made drawable. The RF short is not searched: its
# units stay as they start, and its side is the least that meets the rule,
# where both search runs held it.
proc ::rocsize::evaluate::legalize {start point} {
    set sizing [dict merge $start $point]
    dict set sizing cs_n [expr {max(1, round([dict get $sizing cs_n]))}]
    dict set sizing cc_l [dict get $sizing cc_w]
    dict set sizing cs_w [dict get $::rocsize::sizing::bounds cs_w]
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

    # each candidate gets the gate bias references and bypasses that the
    # first cut's rules give for its switches and coupling caps, and its caps
    # drawn to the floorplan's row; one with no such reference fails alone
    variable drawn_as
    set sized {}
    set failed {}
    foreach sizing $candidates {
        if {[catch {::rocsize::firstcut::rebias $parameters $sizing} rebiased]} {
            lappend sized [::rocsize::sizing::fill_row $sizing]
            lappend failed [dict create error $rebiased]
        } else {
            lappend sized $rebiased
            lappend failed ""
            dict set drawn_as [searched $sizing] $rebiased
        }
    }
    set drawn {}
    foreach sizing $sized failure $failed {
        if {$failure eq ""} {
            lappend drawn $sizing
        }
    }
    if {[llength $drawn]} {
        set answers [candidates $drawn $place $parameters $workers]
    } else {
        set seconds [dict create build 0.0 simulate 0.0 runs 0 transients 0]
        set answers {}
    }
    set results {}
    foreach sizing $sized failure $failed {
        if {$failure eq ""} {
            set result [lindex $answers 0]
            set answers [lrange $answers 1 end]
        } else {
            set result $failure
        }
        lappend results $result
        lappend evaluated [list $counter $sizing $result]
    }
    set candidates $sized
    lappend steps [dict merge [dict create step $counter candidates [llength $candidates]] $seconds]
    if {$log ne ""} {
        puts $log [format "step %d: %d candidates, drawn and extracted in %.0f s, %d runs of %d transients in %.0f s" \
            $counter [llength $candidates] [dict get $seconds build] [dict get $seconds runs] \
            [dict get $seconds transients] [dict get $seconds simulate]]
        flush $log
    }
    return $results
}

# The search from a start sizing, limited to a count of evaluations.
proc ::rocsize::evaluate::size {start folder limit {workers ""} {log ""}} {
    variable variables
    variable opening
    variable tolerance
    variable patience
    variable spread
    variable gain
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
    set problem [dict create variables $variables start $point step $opening \
        tolerance $tolerance patience $patience spread $spread gain $gain \
        limit $limit area_limit [dict get $limits area] \
        legalize [list ::rocsize::evaluate::legalize $start] \
        evaluate [list ::rocsize::evaluate::step $folder $parameters $workers $log]]
    if {$log ne ""} {
        dict set problem progress $log
    }
    variable drawn_as [dict create]
    if {[catch {::rocsize::search::minimize $problem} result]} {
        set result [dict create error $result]
    } elseif {[dict exists $result best point]} {
        dict set result best point [winner [dict get $result best point]]
    }
    dict set result steps $steps
    dict set result evaluated $evaluated
    return $result
}

# Values of the searched variables of a sizing, in the search's order.
proc ::rocsize::evaluate::searched {sizing} {
    variable variables
    return [lmap variable $variables {dict get $sizing [lindex $variable 0]}]
}

# The best point as its step drew and evaluated it, references and row
# included, so that the winner written is the sizing that met the rows.
proc ::rocsize::evaluate::winner {point} {
    variable drawn_as
    set key [searched $point]
    if {![dict exists $drawn_as $key]} {
        error "evaluate: the best point was never drawn by a step: $key"
    }
    return [dict get $drawn_as $key]
}

# Short report of a search: its steps, every evaluation and the best.
proc ::rocsize::evaluate::report {result command seconds} {
    variable processes
    variable bench
    variable patience
    variable spread
    variable gain
    set lines [list "# written by $command" ""]
    set reason [expr {[dict exists $result reason] ? [dict get $result reason] : "finding no pass"}]
    lappend lines [format "evaluations %d, stopped by %s, wall time %.0f s" \
        [llength [dict get $result evaluated]] $reason $seconds]
    if {[dict exists $result since_gain]} {
        lappend lines [format "at the end: %d evaluations since the least feasible area last fell, simplex spread %.4f in log units" \
            [dict get $result since_gain] [dict get $result spread]]
    }
    lappend lines [format "criterion: %d evaluations without a fall of more than %g of the least feasible area, and a spread under %g" \
        $patience $gain $spread]
    set build 0.0
    set simulate 0.0
    set runs 0
    set transients 0
    foreach step [dict get $result steps] {
        set build [expr {$build + [dict get $step build]}]
        set simulate [expr {$simulate + [dict get $step simulate]}]
        incr runs [dict get $step runs]
        incr transients [dict get $step transients]
    }
    set parts {}
    dict for {corner entry} $processes {
        set names [lmap {name point} [dict get $entry points] {
            expr {[dict get $point compress] ? "$name with its compression point" : $name}
        }]
        lappend parts "$bench at [join $names {, then }]"
    }
    lappend lines [format "each candidate: %s (%d processes, %d transients)" [join $parts "; "] \
        [dict size $processes] [transients]]
    lappend lines [format "drawing and extraction %.0f s, %d ngspice runs of %d transients %.0f s, the rest in the device bench and the search" \
        $build $runs $transients $simulate]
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
