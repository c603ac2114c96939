source [file join [file dirname [file normalize [info script]]] support.tcl]

set values [file join $cases model_values.csv]
set runs [file join $cases model_runs]

# values file with each line passed through a command
proc edited {name command} {
    set lines [split [contents $::values] \n]
    set path [file join [scratch model values $name] values.csv]
    write_file $path [join [apply [list lines $command] $lines] \n]
    return $path
}

# model and extracted figures at every condition of the values fixture, the
# model equal to the extracted but for the changes given by key
proc figures {changes} {
    set extracted [::rocsize::model::extracted $::values]
    set model $extracted
    dict for {key change} $changes {
        dict for {figure value} $change {
            dict set model $key $figure [expr {[dict get $model $key $figure] + $value}]
        }
    }
    return [list $model $extracted]
}

proc failures {changes} {
    return [lindex [::rocsize::model::compare {*}[figures $changes]] 2]
}

proc worst {changes figure} {
    lassign [dict get [lindex [::rocsize::model::compare {*}[figures $changes]] 1] $figure] difference where
    return [list [format %.3f $difference] $where]
}

# values file reading

test model-1.1 {the twelve conditions come with gain, op1db and its flag} -body {
    set extracted [::rocsize::model::extracted $values]
    list [dict size $extracted] [dict get $extracted {ss -40 1.62}]
} -result {12 {gain_db -8.40884 op1db_dbm -4.02951 op1db_bound 0.0}}

test model-1.2 {a missing row fails} -body {
    ::rocsize::model::extracted [edited missing {
        lsearch -all -inline -not -regexp $lines {^op1db,ff temp=125 vdd=1.98,}
    }]
} -returnCodes error -match glob -result {*has no op1db row at ff, 125 C, 1.98 V}

test model-1.3 {a line with a field too few fails} -body {
    ::rocsize::model::extracted [edited fields {
        lmap line $lines {regsub {^(gain,tt temp=-40 vdd=1.62,[^,]*),dB,} $line {\1,}}
    }]
} -returnCodes error -match glob -result {*values.csv:2: expected 5 fields*}

test model-1.4 {a value that is not a number fails} -body {
    ::rocsize::model::extracted [edited number {
        lmap line $lines {regsub {^(op1db,tt temp=125 vdd=1.62,)[^,]*} $line {\1-5.2x}}
    }]
} -returnCodes error -match glob -result {*op1db is not a finite number: -5.2x}

test model-1.5 {a file without its header fails} -body {
    ::rocsize::model::extracted [edited header {lrange $lines 1 end}]
} -returnCodes error -match glob -result {*values.csv:1: the header lacks the column row}

test model-1.6 {a condition that does not parse fails} -body {
    ::rocsize::model::extracted [edited condition {
        lmap line $lines {regsub {^gain,ss temp=-40 vdd=1.98,} $line {gain,ss temp=-40,vdd=1.98,}}
    }]
} -returnCodes error -match glob -result {*expected 5 fields*}

test model-1.7 {a row given twice fails} -body {
    ::rocsize::model::extracted [edited twice {
        linsert $lines 1 {gain,tt temp=-40 vdd=1.62,-8.1,dB,layout}
    }]
} -returnCodes error -match glob -result {*gain at tt temp=-40 vdd=1.62 is given twice}

test model-1.8 {a missing file fails} -body {
    ::rocsize::model::extracted [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {model: no values file *}

# comparison

test model-2.1 {equal figures pass} -body {
    failures {}
} -result {}

test model-2.2 {a gain just over 1 dB above fails} -body {
    failures {{tt 125 1.62} {gain_db 1.001}}
} -match glob -result {{gain_db differs by +1.001 dB at tt, 125 C, 1.62 V, over 1 dB}}

test model-2.3 {a gain just over 1 dB below fails} -body {
    failures {{ff -40 1.98} {gain_db -1.001}}
} -match glob -result {{gain_db differs by -1.001 dB at ff, -40 C, 1.98 V, over 1 dB}}

test model-2.4 {an op1db just over 1 dB above or below fails} -body {
    list [failures {{ss 125 1.98} {op1db_dbm 1.001}}] [failures {{ss -40 1.62} {op1db_dbm -1.001}}]
} -result {{{op1db_dbm differs by +1.001 dB at ss, 125 C, 1.98 V, over 1 dB}} {{op1db_dbm differs by -1.001 dB at ss, -40 C, 1.62 V, over 1 dB}}}

test model-2.5 {differences just under 1 dB pass} -body {
    failures {{tt 125 1.62} {gain_db 0.999 op1db_dbm -0.999} {ff -40 1.98} {gain_db -0.999 op1db_dbm 0.999}}
} -result {}

test model-2.6 {a model op1db that is a lower bound fails} -body {
    failures {{tt -40 1.98} {op1db_bound 1}}
} -result {{the model op1db at tt, -40 C, 1.98 V is a lower bound}}

test model-2.7 {an extracted op1db that is a lower bound fails} -body {
    lassign [figures {}] model extracted
    dict set extracted {ff 125 1.62} op1db_bound 1.0
    lindex [::rocsize::model::compare $model $extracted] 2
} -result {{the extracted op1db at ff, 125 C, 1.62 V is a lower bound}}

test model-2.8 {the worst difference is found in either order} -body {
    list [worst {{tt -40 1.62} {gain_db 0.3} {ff 125 1.98} {gain_db -0.5}} gain_db] \
        [worst {{tt -40 1.62} {gain_db -0.5} {ff 125 1.98} {gain_db 0.3}} gain_db] \
        [worst {{ss -40 1.62} {op1db_dbm 0.2} {ss 125 1.62} {op1db_dbm 0.7}} op1db_dbm] \
        [worst {{ss -40 1.62} {op1db_dbm 0.7} {ss 125 1.62} {op1db_dbm 0.2}} op1db_dbm]
} -result {{-0.500 {ff, 125 C, 1.98 V}} {-0.500 {tt, -40 C, 1.62 V}} {0.700 {ss, 125 C, 1.62 V}} {0.700 {ss, -40 C, 1.62 V}}}

test model-2.9 {a condition without a model run fails} -body {
    lassign [figures {}] model extracted
    dict unset model {tt 125 1.98}
    lindex [::rocsize::model::compare $model $extracted] 2
} -result {{no model run at tt, 125 C, 1.98 V}}

test model-2.10 {nothing to compare fails} -body {
    lindex [::rocsize::model::compare {} {}] 2
} -result {{no extracted figures to compare}}

# comparison file

set about {command "bin/rocsize model-check model_values.csv" values model_values.csv library "written by hand; do not edit"}

test model-6.1 {a failed comparison still writes its file, with the failing condition in it} -body {
    set path [file join [scratch model conclude] check.csv]
    lassign [::rocsize::model::conclude {*}[figures {{ss -40 1.98} {gain_db 1.2}}] $path $about] text failures
    set check [::rocsize::datasheet::read_model_check $path]
    set row [lindex [dict get $check rows] 5]
    list $failures [dict get $row corner] [dict get $row temp] [dict get $row vdd] [dict get $row gain_difference_db] \
        [::rocsize::datasheet::model_fails $row [dict get $check limit_db]] [lindex [split $text \n] end-1]
} -result {{{gain_db differs by +1.200 dB at ss, -40 C, 1.98 V, over 1 dB}} ss -40 1.98 1.200000 1 {worst gain_db difference +1.200 dB at ss, -40 C, 1.98 V}}

test model-6.2 {a comparison with a figure that is not a number is not written} -body {
    set path [file join [scratch model nonfinite] check.csv]
    lassign [figures {}] model extracted
    dict set model {tt 125 1.62} gain_db NaN
    list [catch {::rocsize::model::write_comparison $path $model $extracted $about} message] $message [file exists $path]
} -result {1 {model: the model gain_db at tt, 125 C, 1.62 V is not a finite number: NaN} 0}

test model-6.3 {the committed parameter library names the fit that wrote it} -body {
    ::rocsize::model::library_note $::rocsize::model::library
} -match glob -result {written by bin/rocsize fit * from the extracted runs of the sign-off run *; do not edit}

test model-6.4 {a parameter library without its first comment fails} -body {
    set path [file join [scratch model note] mixer_va.lib]
    write_file $path ".lib tt\n.endl tt\n"
    ::rocsize::model::library_note $path
} -returnCodes error -match glob -result {model: *mixer_va.lib does not begin with a comment line naming its fit}

# fit

test model-3.1 {the least-squares step solves a known system} -body {
    lmap value [::rocsize::model::solve {{1 0} {0 2} {1 1}} {-1 -4 -3}] {format %.6f $value}
} -result {1.000000 2.000000}

test model-3.2 {a fit that cannot tell its parameters apart fails} -body {
    ::rocsize::model::solve {{1 1} {2 2}} {1 2}
} -returnCodes error -result {model: the fit cannot tell its parameters apart}

test model-3.3 {the extracted figures of a named run are read from its posts} -body {
    ::rocsize::model::run_figures $runs tt -40 1.62
} -result {conv {gain_db -8.15003 idd_ma 1.62561} p1db {op1db_dbm -3.71721 op1db_bound 0}}

test model-3.4 {a run folder without the condition fails} -body {
    ::rocsize::model::run_figures $runs tt 27 1.8
} -returnCodes error -match glob -result {model: no extracted conv run at tt, 27 C, 1.8 V*}

test model-3.5 {an extracted op1db that is a lower bound cannot be fitted} -body {
    set folder [scratch model bound]
    file copy [file join $runs spec] $folder
    set post [file join $folder spec p1db tt_temp_-40_vdd_1.62 post.log]
    write_file $post [string map {"op1db_bound = 0" "op1db_bound = 1"} [contents $post]]
    ::rocsize::model::run_figures $folder tt -40 1.62
} -returnCodes error -result {model: the extracted op1db at tt, -40 C, 1.62 V is a lower bound}

test model-3.6 {a model op1db that is a lower bound cannot be fitted} -body {
    set target [dict create {tt -40 1.62} [::rocsize::model::run_figures $runs tt -40 1.62]]
    set model [dict create {tt -40 1.62} {conv {gain_db -8 idd_ma 1.6} p1db {op1db_dbm -3 op1db_bound 1}}]
    ::rocsize::model::residuals $model $target
} -returnCodes error -result {model: the model's op1db at tt -40 1.62 is a lower bound}

test model-3.7 {the parameter library refuses a value that is not finite} -body {
    ::rocsize::model::library_text {tt {sw_beta Inf}} note
} -returnCodes error -result {model: tt: sw_beta is not a finite number: Inf}

# compiled model

proc compiled {} {
    set folder [scratch model osdi]
    return [::rocsize::model::compile $::rocsize::model::source [file join $folder mixer.osdi]]
}

test model-4.1 {a missing compiler fails} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file join $cases fake]
    try {
        compiled
    } finally {
        set ::env(PATH) $saved
    }
} -returnCodes error -result {model: openvaf is not installed}

test model-4.2 {a corner without a parameter set fails before any run} -body {
    set folder [scratch model section]
    set library [file join $folder mixer_va.lib]
    ::rocsize::model::write_library {tt {sw_beta 0.08}} $library note
    ::rocsize::model::simulate $library [compiled] [file join $folder runs] {{process ss res low cap low} {-40 1.62}}
} -returnCodes error -match glob -result {model: * has no parameter set ss_reslow_caplow}

# The closed form: each side is a conductance g(t) in series with its 50 ohm
# source, into the 50 ohm load. The output is the IF times
# h(t) = (G1 - G2) / (G1 + G2 + 1/50), and the gain at flo + fif is |h1|^2 / 2
# for the fundamental h1 of h(t).
proc closed_form_gain {parameters bias swing {count 2048}} {
    set ut [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
    set beta [dict get $parameters sw_beta]
    set vth [dict get $parameters sw_vth]
    set n [dict get $parameters sw_n]
    set pi [expr {acos(-1)}]
    set real 0.0
    set imaginary 0.0
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2.0 * $pi * $k / $count}]
        set sides {}
        foreach sign {-1 1} {
            set x [expr {($bias + $sign * $swing * sin($angle) - $vth) / (2.0 * $n * $ut)}]
            set softplus [expr {max($x, 0.0) + log(1.0 + exp(-abs($x)))}]
            set sigmoid [expr {1.0 / (1.0 + exp(-$x))}]
            set g [expr {2.0 * $n * $beta * $ut * $softplus * $sigmoid}]
            lappend sides [expr {$g / (1.0 + 50.0 * $g)}]
        }
        lassign $sides first second
        set h [expr {($first - $second) / ($first + $second + 0.02)}]
        set real [expr {$real + $h * cos($angle)}]
        set imaginary [expr {$imaginary + $h * sin($angle)}]
    }
    set magnitude [expr {2.0 * hypot($real, $imaginary) / $count}]
    return [expr {10.0 * log10($magnitude ** 2 / 2.0)}]
}

test model-5.1 {with a fixed gate drive the model's gain is the closed form of two conductances} -body {
    set folder [scratch model hand]
    set parameters {sw_beta 0.08 sw_vth 0.6 sw_n 1.3 sw_cg 0 cgp 0 cs 0 cbp 0 rb 1e12 rbs 1e12 drive 1}
    set library [file join $folder mixer_va.lib]
    ::rocsize::model::write_library [dict create tt $parameters] $library note
    set places [::rocsize::model::write [file join $cases model_hand.sp] $library tt [compiled] \
        [file join $folder run] {{temp 27 vdd 1.8}}]
    ::rocsize::ngspice::batch [list [list [file join $folder run] "model hand check"]] 1
    set gain [dict get [::rocsize::bench::figures conv [lindex $places 0]] gain_db]
    set expected [closed_form_gain $parameters 0.8 0.8]
    list [near $gain $expected 0.1] [format %.2f $expected]
} -result {1 -8.35}

cleanupTests
