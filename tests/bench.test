source [file join [file dirname [file normalize [info script]]] support.tcl]

set rocsize [file join $root bin rocsize]
set measured [dict create]

# conv figures of a calibration case, through the sign-off post command
proc figures {case} {
    global measured
    if {![dict exists $measured $case]} {
        set folder [scratch bench $case]
        ::rocsize::ngspice::run [file join $::root benches conv.sp] \
            [file join $::cases $case.spice] $folder
        set figures [dict create]
        foreach line [split [string trim [exec tclsh $::rocsize post conv $folder]] \n] {
            if {![regexp {^(\w+) = (\S+)$} $line -> name value]
                    || ![string is double -strict $value]} {
                error "post printed an unparsed line: $line"
            }
            dict set figures $name $value
        }
        dict set measured $case $figures
    }
    return [dict get $measured $case]
}

proc figure {case name} {
    set figures [figures $case]
    if {![dict exists $figures $name]} {
        error "$case: post printed no $name"
    }
    return [dict get $figures $name]
}

proc within {case name expected tolerance} {
    set value [figure $case $name]
    if {![near $value $expected $tolerance]} {
        return "$case $name = $value, expected $expected within $tolerance"
    }
    return ok
}

proc power {amplitude} {
    return [expr {10 * log10($amplitude ** 2 / (2 * 50.0) / 1e-3)}]
}

proc post_folder {name table stimulus} {
    set folder [scratch post $name]
    if {$table ne ""} {
        file copy [file join $::cases $table] [file join $folder conv.dat]
    }
    if {$stimulus ne ""} {
        file copy [file join $::cases $stimulus] [file join $folder conv.stim]
    }
    return $folder
}

# calibration

test bench-1.1 {an ideal commutating mixer reads 2/pi^2} -body {
    # Voc per IF side halves into the 50 ohm load and the square-wave LO puts Voc/pi
    # in each sideband, while Voc^2/200 is available from the two sides, so 2/pi^2
    within ideal_mixer gain_db [expr {10 * log10(2 / acos(-1) ** 2)}] 0.05
} -result ok

test bench-1.2 {the ideal mixer's lower sideband reads the same} -body {
    within ideal_mixer gain_lsb_db [expr {10 * log10(2 / acos(-1) ** 2)}] 0.05
} -result ok

test bench-1.3 {1.8 kohm across the supply reads 1 mA} -body {
    within ideal_mixer idd_ma 1.0 1e-6
} -result ok

test bench-1.4 {20 mV at 925 MHz reads as gain over -20 dBm of IF} -body {
    within tone_usb gain_db [expr {[power 0.02] + 20}] 0.05
} -result ok

test bench-1.5 {10 mV at 905 MHz reads as lower sideband gain} -body {
    within tone_usb gain_lsb_db [expr {[power 0.01] + 20}] 0.05
} -result ok

test bench-1.6 {the stronger tone at 925 MHz raises gain_db by 6.02 dB} -body {
    set step [expr {[figure tone_usb gain_db] - [figure tone_lsb gain_db]}]
    expr {[near $step [expr {20 * log10(2)}] 0.05] ? "ok" : "step $step dB"}
} -result ok

test bench-1.7 {the stronger tone at 905 MHz raises gain_lsb_db by 6.02 dB} -body {
    set step [expr {[figure tone_lsb gain_lsb_db] - [figure tone_usb gain_lsb_db]}]
    expr {[near $step [expr {20 * log10(2)}] 0.05] ? "ok" : "step $step dB"}
} -result ok

test bench-1.8 {17.8 mV at 915 MHz under 0 dBm of LO reads 25.0 dB isolation} -body {
    within tone_leak iso_db [expr {0 - [power 0.0178]}] 0.1
} -result ok

test bench-1.9 {2 mV at 1830 MHz under 20 mV at 925 MHz reads -20.0 dBc} -body {
    within tone_lo2 lo2_dbc [expr {20 * log10(2.0 / 20.0)}] 0.1
} -result ok

test bench-1.10 {5 and 10 uA fed into IF_P and IF_N leave through the IF sources at 3.75 and 7.5 uA} -body {
    # While a switch is on, its IF node meets the 50 ohm RF load and its
    # current splits evenly between that and its own 50 ohm source, so
    # IF_P gives (2.5 + 5) / 2 uA and IF_N (5 + 10) / 2 uA on the mean.
    list [within if_current iif_p_ua 3.75 0.02] [within if_current iif_n_ua 7.5 0.02]
} -result {ok ok}

# post inputs

test bench-2.1 {a folder of well-formed files gives every figure} -body {
    set folder [post_folder good table_good.dat stim_good.stim]
    set names {}
    foreach line [split [::rocsize::bench::post conv $folder] \n] {
        lappend names [lindex $line 0]
    }
    set names
} -result {gain_db gain_lsb_db iso_db lo2_dbc idd_ma iif_p_ua iif_n_ua}

test bench-2.2 {a missing conv.dat fails} -body {
    ::rocsize::bench::post conv [post_folder no_table "" stim_good.stim]
} -returnCodes error -match glob -result {dft: no waveform file *conv.dat}

test bench-2.3 {a missing conv.stim fails} -body {
    ::rocsize::bench::post conv [post_folder no_stimulus table_good.dat ""]
} -returnCodes error -match glob -result {bench: no stimulus file *conv.stim}

test bench-2.4 {a conv.stim without flo fails} -body {
    ::rocsize::bench::post conv [post_folder no_flo table_good.dat stim_no_flo.stim]
} -returnCodes error -match glob -result {bench: *conv.stim lacks flo}

test bench-2.5 {a conv.stim line with a trailing word fails} -body {
    ::rocsize::bench::post conv [post_folder garbled table_good.dat stim_garbled.stim]
} -returnCodes error -match glob -result {bench: *conv.stim:4: expected a name and a number: flo 9.15E+08 Hz}

test bench-2.6 {a conv.stim line with an unbalanced brace fails} -body {
    ::rocsize::bench::post conv [post_folder brace table_good.dat stim_brace.stim]
} -returnCodes error -match glob -result {bench: *conv.stim:3: expected a name and a number: fif \{1E+07}

test bench-2.7 {a nan level in conv.stim fails} -body {
    ::rocsize::bench::post conv [post_folder nan table_good.dat stim_nan.stim]
} -returnCodes error -match glob -result {bench: *conv.stim:1: expected a name and a number: pif_dbm nan}

test bench-2.8 {a table without v(rf) fails} -body {
    ::rocsize::bench::post conv [post_folder no_rf table_no_rf.dat stim_good.stim]
} -returnCodes error -result {bench: the waveform has no vector v(rf)}

test bench-2.9 {a table without i(vdd) fails} -body {
    ::rocsize::bench::post conv [post_folder no_idd table_no_idd.dat stim_good.stim]
} -returnCodes error -result {bench: the waveform has no vector i(vdd)}

test bench-2.9a {a table without the IF source currents fails} -body {
    ::rocsize::bench::post conv [post_folder no_if table_no_if.dat stim_good.stim]
} -returnCodes error -result {bench: the waveform has no vector i(vifp)}

test bench-2.10 {an unknown bench fails} -body {
    ::rocsize::bench::post nobench [post_folder good table_good.dat stim_good.stim]
} -returnCodes error -result {bench: no post-processing for bench nobench}

# command line

test bench-3.1 {rocsize post conv prints every figure as name = value} -body {
    set folder [post_folder good table_good.dat stim_good.stim]
    set lines [split [exec tclsh $rocsize post conv $folder] \n]
    set result {}
    foreach line $lines {
        lappend result [regexp {^\w+ = \S+$} $line]
    }
    set result
} -result {1 1 1 1 1 1 1}

test bench-3.2 {rocsize post conv on a missing conv.dat exits non-zero and prints nothing} -body {
    set folder [post_folder no_table "" stim_good.stim]
    set stdout [file join $folder stdout]
    set stderr [file join $folder stderr]
    set status [catch {exec tclsh $rocsize post conv $folder > $stdout 2> $stderr} message options]
    list $status [lindex [dict get $options -errorcode] 0] [file size $stdout] \
        [string match {rocsize: dft: no waveform file *conv.dat*} [contents $stderr]]
} -result {1 CHILDSTATUS 0 1}

test bench-9.1 {sim with a corner the kit lacks fails} -body {
    ::rocsize::bench::simulate [file join $root benches conv.sp] [file join $cases tone_leak.spice] nokit {27 1.8}
} -returnCodes error -match glob -result {ngspice: conv at nokit_27_1.8 failed: *nokit not found*, see *run.log}

test bench-9.2 {sim with a word for a temperature fails} -body {
    ::rocsize::bench::simulate [file join $root benches conv.sp] [file join $cases tone_leak.spice] tt {hot 1.8}
} -returnCodes error -result {deck: temp is not a number: hot}

test bench-9.3 {sim of conv_choke reads through the conv post} -body {
    set text [::rocsize::bench::simulate [file join $root benches conv_choke.sp] [file join $cases tone_leak.spice] tt {27 1.8}]
    regexp -line {^iso_db = (\S+)$} $text -> iso
    format %.1f $iso
} -result 25.0

test bench-9.4 {rocsize sim takes the corner's resistors and capacitors} -body {
    set progress [file join [scratch bench sim_progress] stderr]
    set text [exec tclsh $rocsize sim [file join $root benches conv.sp] \
        [file join $cases tone_leak.spice] ss 125 1.62 -res low -cap low 2> $progress]
    set folder [file join $root build sim conv_tone_leak_ss_reslow_caplow_125_1.62]
    set lines [split [contents [file join $folder run.sp]] \n]
    regexp -line {^iso_db = (\S+)$} $text -> iso
    list [near $iso [expr {-10 * log10(0.0178 ** 2 / 100 / 1e-3)}] 0.01] \
        [string match "*/continuous/parameters_res_low.spice" [lindex $lines 2]] \
        [string match "*/continuous/parameters_cap_low.spice" [lindex $lines 3]] \
        [lrange $lines [expr {[lsearch -exact $lines .control] - 3}] [expr {[lsearch -exact $lines .control] - 1}]]
} -result {1 1 1 {{.param vdd=1.62} {.param temperature=125} {.options temp={temperature}}}}

test bench-9.5 {rocsize sim with an option but no value exits 2} -body {
    set status [catch {exec tclsh $rocsize sim [file join $root benches conv.sp] \
        [file join $cases tone_leak.spice] ss 125 1.62 -res} message options]
    list $status [lindex [dict get $options -errorcode] 2] [string match "usage: *" $message]
} -result {1 2 1}

test bench-9.6 {rocsize sim with a resistor corner the kit lacks exits non-zero} -body {
    set status [catch {exec tclsh $rocsize sim [file join $root benches conv.sp] \
        [file join $cases tone_leak.spice] ss 125 1.62 -res sideways} message options]
    list $status [lindex [dict get $options -errorcode] 2] $message
} -result {1 1 {rocsize: ngspice: res corner sideways is not low, high or nom}}

test bench-9.7 {rocsize sim with an unknown option exits 2} -body {
    set status [catch {exec tclsh $rocsize sim [file join $root benches conv.sp] \
        [file join $cases tone_leak.spice] -process ss} message options]
    list $status [lindex [dict get $options -errorcode] 2]
} -result {1 2}

test bench-9.8 {rocsize sim runs a list of conditions in one process and prints each} -body {
    set progress [file join [scratch bench sim_list] stderr]
    set text [exec tclsh $rocsize sim [file join $root benches conv.sp] \
        [file join $cases ideal_mixer.spice] ss 125 1.62 -40 1.98 -res low -cap low 2> $progress]
    set folder [file join $root build sim conv_ideal_mixer_ss_reslow_caplow_125_1.62_and_1_more]
    set currents [regexp -all -inline -line {^idd_ma = (\S+)$} $text]
    list [regexp -all -line {^# ss_reslow_caplow_(125_1.62|-40_1.98)$} $text] \
        [lmap {line value} $currents {format %.3f $value}] \
        [regexp -all -line {^\.control$} [contents [file join $folder run.sp]]]
} -result {2 {0.900 1.100} 2}

test bench-9.9 {rocsize sim with a temperature but no supply in a list exits 2} -body {
    set status [catch {exec tclsh $rocsize sim [file join $root benches conv.sp] \
        [file join $cases ideal_mixer.spice] ss 125 1.62 -40} message options]
    list $status [lindex [dict get $options -errorcode] 2] [string match "usage: *" $message]
} -result {1 2 1}

test bench-10.1 {figures differ past the sixth digit, and agree within it} -body {
    list [::rocsize::bench::differences {gain -9.193180 idd 1.58195} {gain -9.193186 idd 1.58195}] \
        [::rocsize::bench::differences {gain -9.193180 idd 1.58195} {gain -9.193184 idd 1.58195}] \
        [::rocsize::bench::differences {gain -9.193184 idd 1.58195} {gain -9.193180 idd 1.58195}] \
        [::rocsize::bench::differences {gain -9.193186 idd 1.58195} {gain -9.193180 idd 1.58195}]
} -result {{{gain -9.193180 -9.193186}} {} {} {{gain -9.193186 -9.193180}}}

test bench-10.2 {the digits count from the larger figure's first digit, and zeros agree} -body {
    list [::rocsize::bench::differences {iso 99.99996} {iso 100.0004}] \
        [::rocsize::bench::differences {iso 99.9999} {iso 100.0006}] \
        [::rocsize::bench::differences {bound 0} {bound 0}] \
        [::rocsize::bench::differences {bound 0} {bound 1}]
} -result {{} {{iso 99.9999 100.0006}} {} {{bound 0 1}}}

test bench-10.3 {a figure of one run alone differs, and a garbled one fails} -body {
    list [::rocsize::bench::differences {gain -9.2 idd 1.5} {gain -9.2}] \
        [catch {::rocsize::bench::differences {gain -9.2} {gain nan}} message] $message \
        [catch {::rocsize::bench::differences {gain -9.2} {gain -9.2} six} message] $message
} -result {{{idd 1.5 none}} 1 {bench: gain is not a finite number: nan} 1 {bench: digits must be a whole number from 1: six}}

# settle

proc settle_run {} {
    global settled
    if {![info exists settled]} {
        set output [exec tclsh $::rocsize sim [file join $::root benches settle.sp] \
            [file join $::cases settle_mixer.spice] tt 27 1.8 -set pif_dbm=-14 2>@1]
        set settled [dict create]
        foreach line [split [string trim $output] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set settled $name $value
            }
        }
    }
    return $settled
}

test bench-5.1 {the mean bias of two RC nodes over the early and late windows reads the hand means} -body {
    # 1.8 (1 - (tau / 200 ns)(exp(-t0 / tau) - exp(-t1 / tau))) over [t0, t1]:
    # tau 100 ns gives 1.5137 V over 100 to 300 ns and 1.7613 V over 300 to
    # 500 ns, tau 200 ns gives 1.1099 V and 1.5461 V
    set figures [settle_run]
    lmap {name value} {vb1_v 1.5137 vb1_v_late 1.7613 vb2_v 1.1099 vb2_v_late 1.5461} {
        expr {abs([dict get $figures $name] - $value) < 0.002 ? "ok" : "$name [dict get $figures $name]"}
    }
} -result {ok ok ok ok}

test bench-5.2 {a steady mixer reads the same gain in both windows, at the level set} -body {
    set figures [settle_run]
    list [near [dict get $figures gain_db] [dict get $figures gain_db_late] 0.01] \
        [near [dict get $figures gain_db] -6.93 0.05]
} -result {1 1}

test bench-5.2a {a run with a setting has a folder named by it, so two levels never share one} -body {
    settle_run
    file isdirectory [file join $::root build sim settle_settle_mixer_tt_27_1.8_pif_dbm_-14]
} -result 1

test bench-5.3 {a settle run that ends before 500 ns fails} -body {
    set folder [scratch settle short]
    write_file [file join $folder settle.dat] " time v(rf) i(vdd) i(vifp) i(vifn) v(xdut.vb1) v(xdut.vb2)\n 0 0 0 0 0 0 0\n 3e-07 0 0 0 0 0 0\n"
    write_file [file join $folder settle.stim] "pif_dbm -20\nplo_dbm 0\nfif 1E+07\nflo 9.15E+08\n"
    ::rocsize::bench::figures settle $folder
} -returnCodes error -result {bench: the settle run ends at 3e-07 s, before 500 ns}

test bench-5.4 {a settle table without a bias node fails} -body {
    set folder [scratch settle node]
    set text " time v(rf) i(vdd) i(vifp) i(vifn) v(xdut.vb1)\n"
    for {set index 0} {$index <= 500} {incr index} {
        set time [expr {1e-9 * $index}]
        append text " $time [expr {sin(2 * acos(-1) * 925e6 * $time)}] -1e-3 0 0 0.8\n"
    }
    write_file [file join $folder settle.dat] $text
    write_file [file join $folder settle.stim] "pif_dbm -20\nplo_dbm 0\nfif 1E+07\nflo 9.15E+08\n"
    ::rocsize::bench::figures settle $folder
} -returnCodes error -result {bench: the waveform has no vector v(xdut.vb2)}

cleanupTests
