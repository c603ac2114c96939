namespace eval ::rocsize::model {
    namespace export compile elements fit write_library read_library extracted compare check write_comparison

    # corners as sign-off runs them, each with the first cut's device
    # condition that its starting values come from
    variable corners {
        tt {condition {process tt res "" cap ""} devices tt}
        ss {condition {process ss res low cap low} devices ss_125c_1v62}
        ff {condition {process ff res low cap low} devices ff_m40c_1v98}
    }
    variable temperatures {-40 125}
    variable supplies {1.62 1.98}

    # the two corners of the temperature and supply square that the fit
    # uses, the other two being compared only
    variable fitted {{-40 1.62} {125 1.98}}

    variable limit 1.0

    # columns of the comparison that model-check writes for the datasheet
    variable columns {corner temp vdd gain_extracted_db gain_model_db gain_difference_db
        op1db_extracted_dbm op1db_model_dbm op1db_difference_db op1db_bound_extracted op1db_bound_model}

    variable tnom 27.0
    variable slope_factor 1.3
    variable kt1 -1e-3
    variable ute -1.5

    # fitted parameters: start, finite step, least, greatest and the most
    # that one iteration may move it
    variable knobs {
        sw_scale  {1.0 0.05 0.2 5.0 0.3}
        cgp       {0.0 0.01e-12 0.0 1e-12 0.05e-12}
        ute       {-1.5 0.1 -3.0 0.0 0.5}
        buf_scale {1.0 0.05 0.2 5.0 0.3}
    }
    variable iterations 4

    variable source [file join $::rocsize::root views mixer.va]
    variable wrapper [file join $::rocsize::root views mixer_va.spice]
    variable library [file join $::rocsize::root views mixer_va.lib]
    variable workers 1
}

# Compile the module with OpenVAF for any x86-64 processor.
proc ::rocsize::model::compile {source output} {
    set compiler ""
    foreach folder [split [expr {[info exists ::env(PATH)] ? $::env(PATH) : ""}] :] {
        set path [file join $folder openvaf]
        if {$folder ne "" && [file isfile $path] && [file executable $path]} {
            set compiler $path
            break
        }
    }
    if {$compiler eq ""} {
        error "model: openvaf is not installed"
    }
    if {![file readable $source]} {
        error "model: cannot read $source"
    }
    file mkdir [file dirname $output]
    file delete -force $output
    if {[catch {exec $compiler --target_cpu generic $source -o $output 2>@1} message]} {
        error "model: openvaf failed on $source: [lindex [split [string trim $message] \n] end]"
    }
    if {![file exists $output]} {
        error "model: openvaf wrote no $output"
    }
    return $output
}

# Section of the parameter library for a corner, as the runner labels it.
proc ::rocsize::model::section {condition} {
    set words [list [dict get $condition process]]
    foreach key {res cap} {
        if {[dict exists $condition $key] && [dict get $condition $key] ni {"" nom}} {
            lappend words $key[dict get $condition $key]
        }
    }
    return [join $words _]
}

# Model parameters of the cell's own elements at tnom, from a sizing and the
# first cut's device parameters measured at the given temperature.
proc ::rocsize::model::elements {sizing devices temperature} {
    variable tnom
    variable slope_factor
    variable kt1
    variable ute
    foreach key {sw_w sw_l sw_nf bsw_w bsw_nf rb_l rbsw_l cc_w cc_l cbp_w cbp_l cs_w cs_l cs_n
            buf_w buf_l buf_nf ref_w ref_nf rref_l rbb_l cin_w cin_l rl_l rt_l} {
        if {![dict exists $sizing $key]} {
            error "model: the sizing lacks $key"
        }
        set $key [dict get $sizing $key]
    }
    foreach key {vth uncox cox cgb cov bsw_w bsw_beta bsw_vth ref_w ref_beta ref_vth buf_w buf_beta buf_vth
            mim_area mim_edge xhigh_head xhigh_per_um high_head high_per_um term_head term_per_um} {
        if {![dict exists $devices $key]} {
            error "model: the device parameters lack $key"
        }
    }
    set d $devices

    # back to tnom with the model's own temperature laws
    set shift [expr {$kt1 * ($temperature - $tnom)}]
    set mobility [expr {pow(($temperature + 273.15) / ($tnom + 273.15), $ute)}]

    set width [expr {$sw_w * $sw_nf}]
    set area [expr {$width * $sw_l}]
    set p [dict create]
    dict set p sw_beta [expr {[dict get $d uncox] * $width / $sw_l / $mobility}]
    dict set p sw_vth [expr {[dict get $d vth] - $shift}]
    dict set p sw_n $slope_factor
    dict set p sw_cg [expr {([dict get $d cox] + [dict get $d cgb]) * $area / 2.0 + 2.0 * [dict get $d cov] * $width}]

    # the square-law fits give beta/2 for a diode, the model beta/2n
    dict set p ref_beta [expr {$slope_factor * [dict get $d bsw_beta] * $bsw_nf * $bsw_w / [dict get $d bsw_w]
        * 0.15 / $sw_l / $mobility}]
    dict set p ref_vth [expr {[dict get $d bsw_vth] - $shift}]
    dict set p mirror_beta [expr {$slope_factor * [dict get $d ref_beta] * $ref_nf * $ref_w / [dict get $d ref_w] / $mobility}]
    dict set p buf_beta [expr {$slope_factor * [dict get $d buf_beta] * $buf_nf * $buf_w / [dict get $d buf_w] / $mobility}]
    dict set p buf_vth [expr {[dict get $d buf_vth] - $shift}]

    set mim [list [dict get $d mim_area] [dict get $d mim_edge]]
    dict set p cc [capacitance $mim $cc_w $cc_l]
    dict set p cbp [capacitance $mim $cbp_w $cbp_l]
    dict set p cs [expr {$cs_n * [capacitance $mim $cs_w $cs_l]}]
    dict set p cin [capacitance $mim $cin_w $cin_l]

    foreach {name kind length} [list rb xhigh $rb_l rbs xhigh $rbsw_l rbb xhigh $rbb_l rref xhigh $rref_l \
            rl high $rl_l rt term $rt_l] {
        dict set p $name [expr {[dict get $d ${kind}_head] + [dict get $d ${kind}_per_um] * $length}]
    }
    dict set p kt1 $kt1
    dict set p ute $ute
    dict set p tnom $tnom
    return $p
}

proc ::rocsize::model::capacitance {mim width length} {
    lassign $mim area edge
    return [expr {$area * ($width + $edge) * ($length + $edge)}]
}

# Parameters with the fitted scale factors applied.
proc ::rocsize::model::adjust {parameters knobs} {
    dict set parameters sw_beta [expr {[dict get $parameters sw_beta] * [dict get $knobs sw_scale]}]
    dict set parameters cgp [dict get $knobs cgp]
    dict set parameters ute [dict get $knobs ute]
    dict set parameters buf_beta [expr {[dict get $parameters buf_beta] * [dict get $knobs buf_scale]}]
    return $parameters
}

# Parameter library text: one section per corner, each holding the model
# card of mixer_va.
proc ::rocsize::model::library_text {sets note} {
    set lines [list "* $note"]
    dict for {name parameters} $sets {
        lappend lines "" ".lib $name" ".model mixer_va mixer_va"
        dict for {key value} $parameters {
            if {![::rocsize::finite $value]} {
                error "model: $name: $key is not a finite number: $value"
            }
            lappend lines [format "+ %s=%.6g" $key $value]
        }
        lappend lines ".endl $name"
    }
    return "[join $lines \n]\n"
}

proc ::rocsize::model::write_library {sets path note} {
    return [::rocsize::replace $path [library_text $sets $note] model]
}

# Sections of a parameter library, so that a corner without one fails
# before any run.
proc ::rocsize::model::read_library {path} {
    if {[catch {open $path r} channel]} {
        error "model: no parameter library $path"
    }
    set text [read $channel]
    close $channel
    set sections [regexp -all -inline -line {^\.lib\s+(\S+)\s*$} $text]
    return [lmap {line name} $sections {set name}]
}

# Write a bench on the model with one section of a parameter library, for
# points of temperature and supply. ngspice loads the compiled model before
# it reads the circuit.
proc ::rocsize::model::write {bench library name osdi folder points} {
    variable wrapper
    set first [lindex $points 0]
    set models [list ".lib [file normalize $library] $name"]
    set settings [list ".param vdd=[dict get $first vdd]" ".param temperature=[dict get $first temp]" \
        ".options temp={temperature}" .control "pre_osdi [file normalize $osdi]" .endc]
    return [::rocsize::deck::write $bench $wrapper $folder $models $points $settings]
}

# Run conv and p1db of the model at the given corners and conditions, one
# process per bench and corner. Returns a dict of condition label to figures.
proc ::rocsize::model::simulate {library osdi folder runs {count ""}} {
    variable workers
    if {$count eq ""} {
        set count $workers
    }
    if {![file readable $osdi]} {
        error "model: no compiled model $osdi"
    }
    set sections [read_library $library]
    set jobs {}
    set places {}
    foreach {condition pairs} $runs {
        set name [section $condition]
        if {$name ni $sections} {
            error "model: $library has no parameter set $name"
        }
        set points [lmap {temp vdd} $pairs {dict create temp $temp vdd $vdd}]
        foreach bench {conv p1db} {
            set deck [file join $::rocsize::root benches $bench.sp]
            set place [file join $folder ${bench}_$name]
            set written [write $deck $library $name $osdi $place $points]
            lappend jobs [list $place "model $bench at $name"]
            foreach point $points spot $written {
                lappend places $bench [::rocsize::deck::condition $condition $point] $spot
            }
        }
    }
    ::rocsize::ngspice::batch $jobs $count
    set results [dict create]
    foreach {bench condition spot} $places {
        set key [::rocsize::deck::label $condition]
        set figures [::rocsize::deck::figures $bench $spot $condition]
        dict set results $key $bench $figures
    }
    return $results
}

# Conditions of a corner as temperature and supply pairs.
proc ::rocsize::model::square {} {
    variable temperatures
    variable supplies
    set pairs {}
    foreach temp $temperatures {
        foreach vdd $supplies {
            lappend pairs $temp $vdd
        }
    }
    return $pairs
}

# Figures of the extracted runs of one sign-off run folder at a condition,
# from the posts that sign-off kept beside each run.
proc ::rocsize::model::run_figures {runs process temp vdd} {
    set name ${process}_temp_${temp}_vdd_$vdd
    set figures [dict create]
    foreach {bench names} {conv {gain_db idd_ma} p1db {op1db_dbm op1db_bound}} {
        set post [file join $runs spec $bench $name post.log]
        if {![file readable $post]} {
            error "model: no extracted $bench run at $process, $temp C, $vdd V: $post"
        }
        dict set figures $bench [::rocsize::meas::file $post $names]
    }
    if {[dict get $figures p1db op1db_bound] != 0} {
        error "model: the extracted op1db at $process, $temp C, $vdd V is a lower bound"
    }
    return $figures
}

# Distance of the model from the extracted runs in dB: gain, op1db and the
# supply current as a ratio.
proc ::rocsize::model::residuals {model targets} {
    set values {}
    dict for {key target} $targets {
        if {![dict exists $model $key]} {
            error "model: no model run at $key"
        }
        set figures [dict get $model $key]
        if {[dict get $figures p1db op1db_bound] != 0} {
            error "model: the model's op1db at $key is a lower bound"
        }
        lappend values \
            [expr {[dict get $figures conv gain_db] - [dict get $target conv gain_db]}] \
            [expr {[dict get $figures p1db op1db_dbm] - [dict get $target p1db op1db_dbm]}] \
            [expr {10.0 * log10([dict get $figures conv idd_ma] / [dict get $target conv idd_ma])}]
    }
    return $values
}

# Least squares of a small system by its normal equations.
proc ::rocsize::model::solve {jacobian residuals} {
    set size [llength [lindex $jacobian 0]]
    set matrix {}
    set vector {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            set sum 0.0
            foreach line $jacobian {
                set sum [expr {$sum + [lindex $line $i] * [lindex $line $j]}]
            }
            lappend row $sum
        }
        lappend matrix $row
        set sum 0.0
        foreach line $jacobian value $residuals {
            set sum [expr {$sum - [lindex $line $i] * $value}]
        }
        lappend vector $sum
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) < 1e-12} {
            error "model: the fit cannot tell its parameters apart"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $vector $pivot]
            lset vector $pivot [lindex $vector $column]
            lset vector $column $swap
        }
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} continue
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
            lset vector $row [expr {[lindex $vector $row] - $factor * [lindex $vector $column]}]
        }
    }
    set steps {}
    for {set i 0} {$i < $size} {incr i} {
        lappend steps [expr {[lindex $vector $i] / [lindex $matrix $i $i]}]
    }
    return $steps
}

# Fit the knobs of every corner to the extracted runs at the fitted
# conditions, by a fixed count of Gauss-Newton iterations with forward
# differences, each step held within the knob's bounds and move. Returns the
# parameter sets by section and a log of the fit.
proc ::rocsize::model::fit {runs sizing devices osdi folder} {
    variable corners
    variable fitted
    variable knobs
    variable iterations

    set starts [dict create]
    set targets [dict create]
    set runs_list {}
    dict for {corner entry} $corners {
        set condition [dict get $entry condition]
        set measured [dict get $entry devices]
        if {![dict exists $devices $measured]} {
            error "model: no device parameters at $measured"
        }
        set temperature [dict get $::rocsize::firstcut::conditions $measured temp]
        dict set starts $corner [elements $sizing [dict get $devices $measured] $temperature]
        set pairs [concat {*}$fitted]
        foreach {temp vdd} $pairs {
            set key [::rocsize::deck::label [dict merge $condition [dict create temp $temp vdd $vdd]]]
            dict set targets $corner $key [run_figures $runs [dict get $condition process] $temp $vdd]
        }
        lappend runs_list $condition $pairs
    }

    set names [dict keys $knobs]
    set current [dict create]
    dict for {corner entry} $corners {
        dict set current $corner [dict map {name settings} $knobs {lindex $settings 0}]
    }
    set log {}
    set best [dict create]
    for {set iteration 0} {$iteration <= $iterations} {incr iteration} {
        set base [evaluate $starts $current $osdi [file join $folder base] $runs_list]
        set lines {}
        dict for {corner entry} $corners {
            set residual [residuals $base [dict get $targets $corner]]
            lappend lines [format "%s iteration %d: %s, residuals %s" $corner $iteration \
                [join [lmap name $names {format "%s %.5g" $name [dict get $current $corner $name]}] ", "] \
                [join [lmap value $residual {format %.3f $value}] " "]]
            dict set distances $corner $residual
            set squares [tcl::mathop::+ {*}[lmap value $residual {expr {$value * $value}}]]
            if {![dict exists $best $corner] || $squares < [lindex [dict get $best $corner] 0]} {
                dict set best $corner [list $squares $iteration [dict get $current $corner]]
            }
        }
        lappend log {*}$lines
        if {$iteration == $iterations} break

        # one run per knob, every corner at once
        set columns [dict create]
        foreach name $names {
            set step [lindex [dict get $knobs $name] 1]
            set moved $current
            dict for {corner entry} $corners {
                dict set moved $corner $name [expr {[dict get $current $corner $name] + $step}]
            }
            set result [evaluate $starts $moved $osdi [file join $folder $name] $runs_list]
            dict for {corner entry} $corners {
                set shifted [residuals $result [dict get $targets $corner]]
                dict set columns $corner $name [lmap a $shifted b [dict get $distances $corner] {
                    expr {($a - $b) / $step}
                }]
            }
        }
        dict for {corner entry} $corners {
            set jacobian {}
            set count [llength [dict get $distances $corner]]
            for {set row 0} {$row < $count} {incr row} {
                lappend jacobian [lmap name $names {lindex [dict get $columns $corner $name] $row}]
            }
            set steps [solve $jacobian [dict get $distances $corner]]
            foreach name $names step $steps {
                lassign [dict get $knobs $name] - - least greatest move
                set step [expr {max(-$move, min($move, $step))}]
                set value [expr {max($least, min($greatest, [dict get $current $corner $name] + $step))}]
                dict set current $corner $name $value
            }
        }
    }

    # the iterations need not fall monotonically, so each corner keeps its best
    set sets [dict create]
    dict for {corner entry} $corners {
        lassign [dict get $best $corner] squares iteration chosen
        lappend log [format "%s: iteration %d kept, sum of squares %.4f" $corner $iteration $squares]
        dict set sets [section [dict get $entry condition]] [adjust [dict get $starts $corner] $chosen]
    }
    return [list $sets $log]
}

proc ::rocsize::model::evaluate {starts knobs osdi folder runs} {
    variable corners
    set sets [dict create]
    dict for {corner entry} $corners {
        dict set sets [section [dict get $entry condition]] \
            [adjust [dict get $starts $corner] [dict get $knobs $corner]]
    }
    file mkdir $folder
    set library [file join $folder mixer_va.lib]
    write_library $sets $library "fit step"
    return [simulate $library $osdi $folder $runs]
}

# Key of a condition in the comparison: process, temperature and supply.
proc ::rocsize::model::key {process temp vdd} {
    foreach value [list $temp $vdd] {
        if {![::rocsize::finite $value]} {
            error "model: not a number: $value"
        }
    }
    return [list $process [format %g $temp] [format %g $vdd]]
}

# Extracted gain, op1db and its bound flag at each of the twelve conditions,
# from sign-off's values.csv. Every line must parse, and every condition must
# have all three rows exactly once.
proc ::rocsize::model::extracted {path} {
    variable corners
    if {[catch {open $path r} channel]} {
        error "model: no values file $path"
    }
    set lines [split [read $channel] \n]
    close $channel
    set header [split [string trim [lindex $lines 0]] ,]
    foreach column {row where value} {
        if {$column ni $header} {
            error "model: $path:1: the header lacks the column $column"
        }
        set index($column) [lsearch -exact $header $column]
    }
    set rows {gain gain_db op1db op1db_dbm op1db_bound op1db_bound}
    set found [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} continue
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "model: $path:$number: expected [llength $header] fields: $line"
        }
        set row [lindex $fields $index(row)]
        if {![dict exists $rows $row]} continue
        set where [lindex $fields $index(where)]
        set value [lindex $fields $index(value)]
        if {![regexp {^(\S+) temp=(\S+) vdd=(\S+)$} $where -> process temp vdd]
                || ![::rocsize::finite $temp] || ![::rocsize::finite $vdd]} {
            error "model: $path:$number: unparsed condition: $where"
        }
        if {![::rocsize::finite $value]} {
            error "model: $path:$number: $row is not a finite number: $value"
        }
        set name [key $process $temp $vdd]
        set figure [dict get $rows $row]
        if {[dict exists $found $name $figure]} {
            error "model: $path:$number: $row at $where is given twice"
        }
        dict set found $name $figure $value
    }

    set result [dict create]
    foreach process [dict keys $corners] {
        foreach {temp vdd} [square] {
            set name [key $process $temp $vdd]
            foreach {row figure} $rows {
                if {![dict exists $found $name $figure]} {
                    error "model: $path has no $row row at $process, $temp C, $vdd V"
                }
                dict set result $name $figure [dict get $found $name $figure]
            }
        }
    }
    return $result
}

# Model against extracted at every condition of the extracted set. Returns
# the table lines, the worst difference of each figure with its condition,
# and the failures, each a line.
proc ::rocsize::model::compare {model extracted} {
    variable limit
    set lines [list [format "%-4s %6s %5s  %9s %9s %6s  %9s %9s %6s" \
        corner temp vdd "gain ext" model diff "op1db ext" model diff]]
    set worst [dict create gain_db {} op1db_dbm {}]
    set failures {}
    dict for {name reference} $extracted {
        lassign $name process temp vdd
        set where "$process, $temp C, $vdd V"
        if {![dict exists $model $name]} {
            lappend failures "no model run at $where"
            continue
        }
        set figures [dict get $model $name]
        foreach figure {gain_db op1db_dbm op1db_bound} {
            foreach {side values} [list model $figures extracted $reference] {
                if {![dict exists $values $figure] || ![::rocsize::finite [dict get $values $figure]]} {
                    error "model: the $side has no $figure at $where"
                }
            }
        }
        set differences {}
        foreach figure {gain_db op1db_dbm} {
            set difference [expr {[dict get $figures $figure] - [dict get $reference $figure]}]
            lappend differences $difference
            set old [dict get $worst $figure]
            if {$old eq "" || abs($difference) > abs([lindex $old 0])} {
                dict set worst $figure [list $difference $where]
            }
            if {abs($difference) > $limit} {
                lappend failures [format "%s differs by %+.3f dB at %s, over %g dB" $figure $difference $where $limit]
            }
        }
        foreach {side values} [list model $figures extracted $reference] {
            if {[dict get $values op1db_bound] != 0} {
                lappend failures "the $side op1db at $where is a lower bound"
            }
        }
        lappend lines [format "%-4s %6s %5s  %9.3f %9.3f %+6.3f  %9.3f %9.3f %+6.3f" $process $temp $vdd \
            [dict get $reference gain_db] [dict get $figures gain_db] [lindex $differences 0] \
            [dict get $reference op1db_dbm] [dict get $figures op1db_dbm] [lindex $differences 1]]
    }
    if {[dict size $extracted] == 0} {
        lappend failures "no extracted figures to compare"
    }
    return [list $lines $worst $failures]
}

# Simulate the model at the twelve conditions and hold it to the extracted
# values. Returns the report text and the failures.
proc ::rocsize::model::check {values library osdi folder output command {count ""}} {
    variable corners
    set extracted [extracted $values]
    set note [library_note $library]
    set runs {}
    dict for {corner entry} $corners {
        lappend runs [dict get $entry condition] [square]
    }
    set results [simulate $library $osdi $folder $runs $count]
    set model [dict create]
    dict for {corner entry} $corners {
        set condition [dict get $entry condition]
        foreach {temp vdd} [square] {
            set label [::rocsize::deck::label [dict merge $condition [dict create temp $temp vdd $vdd]]]
            set figures [dict get $results $label]
            dict set model [key $corner $temp $vdd] [dict create \
                gain_db [dict get $figures conv gain_db] \
                op1db_dbm [dict get $figures p1db op1db_dbm] \
                op1db_bound [dict get $figures p1db op1db_bound]]
        }
    }
    return [conclude $model $extracted $output [dict create command $command values $values library $note]]
}

# Compare, write the comparison and report. The file is written on a failed
# comparison too, so that the datasheet shows what failed.
proc ::rocsize::model::conclude {model extracted output about} {
    lassign [compare $model $extracted] lines worst failures
    write_comparison $output $model $extracted $about
    foreach figure {gain_db op1db_dbm} {
        lassign [dict get $worst $figure] difference where
        if {$where ne ""} {
            lappend lines [format "worst %s difference %+.3f dB at %s" $figure $difference $where]
        }
    }
    return [list [join $lines \n] $failures]
}

# First line of a parameter library, which names the fit that wrote it.
proc ::rocsize::model::library_note {path} {
    if {[catch {open $path r} channel]} {
        error "model: no parameter library $path"
    }
    set line [gets $channel]
    close $channel
    if {![regexp {^\*\s*(\S.*?)\s*$} $line -> note]} {
        error "model: $path does not begin with a comment line naming its fit"
    }
    return $note
}

# Comparison as CSV: the command, values file, library note and limit, one
# to a line, then a table with a line per condition.
proc ::rocsize::model::comparison_text {model extracted about} {
    variable limit
    variable columns
    package require csv
    foreach key {command values library} {
        if {![dict exists $about $key]} {
            error "model: the comparison lacks its $key"
        }
    }
    set lines [list "# generated by bin/rocsize model-check; do not edit"]
    foreach key {command values library} {
        lappend lines [::csv::join [list $key [dict get $about $key]]]
    }
    lappend lines [::csv::join [list limit_db $limit]]
    lappend lines [join $columns ,]
    dict for {name reference} $extracted {
        if {![dict exists $model $name]} continue
        lassign $name process temp vdd
        set row [list $process $temp $vdd]
        foreach figure {gain_db op1db_dbm} {
            foreach {side values} [list extracted $reference model [dict get $model $name]] {
                set value [dict get $values $figure]
                if {![::rocsize::finite $value]} {
                    error "model: the $side $figure at $process, $temp C, $vdd V is not a finite number: $value"
                }
            }
            lappend row [dict get $reference $figure] [dict get $model $name $figure] \
                [format %.6f [expr {[dict get $model $name $figure] - [dict get $reference $figure]}]]
        }
        foreach values [list $reference [dict get $model $name]] {
            lappend row [expr {[dict get $values op1db_bound] != 0}]
        }
        lappend lines [join $row ,]
    }
    return "[join $lines \n]\n"
}

proc ::rocsize::model::write_comparison {path model extracted about} {
    file mkdir [file dirname $path]
    return [::rocsize::replace $path [comparison_text $model $extracted $about] model]
}

# Device parameters kept as a file in the first cut's format, comment lines
# first.
proc ::rocsize::model::read_devices {path} {
    if {[catch {open $path r} channel]} {
        error "model: cannot read $path"
    }
    set text [read $channel]
    close $channel
    regsub -all -line {^\s*#.*$} $text "" text
    if {[catch {dict size $text}]} {
        error "model: $path is not a dict of device parameters"
    }
    return $text
}
