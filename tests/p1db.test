source [file join [file dirname [file normalize [info script]]] support.tcl]

set rocsize [file join $root bin rocsize]
set deck [file join $root benches p1db.sp]
set runs [dict create]

# p1db run of a stand-in case and its post, once per case
proc run {case} {
    global runs
    if {![dict exists $runs $case]} {
        set folder [scratch p1db $case]
        ::rocsize::ngspice::run $::deck [file join $::cases $case.spice] $folder
        set stimulus [::rocsize::bench::read_stimulus [file join $folder p1db.stim] gain_db]
        dict set runs $case [dict create steps [::rocsize::p1db::steps $folder] \
            figures [::rocsize::p1db::figures $folder] deck_gain [dict get $stimulus gain_db]]
    }
    return [dict get $runs $case]
}

proc figure {case name} {
    return [dict get [run $case] figures $name]
}

proc step {case k name} {
    return [dict get [lindex [dict get [run $case] steps] $k] $name]
}

proc deck_gain {case} {
    return [dict get [run $case] deck_gain]
}

proc power {amplitude} {
    return [expr {10 * log10($amplitude ** 2 / (2 * 50.0) / 1e-3)}]
}

# k and c of a limiter case
proc limiter {case} {
    if {![regexp -line {^\.param k=(\S+) c=(\S+)$} [contents [file join $::cases $case.spice]] -> k c]} {
        error "$case: no .param line with k and c"
    }
    return [list $k $c]
}

# compression of a limiter from the reference level to a level, in dB
proc squeeze {case level} {
    lassign [limiter $case] k c
    set reference [expr {0.6 * $c * 10 ** (-20 / 10.0)}]
    set share [expr {0.6 * $c * 10 ** ($level / 10.0)}]
    return [expr {20 * log10((1 - $reference) / (1 - $share))}]
}

# reference gain of a limiter by hand, compressed slightly at -20 dBm
proc hand_gain {case} {
    lassign [limiter $case] k c
    return [expr {10 * log10(2 * $k ** 2) + 20 * log10(1 - 0.6 * $c * 10 ** (-20 / 10.0))}]
}

# op1db of a limiter by the cubic formula of p1db-1.1
proc hand_op1db {case} {
    lassign [limiter $case] k c
    set x [expr {sqrt((1 - 10 ** (-1 / 20.0)) / (0.75 * $c))}]
    return [power [expr {$k / 2.0 * $x * 10 ** (-1 / 20.0)}]]
}

# op1db that a straight line between the hand compressions at the applied
# levels gives, so only the levels come from the run
proc hand_crossing {case} {
    set levels [lsort -real [lmap step [dict get [run $case] steps] {dict get $step pin_dbm}]]
    set previous ""
    foreach level $levels {
        set compression [squeeze $case $level]
        if {$compression >= 1 && $previous ne ""} {
            lassign $previous x0 y0
            set place [expr {$x0 + (1 - $y0) / ($compression - $y0) * ($level - $x0)}]
            return [expr {$place + [hand_gain $case] - 1}]
        }
        set previous [list $level $compression]
    }
    error "$case: no hand crossing"
}

# each step's level less the first step's, in the order the deck ran them
proc offsets {case} {
    set first [step $case 1 pin_dbm]
    lmap step [lrange [dict get [run $case] steps] 1 end] {
        format %.4f [expr {[dict get $step pin_dbm] - $first}]
    }
}

proc check {what value expected tolerance} {
    if {![near $value $expected $tolerance]} {
        return "$what = $value, expected $expected within $tolerance"
    }
    return ok
}

# calibration

test p1db-1.1 {the cubic limiter reads its hand op1db within 0.2 dB} -body {
    # x = X cos gives X (1 - 0.75 c X^2) at the IF, so 1 dB falls at 0.75 c X^2 = 1 - 10^(-1/20),
    # where the output at flo + fif is (k/2) X 10^(-1/20). Here -8.500 dBm, read 0.08 dB low.
    list [figure limiter_cubic op1db_bound] \
        [check op1db_dbm [figure limiter_cubic op1db_dbm] [hand_op1db limiter_cubic] 0.2]
} -result {0 ok}

test p1db-1.2 {the cubic limiter is over 1 dB at its first step, so one step 2 dB down follows and ends the sweep} -body {
    list [offsets limiter_cubic] [expr {[step limiter_cubic 1 compression_db] > 1}] \
        [expr {[step limiter_cubic 2 compression_db] < 1}]
} -result {{0.0000 -2.0000} 1 1}

test p1db-1.3 {every step of the cubic limiter reads its hand compression} -body {
    set result {}
    for {set k 1} {$k < 3} {incr k} {
        set level [step limiter_cubic $k pin_dbm]
        lappend result [check compression_$k [step limiter_cubic $k compression_db] \
            [squeeze limiter_cubic $level] 0.001]
    }
    set result
} -result {ok ok}

test p1db-1.4 {the first step is applied 7 dB and the step down 9 dB over the output less the deck's gain} -body {
    set result {}
    foreach k {1 2} offset {-7 -9} {
        lappend result [check pin_dbm_$k [step limiter_cubic $k pin_dbm] \
            [expr {$offset - [deck_gain limiter_cubic]}] 1e-4]
    }
    set result
} -result {ok ok}

test p1db-1.5 {the deck's straight-line gain lies under the figure's by less than 0.1 dB} -body {
    set straight [deck_gain limiter_cubic]
    set cubic [figure limiter_cubic p1db_gain_db]
    expr {$straight <= $cubic && $cubic - $straight < 0.1 ? "ok" : "deck $straight, figure $cubic"}
} -result ok

test p1db-1.6 {20 mV at 925 MHz whatever the IF level reads as gain over -20 dBm} -body {
    set straight [deck_gain tone_usb]
    set cubic [figure tone_usb p1db_gain_db]
    list [check p1db_gain_db $cubic [expr {[power 0.02] + 20}] 0.05] \
        [expr {$straight <= $cubic && $cubic - $straight < 0.1 ? "ok" : "deck $straight, figure $cubic"}]
} -result {ok ok}

test p1db-1.7 {an output that never grows compresses at once, so op1db is the tone's own power} -body {
    list [figure tone_usb op1db_bound] [check op1db_dbm [figure tone_usb op1db_dbm] [power 0.02] 0.05]
} -result {0 ok}

# the search's step

# The at, above and below cases are solved for the step as the deck places it,
# on the reference gain of the limiter at -20 dBm, itself compressed slightly,
# as the deck reads it through straight lines (0.060 dB under the figure's).

test p1db-2.1 {a limiter compressed by exactly 1 dB at its step reads -8 dBm and the deck's margin} -body {
    set margin [expr {[figure limiter_at p1db_gain_db] - [deck_gain limiter_at]}]
    list [check compression_1 [step limiter_at 1 compression_db] 1.0 0.001] \
        [check op1db_dbm [figure limiter_at op1db_dbm] [expr {-8.0 + $margin}] 0.005] \
        [expr {$margin > 0}]
} -result {ok ok 1}

test p1db-2.2 {a 1 dB point 0.02 dB above the step reads -8 dBm or more} -body {
    list [expr {[step limiter_above 1 compression_db] < 1}] [expr {[figure limiter_above op1db_dbm] >= -8}]
} -result {1 1}

test p1db-2.3 {a 1 dB point 0.02 dB below the step reads under the step's output less 1 dB} -body {
    set limit [expr {[step limiter_below 1 pin_dbm] + [figure limiter_below p1db_gain_db] - 1}]
    list [expr {[step limiter_below 1 compression_db] > 1}] [expr {[figure limiter_below op1db_dbm] < $limit}]
} -result {1 1}

test p1db-2.4 {steps that never reach 1 dB give the last output as a lower bound} -body {
    set last [step limiter_mild 7 pout_dbm]
    set level [step limiter_mild 7 pin_dbm]
    lassign [limiter limiter_mild] k c
    set hand [expr {$level + 10 * log10(2 * $k ** 2) + 20 * log10(1 - 0.6 * $c * 10 ** ($level / 10.0))}]
    list [figure limiter_mild op1db_bound] [expr {[figure limiter_mild op1db_dbm] == $last}] \
        [check op1db_dbm $last $hand 0.05]
} -result {1 1 ok}

# A first step within the deck's guard of 0.1 dB around 1 dB may read on
# either side of 1 dB in the post, so the deck steps both down and up.
test p1db-2.5 {a first step within 0.1 dB of 1 dB is followed by one step down and one up} -body {
    lmap case {limiter_at limiter_above limiter_below} {offsets $case}
} -result {{0.0000 -2.0000 2.0000} {0.0000 -2.0000 2.0000} {0.0000 -2.0000 2.0000}}

# post inputs

# A written folder holds pure tones under a gain of -9 dB: the -20 dBm
# reference, then each step of a plan of IF levels and compressions. The
# default plan has its first step at 2 dBm, 1.5 dB compressed, and one step
# down to 0 dBm, 0.5 dB compressed, so the crossing is at 1 dBm and op1db is
# the gain as read. The deck's own reading, through straight lines between
# the 25 ps samples, is 0.0153 dB lower.
proc written {name {plan {2 1.5 0 0.5}} {limit 7}} {
    global templates
    if {![info exists templates]} {
        set templates [dict create]
    }
    set key [list $plan $limit]
    if {![dict exists $templates $key]} {
        set good [scratch p1db_post template_[dict size $templates]]
        set lines [list "pif_dbm_0 -20" "plo_dbm 0" "fif 1E+07" "flo 9.15E+08" "step_limit $limit" "gain_db -9.01528"]
        set k 0
        foreach {level compression} [list -20 0 {*}$plan] {
            set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** (($level - 9 - $compression) / 10.0))}]
            set samples [list " time v(rf)"]
            for {set n 0} {$n <= 8040} {incr n} {
                set time [expr {99e-9 + $n * 25e-12}]
                lappend samples [format " %.10e %.10e" $time [expr {$amplitude * sin(2 * acos(-1) * 925e6 * $time)}]]
            }
            write_file [file join $good p1db_$k.dat] [join $samples \n]\n
            if {$k > 0} {
                lappend lines "pif_dbm_$k $level"
            }
            incr k
        }
        write_file [file join $good p1db.stim] [join $lines \n]\n
        dict set templates $key $good
    }
    set folder [scratch p1db_post $name]
    foreach path [glob -directory [dict get $templates $key] *] {
        file copy $path $folder
    }
    return $folder
}

# replace one line of a written file, or drop it when the new line is empty
proc edit {folder file old new} {
    set path [file join $folder $file]
    set lines {}
    foreach line [split [string trimright [contents $path] \n] \n] {
        if {$line eq $old} {
            if {$new eq ""} continue
            set line $new
        }
        lappend lines $line
    }
    write_file $path [join $lines \n]\n
    return $folder
}

proc summary {folder} {
    set figures [::rocsize::p1db::figures $folder]
    list [format %.3f [dict get $figures op1db_dbm]] [dict get $figures op1db_bound] \
        [format %.3f [dict get $figures p1db_gain_db]]
}

test p1db-3.1 {a written folder gives its op1db and reference gain} -body {
    summary [written good]
} -result {-9.000 0 -9.000}

test p1db-3.1a {the same steps written in rising order give the same figures} -body {
    summary [written rising {0 0.5 2 1.5}]
} -result {-9.000 0 -9.000}

test p1db-3.2 {a missing step file fails} -body {
    set folder [written missing_step]
    file delete [file join $folder p1db_2.dat]
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {p1db: no step file */missing_step/p1db_2.dat}

test p1db-3.3 {a missing p1db.stim fails} -body {
    set folder [written missing_stimulus]
    file delete [file join $folder p1db.stim]
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {bench: no stimulus file */missing_stimulus/p1db.stim}

test p1db-3.4 {a stimulus line with a unit after the level fails} -body {
    ::rocsize::p1db::figures [edit [written garbled] p1db.stim "pif_dbm_1 2" "pif_dbm_1 2 dBm"]
} -returnCodes error -match glob -result {bench: */garbled/p1db.stim:7: expected a name and a number: pif_dbm_1 2 dBm}

test p1db-3.5 {a stimulus without the first step's level fails} -body {
    ::rocsize::p1db::figures [edit [written missing_level] p1db.stim "pif_dbm_1 2" ""]
} -returnCodes error -match glob -result {bench: */missing_level/p1db.stim lacks pif_dbm_1}

test p1db-3.5a {a step file whose level the stimulus lacks fails} -body {
    ::rocsize::p1db::figures [edit [written missing_last] p1db.stim "pif_dbm_2 0" ""]
} -returnCodes error -match glob -result {p1db: */missing_last/p1db_2.dat has no level in */missing_last/p1db.stim}

test p1db-3.5b {a stimulus with the reference alone fails} -body {
    set folder [edit [edit [written reference_only] p1db.stim "pif_dbm_1 2" ""] p1db.stim "pif_dbm_2 0" ""]
    file delete [file join $folder p1db_1.dat] [file join $folder p1db_2.dat]
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {p1db: */reference_only/p1db.stim holds no step after the reference}

test p1db-3.6 {an infinite level fails} -body {
    ::rocsize::p1db::figures [edit [written infinite_level] p1db.stim "pif_dbm_2 0" "pif_dbm_2 Inf"]
} -returnCodes error -match glob -result {bench: */infinite_level/p1db.stim:8: expected a name and a number: pif_dbm_2 Inf}

test p1db-3.7 {two steps at one level fail, the reference's level too} -body {
    list [catch {::rocsize::p1db::figures [edit [written flat] p1db.stim "pif_dbm_2 0" "pif_dbm_2 2"]} one] $one \
        [catch {::rocsize::p1db::figures [edit [written at_reference] p1db.stim "pif_dbm_2 0" "pif_dbm_2 -20"]} two] $two
} -match glob -result {1 {p1db: */flat/p1db.stim: pif_dbm_1 and pif_dbm_2 are both at 2 dBm} 1 {p1db: */at_reference/p1db.stim: pif_dbm_0 and pif_dbm_2 are both at -20 dBm}}

test p1db-3.7a {a level given twice fails} -body {
    set folder [written twice]
    set path [file join $folder p1db.stim]
    write_file $path "[contents $path]pif_dbm_2 0\n"
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {p1db: */twice/p1db.stim:9: pif_dbm_2 is given twice}

test p1db-3.8 {a step file without v(rf) fails} -body {
    ::rocsize::p1db::figures [edit [written no_rf] p1db_1.dat " time v(rf)" " time v(if)"]
} -returnCodes error -match glob -result {p1db: */no_rf/p1db_1.dat has no vector v(rf)}

test p1db-3.9 {a step file that ends before the window does fails} -body {
    set folder [written short]
    set path [file join $folder p1db_2.dat]
    write_file $path [join [lrange [split [contents $path] \n] 0 4000] \n]\n
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {p1db: */short/p1db_2.dat: dft: the samples span * to *, not the window 100e-9 to 300e-9}

test p1db-3.10 {a nan in a step file fails} -body {
    set folder [written nan]
    set path [file join $folder p1db_1.dat]
    set lines [split [contents $path] \n]
    write_file $path [join [lreplace $lines 10 10 " [lindex [lindex $lines 10] 0] nan"] \n]
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {dft: */nan/p1db_1.dat:11: not a number: nan}

test p1db-3.11 {a step with no output fails rather than reading zero} -body {
    set folder [written silent]
    set path [file join $folder p1db_0.dat]
    set lines [list " time v(rf)"]
    foreach line [lrange [split [string trim [contents $path]] \n] 1 end] {
        lappend lines " [lindex $line 0] 0.0"
    }
    write_file $path [join $lines \n]\n
    ::rocsize::p1db::figures $folder
} -returnCodes error -match glob -result {p1db: */silent/p1db_0.dat: dft: no power in a tone of amplitude 0.0}

test p1db-3.13 {a deck gain 0.0051 dB off the waveform's, just past the limit, fails} -body {
    ::rocsize::p1db::figures [edit [written drift_past] p1db.stim "gain_db -9.01528" "gain_db -9.01018"]
} -returnCodes error -match glob -result {p1db: */drift_past/p1db.stim: the deck set its steps from a reference gain of -9.01018 dB, *}

test p1db-3.14 {a deck gain 0.0049 dB off the waveform's, just inside the limit, passes} -body {
    dict get [::rocsize::p1db::figures [edit [written drift_inside] p1db.stim "gain_db -9.01528" "gain_db -9.01038"]] op1db_bound
} -result 0

test p1db-3.15 {a deck gain 0.0049 dB off the other way also passes, and 0.0051 dB fails} -body {
    list [dict get [::rocsize::p1db::figures [edit [written drift_low] p1db.stim "gain_db -9.01528" "gain_db -9.02018"]] op1db_bound] \
        [catch {::rocsize::p1db::figures [edit [written drift_lower] p1db.stim "gain_db -9.01528" "gain_db -9.02038"]}]
} -result {0 1}

test p1db-3.12 {a deck gain off the waveform's by more than 0.005 dB fails} -body {
    ::rocsize::p1db::figures [edit [written drift] p1db.stim "gain_db -9.01528" "gain_db -9.00528"]
} -returnCodes error -match glob -result {p1db: */drift/p1db.stim: the deck set its steps from a reference gain of -9.00528 dB, but the waveform gives -9.0152* dB}

# the end of the sweep

test p1db-3.16 {a sweep that ran to its limit under 1 dB gives a bound, and one step short of its limit fails} -body {
    list [summary [written limit {2 0.2 4 0.5 6 0.8} 3]] \
        [catch {::rocsize::p1db::figures [written short_of_limit {2 0.2 4 0.5 6 0.8} 4]} message] $message
} -match glob -result {{-3.800 1 -9.000} 1 {p1db: */short_of_limit/p1db.stim: the deck ended its sweep after 3 of 4 steps upward, but no step reads 1.0 dB of compression here}}

test p1db-3.17 {a last step that reads 0.99 dB here fails, 1.01 dB crosses} -body {
    list [catch {::rocsize::p1db::figures [written under {2 0.5 4 0.99}]} message] $message \
        [summary [written over {2 0.5 4 1.01}]]
} -match glob -result {1 {p1db: */under/p1db.stim: the deck ended its sweep after 2 of 7 steps upward, *} {-6.039 0 -9.000}}

test p1db-3.18 {a first step that reads 0.99 dB here, followed by the step down, fails} -body {
    ::rocsize::p1db::figures [written down_under {2 0.99 0 0.5}]
} -returnCodes error -match glob -result {p1db: */down_under/p1db.stim: the deck ended its sweep after 1 of 7 steps upward, *}

test p1db-3.19 {more steps upward than the limit fails} -body {
    ::rocsize::p1db::figures [written past_limit {2 0.2 4 0.5 6 0.8} 2]
} -returnCodes error -match glob -result {p1db: */past_limit/p1db.stim: 3 steps from the first upward, more than the step_limit of 2}

test p1db-3.20 {a missing, fractional or zero step limit fails} -body {
    list [catch {::rocsize::p1db::figures [edit [written no_limit] p1db.stim "step_limit 7" ""]} one] $one \
        [catch {::rocsize::p1db::figures [edit [written half_limit] p1db.stim "step_limit 7" "step_limit 7.5"]} two] $two \
        [catch {::rocsize::p1db::figures [edit [written zero_limit] p1db.stim "step_limit 7" "step_limit 0"]} three] $three
} -match glob -result {1 {bench: */no_limit/p1db.stim lacks step_limit} 1 {p1db: */half_limit/p1db.stim: step_limit is not a whole number from 1: 7.5} 1 {p1db: */zero_limit/p1db.stim: step_limit is not a whole number from 1: 0}}

# command line

test p1db-4.1 {rocsize post p1db prints every figure as name = number} -body {
    set result {}
    foreach line [split [exec tclsh $rocsize post p1db [written command]] \n] {
        lappend result [expr {[regexp {^(\w+) = (\S+)$} $line -> name value]
            && [string is double -strict $value]}] $name
    }
    set result
} -result {1 op1db_dbm 1 op1db_bound 1 p1db_gain_db}

test p1db-4.2 {rocsize post p1db on a broken folder exits non-zero and prints nothing} -body {
    set folder [written command_missing]
    file delete [file join $folder p1db_2.dat]
    set stdout [file join $folder stdout]
    set stderr [file join $folder stderr]
    set status [catch {exec tclsh $rocsize post p1db $folder > $stdout 2> $stderr} message options]
    list $status [lindex [dict get $options -errorcode] 0] [file size $stdout] \
        [string match {rocsize: p1db: no step file *p1db_2.dat*} [contents $stderr]]
} -result {1 CHILDSTATUS 0 1}

# step plan

test p1db-5.1 {a 1 dB point 7 dB above the first step is crossed by the fifth step upward} -body {
    list [offsets limiter_far] [figure limiter_far op1db_bound] \
        [check op1db_dbm [figure limiter_far op1db_dbm] [hand_crossing limiter_far] 0.01] \
        [check op1db_dbm [figure limiter_far op1db_dbm] [hand_op1db limiter_far] 0.2]
} -result {{0.0000 2.0000 4.0000 6.0000 8.0000} 0 ok ok}

test p1db-5.2 {a first step 1.5 dB past the 1 dB point is followed by one step down, and the two bracket it} -body {
    list [offsets limiter_over] [expr {[step limiter_over 1 compression_db] > 1}] \
        [expr {[step limiter_over 2 compression_db] < 1}] [figure limiter_over op1db_bound] \
        [check op1db_dbm [figure limiter_over op1db_dbm] [hand_crossing limiter_over] 0.01] \
        [check op1db_dbm [figure limiter_over op1db_dbm] [hand_op1db limiter_over] 0.2]
} -result {{0.0000 -2.0000} 1 1 0 ok ok}

test p1db-5.3 {a step upward that reads 1 dB within the guard does not end the sweep} -body {
    list [offsets limiter_second] [check compression_2 [step limiter_second 2 compression_db] 1.0 0.001] \
        [check op1db_dbm [figure limiter_second op1db_dbm] [hand_crossing limiter_second] 0.01]
} -result {{0.0000 2.0000 4.0000} ok ok}

test p1db-5.4 {a 1 dB point 0.4 dB under the last step of the count is crossed} -body {
    list [offsets limiter_last] [figure limiter_last op1db_bound] \
        [check op1db_dbm [figure limiter_last op1db_dbm] [hand_crossing limiter_last] 0.01] \
        [check op1db_dbm [figure limiter_last op1db_dbm] [hand_op1db limiter_last] 0.2]
} -result {{0.0000 2.0000 4.0000 6.0000 8.0000 10.0000 12.0000} 0 ok ok}

test p1db-5.5 {a 1 dB point 0.4 dB past the last step of the count gives the last output as a lower bound} -body {
    set last [step limiter_beyond 7 pout_dbm]
    set level [step limiter_beyond 7 pin_dbm]
    lassign [limiter limiter_beyond] k c
    set hand [expr {$level + 10 * log10(2 * $k ** 2) + 20 * log10(1 - 0.6 * $c * 10 ** ($level / 10.0))}]
    list [offsets limiter_beyond] [figure limiter_beyond op1db_bound] \
        [expr {[figure limiter_beyond op1db_dbm] == $last}] [check op1db_dbm $last $hand 0.005] \
        [expr {$last < [hand_op1db limiter_beyond]}]
} -result {{0.0000 2.0000 4.0000 6.0000 8.0000 10.0000 12.0000} 1 1 ok 1}

cleanupTests
