source [file join [file dirname [file normalize [info script]]] support.tcl]

set limits [file join $root signoff mixer.limits.toml]
set config [file join $root signoff mixer.toml]
set corners [dict get [::rocsize::spec::load $limits] corners]
set rows [dict merge [::rocsize::datasheet::read_rows $limits] [::rocsize::datasheet::read_rows $config]]
set report [dict create verdict OPEN checks [dict create spec [dict create notes {
    "stretch row nf, not measured: there is no \[\[bench\]\] named noise yet"
}]]]

# a run folder holding the given values.csv lines under the header
proc run_with {name lines} {
    set folder [scratch datasheet $name]
    file mkdir [file join $folder spec]
    write_file [file join $folder spec values.csv] [join [linsert $lines 0 row,where,value,unit,netlist] \n]\n
    return $folder
}

proc found_with {name lines} {
    return [::rocsize::datasheet::gather [list [list [run_with $name $lines] $name]] $::corners]
}

proc line_of {name found} {
    foreach {row label typical bound typical_bound} $::rocsize::datasheet::rows {
        if {$row eq $name} {
            return [::rocsize::datasheet::row_line $found [dict get $::rows $name] $name $label \
                $typical $bound $typical_bound $::report]
        }
    }
    error "no datasheet row $name"
}

set gain_lines {
    "gain,ss temp=125 vdd=1.62,-9.11939,dB,layout"
    "gain,ff temp=-40 vdd=1.98,-7.79038,dB,layout"
    "gain,tt temp=-40 vdd=1.62,-8.15003,dB,layout"
    "gain_typical,tt,-8.2,dB,layout"
}

# values file

test datasheet-1.1 {a missing values file fails} -body {
    ::rocsize::datasheet::read_values [file join [scratch datasheet none] values.csv]
} -returnCodes error -match glob -result {datasheet: no values file */values.csv}

test datasheet-1.2 {a values file with another header fails} -body {
    set path [file join [scratch datasheet header] values.csv]
    write_file $path "row,value,unit\ngain,-9,dB\n"
    ::rocsize::datasheet::read_values $path
} -returnCodes error -match glob -result {datasheet: * does not start with the header row,where,value,unit,netlist}

test datasheet-1.3 {a word where a figure stands fails on its line} -body {
    ::rocsize::datasheet::read_values [file join [run_with garbled {"gain,tt temp=27 vdd=1.8,-9,dB,layout" "gain,ss,minus nine,dB,layout"}] spec values.csv]
} -returnCodes error -match glob -result {datasheet: *values.csv:3: not a number: minus nine}

test datasheet-1.4 {a line with a field missing fails} -body {
    ::rocsize::datasheet::read_values [file join [run_with short {"gain,tt,-9,dB"}] spec values.csv]
} -returnCodes error -match glob -result {datasheet: *values.csv:2: expected 5 fields: gain,tt,-9,dB}

test datasheet-1.5 {a figure of the schematic fails} -body {
    ::rocsize::datasheet::read_values [file join [run_with schematic {"gain,tt,-9,dB,schematic"}] spec values.csv]
} -returnCodes error -match glob -result {datasheet: *:2: gain comes from the schematic, not the extracted layout}

test datasheet-1.6 {a values file with the header alone fails} -body {
    ::rocsize::datasheet::read_values [file join [run_with empty {}] spec values.csv]
} -returnCodes error -match glob -result {datasheet: * holds no figure}

test datasheet-1.7 {a report without a verdict fails} -body {
    set path [file join [scratch datasheet report] report.json]
    write_file $path "{\"name\": \"mixer\"}"
    ::rocsize::datasheet::read_report $path
} -returnCodes error -match glob -result {datasheet: * is no sign-off report with a verdict and a spec check}

test datasheet-1.8 {a row without its name fails} -body {
    set path [file join [scratch datasheet rows] mixer.toml]
    write_file $path "\[\[spec\]\]\nfigure = \"conv.gain_db\"\nmin = -10\n"
    ::rocsize::datasheet::read_rows $path
} -returnCodes error -match glob -result {datasheet: *mixer.toml:1: a row lacks its name}

# conditions

test datasheet-2.1 {a corner with its temperature and supply set} -body {
    set condition [::rocsize::datasheet::condition $corners "ss temp=-40 vdd=1.98"]
    list [dict get $condition corner] [dict get $condition temp] [dict get $condition vdd] [dict get $condition res]
} -result {ss -40 1.98 low}

test datasheet-2.2 {a corner alone takes its own temperature and supply} -body {
    set condition [::rocsize::datasheet::condition $corners ff]
    list [dict get $condition temp] [dict get $condition vdd]
} -result {-40 1.98}

test datasheet-2.3 {a mismatch sample runs at its corner's own condition} -body {
    set condition [::rocsize::datasheet::condition $corners "tt sample 32"]
    list [dict get $condition sample] [dict get $condition temp] [dict get $condition vdd]
} -result {32 27 1.8}

test datasheet-2.4 {a figure without a condition fails} -body {
    ::rocsize::datasheet::condition $corners "the worst of all"
} -returnCodes error -result {datasheet: the figure at "the worst of all" has no condition}

test datasheet-2.5 {a figure at an unknown corner fails} -body {
    ::rocsize::datasheet::condition $corners "sf temp=27 vdd=1.8"
} -returnCodes error -result {datasheet: the figure at "sf temp=27 vdd=1.8" names no known corner}

test datasheet-2.6 {a condition that sets another parameter fails} -body {
    ::rocsize::datasheet::condition $corners "tt cload=4p"
} -returnCodes error -result {datasheet: the figure at "tt cload=4p" sets cload=4p}

# worst and best

test datasheet-3.1 {the least of two unequal values, in both orders} -body {
    set a [list -9.2 {} a]
    set b [list -8.1 {} b]
    list [lindex [::rocsize::datasheet::extreme [list $a $b] least] 2] [lindex [::rocsize::datasheet::extreme [list $b $a] least] 2]
} -result {a a}

test datasheet-3.2 {the greatest of two unequal values, in both orders} -body {
    set a [list 2.1 {} a]
    set b [list 2.3 {} b]
    list [lindex [::rocsize::datasheet::extreme [list $a $b] greatest] 2] [lindex [::rocsize::datasheet::extreme [list $b $a] greatest] 2]
} -result {b b}

test datasheet-3.3 {the gain row takes its worst at ss, 125 C, 1.62 V and its best at ff} -body {
    lassign [line_of gain [found_with gain $gain_lines]] label limit typical worst where best
    list $limit $typical $worst $where $best
} -result {{≥ -10} -8.2 -9.1194 {ss, 125 C, 1.62 V} -7.7904}

test datasheet-3.4 {the gain row read in reverse order gives the same worst and best} -body {
    lassign [line_of gain [found_with reverse [lreverse $gain_lines]]] label limit typical worst where best
    list $worst $where $best
} -result {-9.1194 {ss, 125 C, 1.62 V} -7.7904}

test datasheet-3.5 {the current row, with an upper limit, takes the greatest as its worst} -body {
    lassign [line_of idd [found_with idd {
        "idd,ff temp=-40 vdd=1.98,2.33232,mA,layout"
        "idd,tt temp=125 vdd=1.62,1.52201,mA,layout"
        "idd_typical,tt temp=27.0 vdd=1.8,1.8,mA,layout"
    }]] label limit typical worst where best
    list $limit $typical $worst $where $best
} -result {{≤ 4} 1.8 2.3323 {ff, -40 C, 1.98 V} 1.522}

test datasheet-3.6 {the isolation samples give their worst, median and best} -body {
    set lines {}
    for {set k 1} {$k <= 40} {incr k} {
        lappend lines "isolation_mc,tt sample $k,[expr {50 + $k}],dB,layout"
    }
    lassign [line_of isolation_mc [found_with samples $lines]] label limit typical worst where best
    list $label $typical $worst $where $best
} -result {{LO-to-RF isolation, mismatch samples (40)} {70.5 (median)} 51 {tt, 27 C, 1.8 V, sample 1} 90}

test datasheet-3.7 {39 isolation samples fail} -body {
    set lines {}
    for {set k 1} {$k <= 39} {incr k} {
        lappend lines "isolation_mc,tt sample $k,[expr {50 + $k}],dB,layout"
    }
    line_of isolation_mc [found_with fewer $lines]
} -returnCodes error -result {datasheet: isolation_mc holds 39 samples, not 40}

# typical figures and bounds

test datasheet-4.1 {a row without its typical figure fails} -body {
    line_of gain [found_with typical [lrange $gain_lines 0 2]]
} -returnCodes error -result {datasheet: no run holds the row gain_typical}

test datasheet-4.2 {the missing typical figures are all named} -body {
    ::rocsize::datasheet::missing [found_with named [lrange $gain_lines 0 2]] $report
} -match glob -result {gain_typical op1db op1db_typical op1db_bound op1db_bound_typical ifbw *port_lo_probe_diff_x port_rf_r port_rf_x port_if_diff_r port_if_diff_x}

test datasheet-4.3 {a typical figure at another condition fails} -body {
    line_of gain [found_with elsewhere [list {*}[lrange $gain_lines 0 2] "gain_typical,tt temp=125 vdd=1.8,-8.2,dB,layout"]]
} -returnCodes error -result {datasheet: the typical figure of gain is at tt, 125 C, 1.8 V, not tt, 27 C, 1.8 V}

test datasheet-4.4 {a row that no run holds fails} -body {
    line_of gain [found_with nothing {"idd,tt,1.8,mA,layout"}]
} -returnCodes error -result {datasheet: no run holds the row gain}

test datasheet-4.5 {an unmeasured stretch row is printed as not measured} -body {
    lindex [line_of nf [found_with noise {"idd,tt,1.8,mA,layout"}]] 2
} -result {not measured}

test datasheet-4.6 {a bandwidth with its bound flag set is printed as a lower bound} -body {
    lassign [line_of ifbw [found_with bound {
        "ifbw,ss temp=125 vdd=1.62,1070.0,MHz,layout"
        "ifbw,ff temp=-40 vdd=1.98,900.0,MHz,layout"
        "ifbw_typical,tt,1070.0,MHz,layout"
        "bw_bound,ss temp=125 vdd=1.62,1.0,,layout"
        "bw_bound,ff temp=-40 vdd=1.98,0.0,,layout"
        "bw_bound_typical,tt,1.0,,layout"
    }]] label limit typical worst where best
    list $typical $worst $where $best
} -result {{≥ 1070} 900 {ff, -40 C, 1.98 V} {≥ 1070}}

test datasheet-4.7 {a bound flag without the condition of its figure fails} -body {
    line_of ifbw [found_with flagless {
        "ifbw,ss temp=125 vdd=1.62,1070.0,MHz,layout"
        "ifbw_typical,tt,1070.0,MHz,layout"
        "bw_bound,ss temp=-40 vdd=1.62,1.0,,layout"
        "bw_bound_typical,tt,1.0,,layout"
    }]
} -returnCodes error -result {datasheet: bw_bound has no value at ss, 125 C, 1.62 V}

test datasheet-4.8 {a bound flag of 0.5 fails} -body {
    line_of ifbw [found_with half {
        "ifbw,ss temp=125 vdd=1.62,1070.0,MHz,layout"
        "ifbw_typical,tt,1070.0,MHz,layout"
        "bw_bound,ss temp=125 vdd=1.62,0.5,,layout"
        "bw_bound_typical,tt,0.0,,layout"
    }]
} -returnCodes error -result {datasheet: bw_bound reads 0.5, not 0 or 1}

test datasheet-4.9 {a row taken whole from the first run that holds it} -body {
    set first [run_with first [lrange $gain_lines 0 2]]
    set second [run_with second {"gain,ff temp=125 vdd=1.62,-12.0,dB,layout" "gain_typical,tt,-8.2,dB,layout"}]
    set found [::rocsize::datasheet::gather [list [list $first a] [list $second b]] $corners]
    list [llength [::rocsize::datasheet::values $found gain]] [dict get $found gain_typical run]
} -result {3 1}

test datasheet-4.10 {a large limit is printed whole and a figure to five digits} -body {
    list [::rocsize::datasheet::number 12000] [::rocsize::datasheet::number 5453.3574] [::rocsize::datasheet::number -9.11939 1]
} -result {12000 5453.4 {≥ -9.1194}}

test datasheet-4.11 {a gain figure given for the bounding box, without a condition, fails} -body {
    line_of gain [found_with box [list {*}$gain_lines "gain,the bounding box of mixer,-9.5,dB,layout"]]
} -returnCodes error -result {datasheet: gain has a figure without a condition}

test datasheet-4.12 {the run folder of a row at the corner's own condition is named by the corner alone} -body {
    set folder [run_with place {"gain_typical,tt,-8.2,dB,layout"}]
    file mkdir [file join $folder spec conv tt]
    set found [::rocsize::datasheet::gather [list [list $folder place]] $corners]
    file tail [::rocsize::datasheet::place [list [list $folder place]] $found gain_typical conv \
        [dict create corner tt sample "" temp 27 vdd 1.8]]
} -result tt

test datasheet-4.13 {a run folder that is not there fails} -body {
    set folder [run_with noplace {"gain_typical,tt temp=27.0 vdd=1.8,-8.2,dB,layout"}]
    set found [::rocsize::datasheet::gather [list [list $folder place]] $corners]
    ::rocsize::datasheet::place [list [list $folder place]] $found gain_typical conv \
        [dict create corner tt sample "" temp 27 vdd 1.8]
} -returnCodes error -match glob -result {datasheet: no run folder */spec/conv/tt_temp_27.0_vdd_1.8}

# comparison with the committed datasheet

proc sheet {name lines} {
    set path [file join [scratch datasheet compare $name] datasheet.rst]
    write_file $path [join $lines \n]\n
    return $path
}

test datasheet-5.1 {two datasheets that differ only in the line naming the runs agree} -body {
    ::rocsize::datasheet::compare [sheet a {title "Made from run a." "gain -9.119"}] [sheet b {title "Made from run b." "gain -9.119"}]
} -result {}

test datasheet-5.2 {a changed figure is a difference} -body {
    ::rocsize::datasheet::compare [sheet c {title "Made from run a." "gain -9.119"}] [sheet d {title "Made from run a." "gain -9.120"}]
} -result {{3: gain -9.119 | gain -9.120}}

test datasheet-5.3 {a generated datasheet with a line more differs} -body {
    llength [::rocsize::datasheet::compare [sheet e {title "Made from run a."}] [sheet f {title "Made from run a." "op1db -5.6"}]]
} -result 1

test datasheet-5.4 {a datasheet without the line naming the runs fails} -body {
    ::rocsize::datasheet::compare [sheet g {title "gain -9.119"}] [sheet h {title "Made from run a." "gain -9.119"}]
} -returnCodes error -match glob -result {datasheet: *datasheet.rst has 0 lines that name the runs, not one}

test datasheet-5.5 {a missing committed datasheet fails} -body {
    ::rocsize::datasheet::compare [file join [scratch datasheet compare none] datasheet.rst] [sheet i {"Made from run a."}]
} -returnCodes error -match glob -result {datasheet: no datasheet *}

# tools and reports

test datasheet-6.1 {plots fail without gnuplot} -setup {
    set saved $::env(PATH)
    set ::env(PATH) [scratch datasheet nopath]
} -body {
    ::rocsize::datasheet::gnuplot "plot x\n" [scratch datasheet gnuplot]
} -cleanup {
    set ::env(PATH) $saved
} -returnCodes error -result {datasheet: gnuplot is not installed}

test datasheet-6.2 {the layout picture fails without PYTHON_EXE and python3} -setup {
    set saved [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : ""}]
    set path $::env(PATH)
    unset -nocomplain ::env(PYTHON_EXE)
    set ::env(PATH) [scratch datasheet nopython]
    auto_reset
} -body {
    ::rocsize::datasheet::layout_picture nothing.gds nothing.png
} -cleanup {
    set ::env(PATH) $path
    auto_reset
    if {$saved ne ""} {
        set ::env(PYTHON_EXE) $saved
    }
} -returnCodes error -result {datasheet: PYTHON_EXE is unset and python3 is not on PATH, so KLayout cannot draw the layout}

test datasheet-6.2a {the layout picture of a missing GDS fails} -body {
    ::rocsize::datasheet::layout_picture [file join [scratch datasheet nogds] mixer.gds] nothing.png
} -returnCodes error -match glob -result {datasheet: no layout */mixer.gds}

test datasheet-6.3 {a floorplan line that does not parse fails} -body {
    set path [file join [scratch datasheet floorplan] floorplan.txt]
    write_file $path "# written by hand\ndrawn area            5453.4 um2  (59.58 x 91.53 um)\nsomething odd\n"
    ::rocsize::datasheet::floorplan $path
} -returnCodes error -match glob -result {datasheet: *floorplan.txt:3: unparsed line: something odd}

test datasheet-6.4 {the committed floorplan report reads into rows} -body {
    lindex [::rocsize::datasheet::floorplan [file join $root reports floorplan.txt]] 0
} -result {{drawn area} 4683.8 um2 {(59.50 x 78.72 um)}}

test datasheet-6.5 {a datasheet without runs, or without the sizing option, fails} -body {
    list [catch {::rocsize::datasheet::write {} {}} first] $first \
        [catch {::rocsize::datasheet::write {{build/signoff/mixer run}} {limits a config b floorplan c gds d doc e plots f scratch g}} second] $second
} -result {1 {datasheet: no run is given} 1 {datasheet: the option sizing is missing}}

# model check

set model_values [file join $cases model_values.csv]

# model check of the values fixture, the model equal to the extracted but
# for the changes given by condition
proc model_check {name {changes {}}} {
    set extracted [::rocsize::model::extracted $::model_values]
    set model $extracted
    dict for {key change} $changes {
        dict for {figure value} $change {
            dict set model $key $figure [expr {[dict get $model $key $figure] + $value}]
        }
    }
    set path [file join [scratch datasheet model $name] check.csv]
    ::rocsize::model::write_comparison $path $model $extracted {
        command "bin/rocsize model-check model_values.csv" values model_values.csv
        library "written by hand for the tests; do not edit"
    }
    return $path
}

# model check with each line passed through a command
proc model_edited {name command} {
    set path [model_check $name]
    set lines [split [contents $path] \n]
    write_file $path [join [apply [list lines $command] $lines] \n]
    return $path
}

proc model_found {} {
    set lines [lrange [split [string trim [contents $::model_values]] \n] 1 end]
    return [::rocsize::datasheet::gather [list [list [run_with model_run $lines] run]] $::corners]
}

test datasheet-7.1 {the model check reads back as it was written} -body {
    set check [::rocsize::datasheet::read_model_check [model_check trip {{ss 125 1.62} {gain_db 0.25 op1db_dbm -0.5}}]]
    set extracted [::rocsize::model::extracted $model_values]
    set wrong 0
    foreach row [dict get $check rows] {
        set key [::rocsize::model::key [dict get $row corner] [dict get $row temp] [dict get $row vdd]]
        foreach {column figure} {gain_extracted_db gain_db op1db_extracted_dbm op1db_dbm} {
            if {[dict get $row $column] != [dict get $extracted $key $figure]} {
                incr wrong
            }
        }
    }
    set row [lindex [dict get $check rows] 6]
    list [dict get $check command] [dict get $check limit_db] [llength [dict get $check rows]] $wrong \
        [dict get $row corner] [dict get $row temp] [dict get $row vdd] \
        [dict get $row gain_model_db] [dict get $row gain_difference_db] [dict get $row op1db_difference_db] \
        [dict get $row op1db_bound_model]
} -result {{bin/rocsize model-check model_values.csv} 1.0 12 0 ss 125 1.62 -8.86939 0.250000 -0.500000 0}

test datasheet-7.2 {a missing model check fails} -body {
    ::rocsize::datasheet::read_model_check [file join [scratch datasheet model none] check.csv]
} -returnCodes error -match glob -result {datasheet: no model check */check.csv}

test datasheet-7.3 {a garbled line of the model check fails on its line} -body {
    ::rocsize::datasheet::read_model_check [model_edited garbled {
        lmap line $lines {regsub {^tt,125,1.98,.*$} $line {tt;125;1.98;-8.5}}
    }]
} -returnCodes error -match glob -result {datasheet: *check.csv:10: expected 11 fields: tt;125;1.98;-8.5}

test datasheet-7.4 {a model check without one of the twelve conditions fails} -body {
    ::rocsize::datasheet::read_model_check [model_edited missing {
        lsearch -all -inline -not -glob $lines {ff,-40,1.98,*}
    }]
} -returnCodes error -match glob -result {datasheet: *check.csv has no row at ff, -40 C, 1.98 V}

test datasheet-7.5 {a figure of the model check that is not a number fails} -body {
    ::rocsize::datasheet::read_model_check [model_edited number {
        lmap line $lines {regsub {^(ss,-40,1.62,[^,]*),[^,]*,} $line {\1,-8.4x,}}
    }]
} -returnCodes error -match glob -result {datasheet: *check.csv:11: gain_model_db is not a number: -8.4x}

test datasheet-7.6 {a difference that is not the model less the extracted fails} -body {
    ::rocsize::datasheet::read_model_check [model_edited difference {
        lmap line $lines {regsub {^(tt,-40,1.62,[^,]*,[^,]*),[^,]*,} $line {\1,0.5,}}
    }]
} -returnCodes error -match glob -result {datasheet: *check.csv:7: the gain difference is not the model's figure less the extracted}

test datasheet-7.7 {a model check without its limit or its header fails} -body {
    list [catch {::rocsize::datasheet::read_model_check [model_edited limit {lsearch -all -inline -not -glob $lines limit_db,*}]} first] $first \
        [catch {::rocsize::datasheet::read_model_check [model_edited header {lsearch -all -inline -not -glob $lines corner,*}]} second] $second
} -match glob -result {1 {datasheet: *check.csv lacks its limit_db line} 1 {datasheet: *check.csv:6: unparsed line: tt,-40,1.62,*}}

test datasheet-7.8 {the worst difference is picked from unequal values in both orders} -body {
    set result {}
    foreach changes {
        {{tt -40 1.62} {gain_db 0.3 op1db_dbm -0.2} {ff 125 1.98} {gain_db -0.5 op1db_dbm 0.7}}
        {{tt -40 1.62} {gain_db -0.5 op1db_dbm 0.7} {ff 125 1.98} {gain_db 0.3 op1db_dbm -0.2}}
    } {
        set rows [dict get [::rocsize::datasheet::read_model_check [model_check order $changes]] rows]
        foreach figure {gain op1db} {
            foreach list [list $rows [lreverse $rows]] {
                lassign [::rocsize::datasheet::model_worst $list $figure] value row
                lappend result [format %+.3f $value] [dict get $row corner] [dict get $row temp]
            }
        }
    }
    set result
} -result {-0.500 ff 125 -0.500 ff 125 +0.700 ff 125 +0.700 ff 125 -0.500 tt -40 -0.500 tt -40 +0.700 tt -40 +0.700 tt -40}

test datasheet-7.9 {a failed check is printed, with a difference just past 1 dB marked as failing} -body {
    set check [::rocsize::datasheet::read_model_check [model_check past {
        {ss 125 1.62} {op1db_dbm 1.001} {tt 125 1.98} {gain_db -0.999}
    }]]
    set lines [::rocsize::datasheet::model_section $check]
    set index [lsearch -exact $lines "     - +1.001"]
    list [lindex $lines $index] [lindex $lines $index+1] \
        [lindex $lines [expr {[lsearch -exact $lines "     - -0.999"] + 4}]] \
        [expr {[lsearch -glob $lines "*The model fails the comparison at 1 of the 12 conditions."] >= 0}] \
        [expr {[lsearch -glob $lines "*exceeds 1 dB*"] >= 0}]
} -result {{     - +1.001} {     - fail} {     - pass} 1 1}

test datasheet-7.10 {a check that passes says so, and names the fit of its parameter sets} -body {
    set lines [::rocsize::datasheet::model_section [::rocsize::datasheet::read_model_check [model_check pass]]]
    list [expr {[lsearch -glob $lines "*passes the comparison at all 12 conditions."] >= 0}] \
        [lsearch -inline -glob $lines "The parameter sets*"] [llength [lsearch -all -exact $lines "     - fail"]]
} -result {1 {The parameter sets are those of views/mixer_va.lib, written by hand for the tests.} 0}

test datasheet-7.11 {an op1db that is a lower bound is printed as one and fails} -body {
    set check [::rocsize::datasheet::read_model_check [model_check bound {{ff -40 1.62} {op1db_bound 1}}]]
    set lines [::rocsize::datasheet::model_section $check]
    set index [lsearch -glob $lines "     - ≥ *"]
    list [lindex $lines $index] [lindex $lines $index+2]
} -result {{     - ≥ -3.9057} {     - fail}}

test datasheet-7.12 {the model check of the datasheet's own run is taken} -body {
    ::rocsize::datasheet::model_run [model_found] [::rocsize::datasheet::read_model_check [model_check own]]
} -result {}

test datasheet-7.13 {a model check of another run is refused} -body {
    set path [model_check other]
    write_file $path [string map {,-8.40884, ,-8.5, -8.40884, -8.5,} [contents $path]]
    set check [::rocsize::datasheet::read_model_check $path]
    ::rocsize::datasheet::model_run [model_found] $check
} -returnCodes error -result {datasheet: the model check has the extracted gain at ss, -40 C, 1.62 V as -8.5, the run -8.40884, so it was made on another run}

test datasheet-7.14 {a datasheet without its model check fails before any run} -body {
    ::rocsize::datasheet::write {{build/signoff/mixer run}} [dict create limits $limits config $config sizing a \
        floorplan b gds c doc d plots e scratch f model [file join [scratch datasheet model absent] check.csv]]
} -returnCodes error -match glob -result {datasheet: no model check */absent/check.csv}

cleanupTests
