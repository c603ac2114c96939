namespace eval ::rocsize::datasheet {
    namespace export write compare

    # rows of the table in order: name, label, typical row, bound row,
    # typical bound row
    variable rows {
        gain         "Conversion gain"                          gain_typical       ""          ""
        op1db        "Output 1 dB compression"                  op1db_typical      op1db_bound op1db_bound_typical
        ifbw         "IF -3 dB bandwidth"                       ifbw_typical       bw_bound    bw_bound_typical
        isolation    "LO-to-RF isolation"                       isolation_typical  ""          ""
        isolation_mc "LO-to-RF isolation, mismatch samples"     ""                 ""          ""
        idd          "LO buffer supply current"                 idd_typical        ""          ""
        gain_choke   "Conversion gain, 100 nH in each IF feed"  ""                 ""          ""
        lo2          "Second LO harmonic at RF"                 lo2_typical        ""          ""
        nf           "Single-sideband noise figure"             ""                 ""          ""
        area         "Drawn area"                               ""                 ""          ""
    }

    # port rows: label, frequency, row prefix
    variable ports {
        "LO_P, at the LO"              "915 MHz" port_lo_p
        "LO_N, at the LO"              "915 MHz" port_lo_n
        "LO_P to LO_N, at the LO"      "915 MHz" port_lo_diff
        "LO_P, small probe"            "915 MHz" port_lo_probe_p
        "LO_N, small probe"            "915 MHz" port_lo_probe_n
        "LO_P to LO_N, small probe"    "915 MHz" port_lo_probe_diff
        "RF"                           "925 MHz" port_rf
        "IF_P to IF_N"                 "10 MHz"  port_if_diff
    }

    # the corners whose own condition the plots show, beside the typical one
    variable extremes {ss ff}

    # the one line of the datasheet that names its runs
    variable run_mark "Made from "

    variable digits 5
}

proc ::rocsize::datasheet::contents {path what} {
    if {[catch {open $path r} channel]} {
        error "datasheet: no $what $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# values.csv of a sign-off run as a list of {row where value unit}.
proc ::rocsize::datasheet::read_values {path} {
    package require csv
    set lines [split [string trim [contents $path "values file"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "datasheet: $path does not start with the header row,where,value,unit,netlist"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [::csv::split $line]
        if {[llength $fields] != 5} {
            error "datasheet: $path:$number: expected 5 fields: $line"
        }
        lassign $fields row where value unit netlist
        if {![::rocsize::finite $value]} {
            error "datasheet: $path:$number: not a number: $value"
        }
        if {$netlist ne "layout"} {
            error "datasheet: $path:$number: $row comes from the $netlist, not the extracted layout"
        }
        lappend values [list $row $where $value $unit]
    }
    if {[llength $values] == 0} {
        error "datasheet: $path holds no figure"
    }
    return $values
}

proc ::rocsize::datasheet::read_report {path} {
    package require json
    set text [contents $path "sign-off report"]
    if {[catch {::json::json2dict $text} report] || ![dict exists $report verdict] || ![dict exists $report checks spec]} {
        error "datasheet: $path is no sign-off report with a verdict and a spec check"
    }
    return $report
}

# [[spec]] rows of a configuration or limits file as a dict by name, with
# figure, min, max, unit, about, stretch and samples. Other tables and keys
# are passed over.
proc ::rocsize::datasheet::read_rows {path} {
    set rows [dict create]
    set inside 0
    set row {}
    set number 0
    foreach line [split [contents $path "configuration"] \n] {
        incr number
        set line [string trim $line]
        if {[regexp {^\[} $line]} {
            if {$inside} {
                set rows [add_row $rows $row $path]
            }
            set inside [regexp {^\[\[\s*spec\s*\]\]} $line]
            set row [dict create line $number]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} continue
        if {$key ni {name figure min max unit about stretch samples}} continue
        if {[regexp {^"([^"]*)"$} $value -> text]} {
            set value $text
        } elseif {$value in {true false}} {
            set value [expr {$value eq "true"}]
        } elseif {![::rocsize::finite $value]} {
            error "datasheet: $path:$number: $key takes a string, a number or true or false: $value"
        }
        dict set row $key $value
    }
    if {$inside} {
        set rows [add_row $rows $row $path]
    }
    return $rows
}

proc ::rocsize::datasheet::add_row {rows row path} {
    if {![dict exists $row name]} {
        error "datasheet: $path:[dict get $row line]: a row lacks its name"
    }
    set name [dict get $row name]
    if {[dict exists $rows $name]} {
        error "datasheet: $path: row $name is given twice"
    }
    dict unset row name
    dict unset row line
    dict set rows $name [dict merge {figure "" unit "" about "" stretch 0 samples 0} $row]
    return $rows
}

# Condition of a figure from sign-off's where: a corner with its own
# temperature and supply, or with them set, or a mismatch sample of it.
proc ::rocsize::datasheet::condition {corners where} {
    set sample ""
    if {[regexp {^(\w+) sample ([1-9][0-9]*)$} $where -> corner sample]} {
        set settings {}
    } elseif {![regexp {^(\w+)((?: \w+=\S+)*)$} $where -> corner settings]} {
        error "datasheet: the figure at \"$where\" has no condition"
    }
    if {![dict exists $corners $corner]} {
        error "datasheet: the figure at \"$where\" names no known corner"
    }
    set condition [dict create corner $corner sample $sample]
    foreach key {temp vdd res cap} {
        dict set condition $key [dict get $corners $corner $key]
    }
    foreach {all key value} [regexp -all -inline {(\w+)=(\S+)} $settings] {
        if {$key ni {temp vdd} || ![::rocsize::finite $value]} {
            error "datasheet: the figure at \"$where\" sets $key=$value"
        }
        dict set condition $key $value
    }
    return $condition
}

proc ::rocsize::datasheet::same_condition {first second} {
    foreach key {corner sample} {
        if {[dict get $first $key] ne [dict get $second $key]} {
            return 0
        }
    }
    foreach key {temp vdd} {
        if {abs([dict get $first $key] - [dict get $second $key]) > 1e-9} {
            return 0
        }
    }
    return 1
}

# Every row of the runs, each taken whole from the first run that has it,
# as a dict by row of {run values}, each value {number condition where}.
proc ::rocsize::datasheet::gather {runs corners} {
    set found [dict create]
    set index 0
    foreach run $runs {
        set rows [dict create]
        foreach entry [read_values [file join [lindex $run 0] spec values.csv]] {
            lassign $entry row where value unit
            if {$where eq "the bounding box of mixer"} {
                set condition [dict create corner "" sample "" temp "" vdd "" res "" cap ""]
            } else {
                set condition [condition $corners $where]
            }
            dict lappend rows $row [list $value $condition $where]
        }
        dict for {row values} $rows {
            if {![dict exists $found $row]} {
                dict set found $row [dict create run $index values $values]
            }
        }
        incr index
    }
    return $found
}

# Rows that the datasheet needs and no run holds. A stretch row that the
# first run's report calls not measured is printed as such.
proc ::rocsize::datasheet::missing {found report} {
    variable rows
    variable ports
    set needed {}
    foreach {name label typical bound typical_bound} $rows {
        if {![not_measured $report $name]} {
            lappend needed $name
        }
        lappend needed $typical $bound $typical_bound
    }
    foreach {label frequency row} $ports {
        lappend needed ${row}_r ${row}_x
    }
    set missing {}
    foreach name $needed {
        if {$name ne "" && ![dict exists $found $name] && $name ni $missing} {
            lappend missing $name
        }
    }
    return $missing
}

proc ::rocsize::datasheet::values {found row} {
    if {![dict exists $found $row]} {
        error "datasheet: no run holds the row $row"
    }
    return [dict get $found $row values]
}

# The worst or best of a row's values, as {number condition where}. The
# first of equal values wins.
proc ::rocsize::datasheet::extreme {values sense} {
    if {[llength $values] == 0} {
        error "datasheet: no value to pick from"
    }
    set chosen [lindex $values 0]
    foreach value [lrange $values 1 end] {
        set number [lindex $value 0]
        if {($sense eq "least" && $number < [lindex $chosen 0])
                || ($sense eq "greatest" && $number > [lindex $chosen 0])} {
            set chosen $value
        }
    }
    return $chosen
}

# least for a row with a lower limit, greatest for one with an upper
proc ::rocsize::datasheet::sense {limits} {
    if {[dict exists $limits min]} {
        return {least greatest}
    }
    if {[dict exists $limits max]} {
        return {greatest least}
    }
    error "datasheet: the row has no limit to tell its worst"
}

proc ::rocsize::datasheet::median {numbers} {
    set sorted [lsort -real $numbers]
    set count [llength $sorted]
    if {$count == 0} {
        error "datasheet: no value for a median"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Whether the bound row reads 1 at the condition of a figure. A bound row
# without that condition fails, and so does a flag other than 0 or 1.
proc ::rocsize::datasheet::bounded {found bound condition} {
    if {$bound eq ""} {
        return 0
    }
    foreach value [values $found $bound] {
        lassign $value number at
        if {[same_condition $at $condition]} {
            if {$number ni {0 1 0.0 1.0}} {
                error "datasheet: $bound reads $number, not 0 or 1"
            }
            return [expr {$number == 1}]
        }
    }
    error "datasheet: $bound has no value at [describe $condition]"
}

proc ::rocsize::datasheet::number {value {bound 0}} {
    variable digits
    set text [format %.${digits}g $value]
    if {[string first e $text] >= 0} {
        set text [format [expr {abs($value) >= 1 ? "%.0f" : "%.${digits}f"}] $value]
    }
    if {$bound} {
        return "≥ $text"
    }
    return $text
}

proc ::rocsize::datasheet::describe {condition} {
    if {[dict get $condition corner] eq ""} {
        return "drawn"
    }
    set text "[dict get $condition corner], [number [dict get $condition temp]] C, [number [dict get $condition vdd]] V"
    if {[dict get $condition sample] ne ""} {
        append text ", sample [dict get $condition sample]"
    }
    return $text
}

proc ::rocsize::datasheet::limit {limits} {
    set words {}
    if {[dict exists $limits min]} {
        lappend words "≥ [number [dict get $limits min]]"
    }
    if {[dict exists $limits max]} {
        lappend words "≤ [number [dict get $limits max]]"
    }
    if {[dict get $limits stretch]} {
        lappend words "(stretch)"
    }
    return [join $words " "]
}

proc ::rocsize::datasheet::bench_of {limits} {
    set source [lindex [split [dict get $limits figure] .] 0]
    if {$source eq "mixer"} {
        return layout
    }
    return $source
}

# One line of the row table: row, limit, typical, worst, its condition,
# best, unit, bench.
proc ::rocsize::datasheet::row_line {found limits name label typical bound typical_bound report} {
    set unit [dict get $limits unit]
    set bench [bench_of $limits]
    if {![dict exists $found $name]} {
        if {[dict get $limits stretch] && [not_measured $report $name]} {
            return [list $label [limit $limits] "not measured" "" "" "" $unit $bench]
        }
        error "datasheet: no run holds the row $name"
    }
    set values [values $found $name]

    # area: one drawn figure
    if {$name eq "area"} {
        set value [lindex $values 0 0]
        return [list $label [limit $limits] [number $value] [number $value] "drawn" [number $value] $unit $bench]
    }

    foreach value $values {
        if {[dict get [lindex $value 1] corner] eq ""} {
            error "datasheet: $name has a figure without a condition"
        }
    }
    lassign [sense $limits] worse better

    # mismatch samples: worst, median and best
    if {[dict get $limits samples]} {
        set count [dict get $limits samples]
        if {[llength $values] != $count} {
            error "datasheet: $name holds [llength $values] samples, not $count"
        }
        set worst [extreme $values $worse]
        set best [extreme $values $better]
        set middle [median [lmap value $values {lindex $value 0}]]
        return [list "$label ($count)" [limit $limits] "[number $middle] (median)" [number [lindex $worst 0]] \
            [describe [lindex $worst 1]] [number [lindex $best 0]] $unit $bench]
    }

    # typical: a row of its own, or the point of the row at the typical corner's own condition
    if {$typical ne ""} {
        set points [values $found $typical]
        if {[llength $points] != 1} {
            error "datasheet: $typical holds [llength $points] figures, not one"
        }
    } else {
        set points {}
        foreach value $values {
            if {[typical_condition [lindex $value 1]]} {
                lappend points $value
            }
        }
        if {[llength $points] != 1} {
            error "datasheet: $name has no single figure at tt, 27 C, 1.8 V"
        }
        set typical_bound $bound
    }
    lassign [lindex $points 0] value condition
    if {![typical_condition $condition]} {
        error "datasheet: the typical figure of $name is at [describe $condition], not tt, 27 C, 1.8 V"
    }
    set typical_text [number $value [bounded $found $typical_bound $condition]]

    set worst [extreme $values $worse]
    set best [extreme $values $better]
    return [list $label [limit $limits] $typical_text \
        [number [lindex $worst 0] [bounded $found $bound [lindex $worst 1]]] [describe [lindex $worst 1]] \
        [number [lindex $best 0] [bounded $found $bound [lindex $best 1]]] $unit $bench]
}

proc ::rocsize::datasheet::typical_condition {condition} {
    return [expr {[dict get $condition corner] eq "tt" && [dict get $condition sample] eq ""
        && abs([dict get $condition temp] - 27) < 1e-9 && abs([dict get $condition vdd] - 1.8) < 1e-9}]
}

proc ::rocsize::datasheet::not_measured {report name} {
    foreach note [dict get $report checks spec notes] {
        if {[string match "stretch row $name, not measured*" $note]} {
            return 1
        }
    }
    return 0
}

# The one figure of a row, which must be at tt, 27 C, 1.8 V.
proc ::rocsize::datasheet::typical_value {found name} {
    set values [values $found $name]
    if {[llength $values] != 1} {
        error "datasheet: $name holds [llength $values] figures, not one"
    }
    lassign [lindex $values 0] value condition
    if {![typical_condition $condition]} {
        error "datasheet: $name is at [describe $condition], not tt, 27 C, 1.8 V"
    }
    return $value
}

# Folder of one run of a bench at a row's condition, from the run that holds the row.
proc ::rocsize::datasheet::place {runs found row bench condition} {
    set run [lindex $runs [dict get $found $row run] 0]
    foreach value [values $found $row] {
        lassign $value number at where
        if {[same_condition $at $condition]} {
            set folder [file join $run spec $bench [string map {" " _ = _} $where]]
            if {![file isdirectory $folder]} {
                error "datasheet: no run folder $folder"
            }
            return $folder
        }
    }
    error "datasheet: $row has no figure at [describe $condition]"
}

# Named figures of a post log.
proc ::rocsize::datasheet::post_figures {folder} {
    set figures [dict create]
    set path [file join $folder post.log]
    foreach line [split [string trim [contents $path "post log"]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![::rocsize::finite $value]} {
            error "datasheet: $path: unparsed line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# Conditions of the plots: typical, then each extreme corner at its own
# temperature and supply.
proc ::rocsize::datasheet::plot_conditions {corners} {
    variable extremes
    set conditions [list [dict create corner tt sample "" temp 27 vdd 1.8 res "" cap ""]]
    foreach corner $extremes {
        if {![dict exists $corners $corner]} {
            error "datasheet: the limits name no corner $corner"
        }
        lappend conditions [dict merge [dict get $corners $corner] [dict create corner $corner sample ""]]
    }
    return $conditions
}

proc ::rocsize::datasheet::corner_words {condition} {
    set text [describe $condition]
    set parts {}
    foreach key {res cap} {
        if {[dict get $condition $key] ni {"" nom}} {
            lappend parts "[string map {res R cap C} $key] [dict get $condition $key]"
        }
    }
    if {[llength $parts]} {
        append text " ([join $parts {, }])"
    }
    return $text
}

# rst list table
proc ::rocsize::datasheet::table {title header rows {widths ""}} {
    set lines [list ".. list-table:: $title" "   :header-rows: 1"]
    if {$widths ne ""} {
        lappend lines "   :widths: $widths"
    }
    lappend lines ""
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            if {$cell eq ""} {
                set cell "\\-"
            }
            lappend lines [expr {$first ? "   * - $cell" : "     - $cell"}]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}

proc ::rocsize::datasheet::figure {file caption} {
    return [list ".. figure:: datasheet/$file" "   :width: 90%" "" "   $caption" ""]
}

proc ::rocsize::datasheet::floorplan {path} {
    set rows {}
    set number 0
    foreach line [split [string trim [contents $path "floorplan report"]] \n] {
        incr number
        if {[string index $line 0] eq "#"} continue
        if {![regexp {^(\S.*?)\s{2,}([0-9.]+) (\S+)\s*(.*)$} $line -> name value unit note]} {
            error "datasheet: $path:$number: unparsed line: $line"
        }
        lappend rows [list $name $value $unit [string trim $note]]
    }
    if {[llength $rows] == 0} {
        error "datasheet: $path holds no line"
    }
    return $rows
}

proc ::rocsize::datasheet::gnuplot {script folder} {
    if {[auto_execok gnuplot] eq ""} {
        error "datasheet: gnuplot is not installed"
    }
    set path [file join $folder plot.gp]
    ::rocsize::replace $path $script datasheet
    if {[catch {exec gnuplot $path 2>@1} message]} {
        error "datasheet: gnuplot failed: [lindex [split $message \n] 0]"
    }
}

proc ::rocsize::datasheet::data {folder name lines} {
    set path [file join $folder $name]
    ::rocsize::replace $path [join $lines \n]\n datasheet
    return $path
}

proc ::rocsize::datasheet::terminal {path} {
    return "set terminal pngcairo size 900,600 font 'DejaVu Sans,12'\nset output '$path'\nset grid\nset key bottom right\n"
}

# Layout picture through KLayout's Python module, in the Python that
# PYTHON_EXE names or else python3.
proc ::rocsize::datasheet::layout_picture {gds png} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        set python $::env(PYTHON_EXE)
    } elseif {[set python [auto_execok python3]] eq ""} {
        error "datasheet: PYTHON_EXE is unset and python3 is not on PATH, so KLayout cannot draw the layout"
    }
    if {![file readable $gds]} {
        error "datasheet: no layout $gds"
    }
    set script [file join $::rocsize::root bin layout-picture.py]
    if {[catch {exec {*}$python $script $gds $png 2>@1} message]} {
        error "datasheet: the layout picture failed: [lindex [split $message \n] 0]"
    }
    if {![file exists $png]} {
        error "datasheet: KLayout wrote no $png"
    }
}

# Comparison that model-check wrote, as a dict of its command, values,
# library, limit_db and rows, the rows in the model's order of corners,
# temperatures and supplies.
proc ::rocsize::datasheet::read_model_check {path} {
    package require csv
    set columns $::rocsize::model::columns
    set about [dict create]
    set found [dict create]
    set header 0
    set number 0
    foreach line [split [contents $path "model check"] \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        if {[catch {::csv::split $line} fields]} {
            error "datasheet: $path:$number: unparsed line: $line"
        }

        # command, values file, library note and limit, then the header
        if {!$header} {
            if {$line eq [join $columns ,]} {
                set header 1
                continue
            }
            if {[llength $fields] != 2 || [lindex $fields 0] ni {command values library limit_db}} {
                error "datasheet: $path:$number: unparsed line: $line"
            }
            lassign $fields key value
            if {[dict exists $about $key]} {
                error "datasheet: $path:$number: $key is given twice"
            }
            dict set about $key $value
            continue
        }

        # one condition
        if {[llength $fields] != [llength $columns]} {
            error "datasheet: $path:$number: expected [llength $columns] fields: $line"
        }
        set row [dict create]
        foreach column $columns field $fields {
            dict set row $column $field
        }
        foreach column [lrange $columns 1 end] {
            if {![::rocsize::finite [dict get $row $column]]} {
                error "datasheet: $path:$number: $column is not a number: [dict get $row $column]"
            }
        }
        foreach column {op1db_bound_extracted op1db_bound_model} {
            if {[dict get $row $column] ni {0 1}} {
                error "datasheet: $path:$number: $column reads [dict get $row $column], not 0 or 1"
            }
        }
        foreach {figure unit} {gain db op1db dbm} {
            set difference [expr {[dict get $row ${figure}_model_$unit] - [dict get $row ${figure}_extracted_$unit]}]
            if {abs($difference - [dict get $row ${figure}_difference_db]) > 1e-4} {
                error "datasheet: $path:$number: the $figure difference is not the model's figure less the extracted"
            }
        }
        set corner [dict get $row corner]
        if {![dict exists $::rocsize::model::corners $corner]} {
            error "datasheet: $path:$number: $corner is no corner of the model"
        }
        set key [::rocsize::model::key $corner [dict get $row temp] [dict get $row vdd]]
        if {[dict exists $found $key]} {
            error "datasheet: $path:$number: the condition $corner, [dict get $row temp] C, [dict get $row vdd] V is given twice"
        }
        dict set found $key $row
    }
    if {!$header} {
        error "datasheet: $path lacks the header [join $columns ,]"
    }
    foreach key {command values library limit_db} {
        if {![dict exists $about $key]} {
            error "datasheet: $path lacks its $key line"
        }
    }
    if {![::rocsize::finite [dict get $about limit_db]] || [dict get $about limit_db] <= 0} {
        error "datasheet: $path gives a limit of [dict get $about limit_db] dB"
    }

    # all twelve conditions and no other
    set rows {}
    foreach corner [dict keys $::rocsize::model::corners] {
        foreach {temp vdd} [::rocsize::model::square] {
            set key [::rocsize::model::key $corner $temp $vdd]
            if {![dict exists $found $key]} {
                error "datasheet: $path has no row at $corner, $temp C, $vdd V"
            }
            lappend rows [dict get $found $key]
            dict unset found $key
        }
    }
    if {[dict size $found]} {
        lassign [lindex [dict keys $found] 0] corner temp vdd
        error "datasheet: $path has a row at $corner, $temp C, $vdd V, which the model check does not run"
    }
    return [dict merge $about [dict create rows $rows]]
}

proc ::rocsize::datasheet::model_condition {row} {
    return [dict create corner [dict get $row corner] sample "" temp [dict get $row temp] vdd [dict get $row vdd]]
}

# The check must hold the extracted figures of the datasheet's own run, so
# that a check of another run is refused.
proc ::rocsize::datasheet::model_run {found check} {
    foreach row [dict get $check rows] {
        set condition [model_condition $row]
        foreach {name column} {gain gain_extracted_db op1db op1db_extracted_dbm} {
            set figure ""
            foreach value [values $found $name] {
                if {[same_condition [lindex $value 1] $condition]} {
                    set figure [lindex $value 0]
                    break
                }
            }
            if {$figure eq ""} {
                error "datasheet: no run holds $name at [describe $condition] to hold the model check to"
            }
            if {abs($figure - [dict get $row $column]) > 1e-9} {
                error "datasheet: the model check has the extracted $name at [describe $condition] as [dict get $row $column], the run $figure, so it was made on another run"
            }
        }
        if {[bounded $found op1db_bound $condition] != [dict get $row op1db_bound_extracted]} {
            error "datasheet: the model check and the run disagree on whether the op1db at [describe $condition] is a lower bound"
        }
    }
}

# Largest difference of gain or op1db by magnitude, as {difference row}.
# The first of equal magnitudes wins.
proc ::rocsize::datasheet::model_worst {rows figure} {
    if {[llength $rows] == 0} {
        error "datasheet: no model row to pick from"
    }
    set column ${figure}_difference_db
    set chosen [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {abs([dict get $row $column]) > abs([dict get $chosen $column])} {
            set chosen $row
        }
    }
    return [list [dict get $chosen $column] $chosen]
}

proc ::rocsize::datasheet::model_fails {row limit} {
    return [expr {abs([dict get $row gain_difference_db]) > $limit || abs([dict get $row op1db_difference_db]) > $limit
        || [dict get $row op1db_bound_extracted] || [dict get $row op1db_bound_model]}]
}

proc ::rocsize::datasheet::difference {value} {
    return [format %+.3f $value]
}

# Model section. A failed check is printed with its failing conditions, and
# the datasheet is still made.
proc ::rocsize::datasheet::model_section {check} {
    set limit [dict get $check limit_db]
    set rows {}
    set failing 0
    foreach row [dict get $check rows] {
        set fails [model_fails $row $limit]
        incr failing $fails
        lappend rows [list [dict get $row corner] [number [dict get $row temp]] [number [dict get $row vdd]] \
            [number [dict get $row gain_extracted_db]] [number [dict get $row gain_model_db]] \
            [difference [dict get $row gain_difference_db]] \
            [number [dict get $row op1db_extracted_dbm] [dict get $row op1db_bound_extracted]] \
            [number [dict get $row op1db_model_dbm] [dict get $row op1db_bound_model]] \
            [difference [dict get $row op1db_difference_db]] [expr {$fails ? "fail" : "pass"}]]
    }
    set worst {}
    foreach {figure label} {gain "Conversion gain" op1db "Output 1 dB compression"} {
        lassign [model_worst [dict get $check rows] $figure] value row
        lappend worst [list $label [difference $value] [describe [model_condition $row]]]
    }
    set count [llength $rows]
    if {$failing} {
        set verdict "The model fails the comparison at $failing of the $count conditions."
    } else {
        set verdict "The model passes the comparison at all $count conditions."
    }
    set note [regsub {;\s*do not edit$} [dict get $check library] ""]

    set lines [list "Model" "-----" ""]
    lappend lines "The Verilog-A model (module mixer_va) is run on benches conv and p1db at the $count conditions of the locked corners, and its conversion gain and output 1 dB compression are compared with those of the extracted netlist in the sign-off run named above. A condition fails when either difference exceeds [number $limit] dB or when either op1db is a lower bound (≥). $verdict" ""
    lappend lines "The parameter sets are those of views/mixer_va.lib, $note." ""
    lappend lines {*}[table "Model against the extracted netlist, benches conv and p1db" \
        {Corner "Temp (C)" "VDD (V)" "Gain, extracted (dB)" "Gain, model (dB)" "Gain difference (dB)" \
            "op1db, extracted (dBm)" "op1db, model (dBm)" "op1db difference (dB)" Result} $rows]
    lappend lines {*}[table "Worst differences of the model" {Figure "Difference (dB)" "Worst at"} $worst]
    return $lines
}

# Write the datasheet and its plots. Runs are {folder label} pairs, the
# first a whole sign-off run with its report. Options: limits, config,
# sizing, floorplan, gds, doc, plots, scratch, model.
proc ::rocsize::datasheet::write {runs options} {
    variable rows
    variable ports
    variable run_mark
    if {[llength $runs] == 0} {
        error "datasheet: no run is given"
    }
    foreach key {limits config sizing floorplan gds doc plots scratch model} {
        if {![dict exists $options $key]} {
            error "datasheet: the option $key is missing"
        }
    }
    set check [read_model_check [dict get $options model]]
    set spec [::rocsize::spec::load [dict get $options limits]]
    set corners [dict get $spec corners]
    set report [read_report [file join [lindex $runs 0 0] report.json]]
    set limits [dict merge [read_rows [dict get $options limits]] [read_rows [dict get $options config]]]
    set found [gather $runs $corners]
    set missing [missing $found $report]
    if {[llength $missing]} {
        error "datasheet: no run holds the rows [join $missing {, }]"
    }
    model_run $found $check
    set scratch [dict get $options scratch]
    set plots [dict get $options plots]
    file mkdir $scratch $plots

    # row table
    set table {}
    foreach {name label typical bound typical_bound} $rows {
        if {![dict exists $limits $name]} {
            error "datasheet: no configuration gives the row $name"
        }
        lappend table [row_line $found [dict get $limits $name] $name $label $typical $bound $typical_bound $report]
    }

    # port impedances, with the hand value of the LO input from the first
    # cut's device parameters at tt
    set parameters [::rocsize::firstcut::measure {process tt temp 27 vdd 1.8 res "" cap ""} [file join $scratch device]]
    set hand [::rocsize::ports::hand [::rocsize::sizing::load [dict get $options sizing]] $parameters]
    set side [list [number [dict get $hand r_ohm]] [number [dict get $hand x_ohm]]]
    set pair [list [number [expr {2 * [dict get $hand r_ohm]}]] [number [expr {2 * [dict get $hand x_ohm]}]]]
    set port_rows {}
    foreach {label frequency row} $ports {
        set r [typical_value $found ${row}_r]
        set x [typical_value $found ${row}_x]
        set line [list $label $frequency [number $r] [number $x]]
        switch -- $row {
            port_lo_p - port_lo_n - port_lo_probe_p - port_lo_probe_n {lappend line {*}$side}
            port_lo_diff - port_lo_probe_diff {lappend line {*}$pair}
            default {lappend line "" ""}
        }
        lappend port_rows $line
    }

    # IF port current of the references, from the typical conv run
    set conv [place $runs $found gain_typical conv [dict create corner tt sample "" temp 27 vdd 1.8]]
    set post [post_figures $conv]
    foreach name {iif_p_ua iif_n_ua} {
        if {![dict exists $post $name]} {
            error "datasheet: [file join $conv post.log] lacks $name"
        }
    }

    # plots
    set conditions [plot_conditions $corners]
    set gain_columns {}
    set gain_files {}
    set compression_rows {}
    set compression_files {}
    set index 0
    foreach condition $conditions {
        set row [expr {$index == 0 ? "ifbw_typical" : "ifbw"}]
        set measured [::rocsize::ifbw::gains [place $runs $found $row ifbw $condition]]
        if {$index == 0} {
            set tones [dict get $measured tones]
        } elseif {[dict get $measured tones] ne $tones} {
            error "datasheet: the ifbw runs at [describe $condition] and at tt, 27 C, 1.8 V have different tones"
        }
        set lines {}
        foreach tone $tones gain [dict get $measured gains] {
            lappend lines "[expr {$tone / 1e6}] $gain"
        }
        lappend gain_columns [dict get $measured gains]
        lappend gain_files [data $scratch gain_$index.dat $lines]

        set row [expr {$index == 0 ? "op1db_typical" : "op1db"}]
        set steps [::rocsize::p1db::steps [place $runs $found $row p1db $condition]]
        set steps [lsort -real -index 0 [lmap step $steps {list [dict get $step pin_dbm] [dict get $step pout_dbm]}]]
        set lines {}
        foreach step $steps {
            lassign $step pin pout
            lappend lines "$pin $pout"
            lappend compression_rows [list [corner_words $condition] [number $pin] [number $pout] [number [expr {$pout - $pin}]]]
        }
        lappend compression_files [data $scratch compression_$index.dat $lines]
        incr index
    }
    set titles [lmap condition $conditions {corner_words $condition}]
    set gain_rows {}
    set k 0
    foreach tone $tones {
        lappend gain_rows [concat [number [expr {$tone / 1e6}]] [lmap column $gain_columns {number [lindex $column $k]}]]
        incr k
    }

    set script [terminal [file join $plots gain_if.png]]
    append script "set logscale x\nset xrange \[5:2000\]\nset xlabel 'IF frequency (MHz)'\nset ylabel 'conversion gain (dB)'\nset key bottom left\n"
    append script "plot " [join [lmap file $gain_files title $titles {format "'%s' using 1:2 with linespoints title '%s'" $file $title}] ", "] \n
    gnuplot $script $scratch

    set script [terminal [file join $plots compression.png]]
    append script "set xlabel 'available IF power (dBm)'\nset ylabel 'output power at 925 MHz (dBm)'\nset key top left\n"
    append script "plot " [join [lmap file $compression_files title $titles {format "'%s' using 1:2 with linespoints title '%s'" $file $title}] ", "] \n
    gnuplot $script $scratch

    set samples [lsort -integer -index 0 [lmap value [values $found isolation_mc] {
        list [dict get [lindex $value 1] sample] [lindex $value 0]
    }]]
    set file [data $scratch isolation.dat [lmap sample $samples {join $sample " "}]]
    set floor [dict get $limits isolation_mc min]
    set script [terminal [file join $plots isolation.png]]
    append script "set xlabel 'mismatch sample'\nset ylabel 'LO-to-RF isolation (dB)'\nset yrange \[0:*\]\nset xrange \[0:[expr {[llength $samples] + 1}]\]\n"
    append script "plot '$file' using 1:2 with points pointtype 7 title 'samples', $floor with lines dashtype 2 title 'limit'\n"
    gnuplot $script $scratch

    layout_picture [dict get $options gds] [file join $plots layout.png]

    # document
    set verdict [dict get $report verdict]
    set floorplan_rows [floorplan [dict get $options floorplan]]
    set lines [list ".. generated by bin/rocsize datasheet from sign-off's spec/values.csv and report.json; do not edit" "" \
        "Mixer datasheet" "===============" ""]
    lappend lines "$run_mark[join [lmap run $runs {lindex $run 1}] {, and }]. The verdict of the sign-off run is $verdict, with its open items in the project's pending list. The model figures are from [dict get $check command]." ""
    lappend lines {*}[description]

    lappend lines "Ports" "-----" ""
    lappend lines {*}[table "Ports of mixer" {Port Direction Function} [list \
        {VDD supply "1.8 V nominal, 1.62 V to 1.98 V"} \
        {VSS supply "ground, substrate and guard ring"} \
        {"LO_P, LO_N" input "differential LO, 0 dBm available at 915 MHz from 2 x 50 ohm"} \
        [list "IF_P, IF_N" input "differential IF at 0 V common mode; each side must have a DC path to ground for the bias reference current ([number [dict get $post iif_p_ua]] uA into IF_P and [number [dict get $post iif_n_ua]] uA into IF_N at tt, 27 C, 1.8 V, bench conv)"] \
        {RF output "single-ended RF into a 50 ohm load to ground, no series capacitor"}] {15 10 75}]

    lappend lines "Specification" "-------------" ""
    lappend lines "Every figure is simulated on the extracted layout. The typical column is tt at 27 C and 1.8 V, and the worst figure is given with its corner, temperature and supply. A figure marked ≥ is a lower bound, because its sweep ended before its limit point." ""
    lappend lines {*}[table "Figures of mixer" {Row Limit Typical Worst "Worst at" Best Unit Bench} $table]
    lappend lines {*}[corner_table $corners]

    lappend lines "Port impedances" "---------------" ""
    lappend lines "The impedances are read from the ports bench at tt, 27 C, 1.8 V with the LO running at 0 dBm, each port behind its 50 ohm source or load. The LO input is read twice: at the LO tone itself, which is what the 0 dBm LO source sees, and as the small-signal impedance of an in-phase step of 10 percent in the LO amplitude. The RF output is read with a -30 dBm probe at 925 MHz and the IF input with a -30 dBm differential probe at 10 MHz." ""
    lappend lines "The hand value of one LO side is Rt in parallel with Cin in series with the buffer gate, whose load is its gate capacitance plus its overlap times one plus the buffer gain, with the bias resistor across it. It takes the first cut's device parameters at tt, 27 C, 1.8 V (Rt [number [dict get $hand rt_ohm]] ohm, Cin [number [dict get $hand cin_ff]] fF, gate load [number [dict get $hand gate_ff]] fF at a buffer gain of [number [dict get $hand buffer_gain]]). The pair's hand value is twice that of one side." ""
    lappend lines {*}[table "Port impedances at tt, 27 C, 1.8 V" {Port Frequency "R (ohm)" "X (ohm)" "Hand R (ohm)" "Hand X (ohm)"} $port_rows]

    lappend lines "Supply current and area" "-----------------------" ""
    lappend lines "Only the LO buffer and the bias references draw supply current. The idd row above gives it with the LO applied. The drawn area and its split are taken from the floorplan report." ""
    lappend lines {*}[table "Floorplan of mixer" {Part Value Unit Note} $floorplan_rows]

    lappend lines "Behaviour around the operating point" "------------------------------------" ""
    lappend lines {*}[figure gain_if.png "Conversion gain against IF frequency, bench ifbw with -30 dBm tones, at [join $titles {; }]."]
    lappend lines {*}[table "Conversion gain (dB) against IF frequency, bench ifbw" [concat [list "IF (MHz)"] $titles] $gain_rows]
    lappend lines {*}[figure compression.png "Output power at 925 MHz against available IF power, bench p1db, at [join $titles {; }]."]
    lappend lines {*}[table "Compression steps, bench p1db" {Condition "Pin (dBm)" "Pout (dBm)" "Gain (dB)"} $compression_rows]
    lappend lines {*}[figure isolation.png "LO-to-RF isolation of the [llength $samples] fixed-seed mismatch samples, bench conv, at tt, 27 C, 1.8 V, with the specification's limit."]
    lappend lines {*}[figure layout.png "Layout of mixer as drawn from the sign-off run's GDS, [number [lindex $floorplan_rows 0 1]] um2."]

    lappend lines {*}[model_section $check]

    ::rocsize::replace [dict get $options doc] [join $lines \n] datasheet
    return [dict get $options doc]
}

proc ::rocsize::datasheet::description {} {
    return [list \
        "The mixer is a passive upconversion mixer for 915 MHz on sky130A with its LO buffer. Two nfet_01v8 switches, pumped in antiphase by a common-source LO buffer, commutate the differential IF onto the single-ended RF output, where the LO cancels. Each switch gate is biased from a reference on its own IF node. Only the LO buffer and the bias references draw supply current." ""]
}

proc ::rocsize::datasheet::corner_table {corners} {
    set rows {}
    dict for {name corner} $corners {
        set passives [expr {[dict get $corner res] eq "" ? "typical" : "R [dict get $corner res], C [dict get $corner cap]"}]
        lappend rows [list $name [dict get $corner process] $passives]
    }
    return [concat [list "The locked rows run every corner at -40 C and 125 C and at 1.62 V and 1.98 V. The isolation samples and the typical figures run tt at 27 C and 1.8 V." ""] \
        [table "Corners" {Corner Process "Resistors and capacitors"} $rows]]
}

# Lines where two datasheets differ, the line that names the runs aside,
# each as its number in the generated one and both texts.
proc ::rocsize::datasheet::compare {committed generated} {
    variable run_mark
    set texts {}
    foreach path [list $committed $generated] {
        set lines [split [string trimright [contents $path datasheet] \n] \n]
        set marks [lsearch -all $lines "$run_mark*"]
        if {[llength $marks] != 1} {
            error "datasheet: $path has [llength $marks] lines that name the runs, not one"
        }
        set mark [lindex $marks 0]
        lappend texts [lreplace $lines $mark $mark]
    }
    lassign $texts first second
    set differences {}
    set count [expr {max([llength $first], [llength $second])}]
    for {set k 0} {$k < $count} {incr k} {
        if {[lindex $first $k] ne [lindex $second $k] || $k >= [llength $first] || $k >= [llength $second]} {
            set number [expr {$k < $mark ? $k + 1 : $k + 2}]
            lappend differences "$number: [lindex $first $k] | [lindex $second $k]"
        }
    }
    return $differences
}
