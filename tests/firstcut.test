source [file join [file dirname [file normalize [info script]]] support.tcl]

set fixed [regsub -all -line {^#.*$} [contents [file join $cases firstcut_parameters.tcl]] ""]
set typical [dict get $fixed tt]
set first [::rocsize::firstcut::size $fixed]

proc relative {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# one condition whose xhigh_po resistor is head + per_um L
proc resistor_condition {head per_um} {
    return [dict create xhigh_head $head xhigh_per_um $per_um]
}

test firstcut-1.1 {Ron at the peak, 0.15 / (200u x 60 x 1.0 V) = 12.5 ohm} -body {
    ::rocsize::firstcut::ron_peak 0.15 60 200e-6 0.6 0.8 0.8
} -result 12.5

test firstcut-1.2 {effective Ron with an overdrive of 0.2 + (2/pi) 0.8 V is 17.623 ohm} -body {
    near [::rocsize::firstcut::ron_effective 0.15 60 200e-6 0.6 0.8 0.8] 17.623 0.001
} -result 1

test firstcut-1.3 {a switch with no overdrive fails} -body {
    ::rocsize::firstcut::ron_peak 0.15 60 200e-6 0.8 0.5 0.3
} -returnCodes error -result {firstcut: the switch has no overdrive (0.0 V)}

test firstcut-1.4 {conversion gain of 2/pi^2 with no Ron, less with 20 and 100 ohm} -body {
    lmap ron {0 20 100} {format %.3f [::rocsize::firstcut::gain_db $ron]}
} -result {-6.933 -8.516 -12.953}

test firstcut-1.5 {the Cc divider, 1 V through 0.8 pF onto 0.2 pF} -body {
    near [::rocsize::firstcut::divider 1.0 0.8e-12 0.2e-12] 0.8 1e-12
} -result 1

test firstcut-1.6 {reactance of 1 pF at 915 MHz and of 3.64 pF at 925 MHz} -body {
    list [format %.2f [::rocsize::firstcut::reactance 1e-12 915e6]] \
        [format %.2f [::rocsize::firstcut::reactance 3.64e-12 925e6]]
} -result {173.94 47.27}

test firstcut-1.7 {IF corner of 3.64 pF with 50 ohm is 874.5 MHz} -body {
    format %.1f [expr {1e-6 * [::rocsize::firstcut::if_corner 3.64e-12 50]}]
} -result 874.5

test firstcut-1.8 {noise corner of 18 kohm with 0.81 and 0.06 pF is 10.16 MHz} -body {
    format %.2f [expr {1e-6 * [::rocsize::firstcut::noise_corner 18e3 0.81e-12 0.06e-12]}]
} -result 10.16

test firstcut-1.9 {0.86 V through 20 fF into 25 ohm leaks 2.47 mV, 42.14 dB under 0 dBm} -body {
    format %.2f [::rocsize::firstcut::isolation_db 0.86 20e-15]
} -result 42.14

test firstcut-1.10 {more gate-drain capacitance leaks more} -body {
    expr {[::rocsize::firstcut::isolation_db 0.86 40e-15] < [::rocsize::firstcut::isolation_db 0.86 20e-15]}
} -result 1

test firstcut-1.11 {swing need with a ratio of 8, 0.56 - 0.82 + 8 x 0.1259 V = 0.747 V} -setup {
    set saved $::rocsize::firstcut::overdrive_ratio
    set ::rocsize::firstcut::overdrive_ratio 8.0
} -body {
    list [format %.4f [::rocsize::firstcut::swing_need 0.56 0.82]] \
        [expr {[::rocsize::firstcut::swing_need 0.56 0.90] < [::rocsize::firstcut::swing_need 0.56 0.82]}]
} -cleanup {
    set ::rocsize::firstcut::overdrive_ratio $saved
} -result {0.7471 1}

test firstcut-2.1 {bias point of 100 kohm from 1.8 V into beta 200u, vth 0.6 V is 0.9 V} -body {
    near [::rocsize::firstcut::bias_point 1.8 100e3 200e-6 0.6] 0.9 1e-9
} -result 1

test firstcut-2.2 {the bias current equals the reference current} -body {
    set voltage [::rocsize::firstcut::bias_point 1.8 100e3 200e-6 0.6]
    relative [::rocsize::firstcut::reference_current 1.8 100e3 $voltage] 9e-6 1e-6
} -result 1

test firstcut-2.3 {a supply under the threshold leaves the node at the supply} -body {
    ::rocsize::firstcut::bias_point 0.5 100e3 200e-6 0.6
} -result 0.5

test firstcut-2.4 {saturation with the threshold lowered by the drain, 1m x 0.25^2} -body {
    relative [::rocsize::firstcut::drain_current 2e-3 0.6 0.05 0.8 1.0] 62.5e-6 1e-12
} -result 1

test firstcut-2.5 {triode below saturation, 2m x (0.205 x 0.1 - 0.005)} -body {
    relative [::rocsize::firstcut::drain_current 2e-3 0.6 0.05 0.8 0.1] 31e-6 1e-12
} -result 1

test firstcut-2.6 {no current under threshold} -body {
    ::rocsize::firstcut::drain_current 2e-3 0.6 0.0 0.5 1.0
} -result 0.0

test firstcut-3.1 {buffer at rest: 1m x 0.2^2 = 40 uA and no LO at the drain} -body {
    set drive [::rocsize::firstcut::buffer_drive 2e-3 0.5 0.0 1.8 1000 0.7 0.0]
    list [relative [dict get $drive current] 40e-6 1e-6] [near [dict get $drive drain] 1.76 1e-6] \
        [near [dict get $drive amplitude] 0.0 1e-9]
} -result {1 1 1}

test firstcut-3.2 {biased at threshold the stage rectifies, 1m x 0.2^2 / 4 = 10 uA against none at rest} -body {
    set driven [::rocsize::firstcut::buffer_drive 2e-3 0.5 0.0 1.8 100 0.5 0.2]
    set rest [::rocsize::firstcut::buffer_drive 2e-3 0.5 0.0 1.8 100 0.5 0.0]
    list [relative [dict get $driven current] 10e-6 1e-4] [near [dict get $rest current] 0.0 1e-10]
} -result {1 1}

test firstcut-3.3 {the rectified drain carries 100 x 40u x 4/(3 pi) = 1.698 mV at the LO} -body {
    set driven [::rocsize::firstcut::buffer_drive 2e-3 0.5 0.0 1.8 100 0.5 0.2]
    relative [dict get $driven amplitude] 1.698e-3 0.01
} -result 1

test firstcut-3.4 {an odd step count fails} -body {
    ::rocsize::firstcut::buffer_drive 2e-3 0.5 0.0 1.8 100 0.5 0.2 31
} -returnCodes error -result {firstcut: the LO period needs an even number of steps: 31}

test firstcut-4.1 {the least and the greatest, whichever comes first} -body {
    list [::rocsize::firstcut::worst {a -9.2 b -8.1} least] [::rocsize::firstcut::worst {b -8.1 a -9.2} least] \
        [::rocsize::firstcut::worst {a 17 b 19} greatest] [::rocsize::firstcut::worst {b 19 a 17} greatest]
} -result {{a -9.2} {a -9.2} {b 19} {b 19}}

test firstcut-4.2 {no values fail} -body {
    ::rocsize::firstcut::worst {} least
} -returnCodes error -result {firstcut: no values to pick from}

test firstcut-5.1 {Rb stops at 2.0 um when 2.5 um reaches 20.001 ns} -body {
    ::rocsize::firstcut::bias_length [dict create tt [resistor_condition 0 8000.4]] {tt 1e-12}
} -result 2.0

test firstcut-5.2 {Rb takes 2.5 um when it reaches 19.999 ns} -body {
    ::rocsize::firstcut::bias_length [dict create tt [resistor_condition 0 7999.6]] {tt 1e-12}
} -result 2.5

test firstcut-5.3 {the condition with the longer time constant decides, in either order} -body {
    set slow [resistor_condition 0 8000.4]
    set fast [resistor_condition 0 6000]
    list [::rocsize::firstcut::bias_length [dict create a $slow b $fast] {a 1e-12 b 1e-12}] \
        [::rocsize::firstcut::bias_length [dict create b $fast a $slow] {b 1e-12 a 1e-12}]
} -result {2.0 2.0}

test firstcut-5.4 {a bias resistor over 20 ns at its shortest fails} -body {
    ::rocsize::firstcut::bias_length [dict create tt [resistor_condition 0 20001]] {tt 1e-12}
} -returnCodes error -result {firstcut: a 1.0 um bias resistor already reaches 2e-08 s}

test firstcut-6.1 {two units at 50.001 ohm are not enough, so three are taken} -body {
    set unit [expr {1.0 / (2.0 * acos(-1) * 925e6 * 50.001) / 2.0}]
    ::rocsize::firstcut::short_units $unit
} -result 3

test firstcut-6.2 {two units at 49.999 ohm are enough} -body {
    set unit [expr {1.0 / (2.0 * acos(-1) * 925e6 * 49.999) / 2.0}]
    ::rocsize::firstcut::short_units $unit
} -result 2

test firstcut-7.1 {the best buffer at 4.0001 mA is passed over for the next under 4 mA} -body {
    ::rocsize::firstcut::choose_buffer {{swing 0.9 current 4.0001e-3} {swing 0.8 current 3.9e-3}} 0.75 4e-3
} -result 1

test firstcut-7.2 {at 3.9999 mA the best buffer is kept} -body {
    ::rocsize::firstcut::choose_buffer {{swing 0.9 current 3.9999e-3} {swing 0.8 current 3.9e-3}} 0.75 4e-3
} -result 0

test firstcut-7.3 {the greater swing wins in either order} -body {
    list [::rocsize::firstcut::choose_buffer {{swing 0.8 current 1e-3} {swing 0.9 current 1e-3}} 0.75 4e-3] \
        [::rocsize::firstcut::choose_buffer {{swing 0.9 current 1e-3} {swing 0.8 current 1e-3}} 0.75 4e-3]
} -result {1 0}

test firstcut-7.4 {a best swing just under the need gives no buffer} -body {
    ::rocsize::firstcut::choose_buffer {{swing 0.7499 current 1e-3} {swing 0.7 current 1e-3}} 0.75 4e-3
} -result -1

test firstcut-8.1 {parameters of the tt device run, with vth and unCox from the two triode points} -body {
    set parameters [::rocsize::firstcut::parameters [file join $cases firstcut_device.meas]]

    # 1/Ron = 0.02751 and 0.07058 S at 1.0 and 1.6 V: slope 0.07178 S/V
    list [format %.4f [dict get $parameters vth]] [format %.4e [dict get $parameters uncox]] \
        [format %.4f [::rocsize::firstcut::ron_peak 0.15 60 [dict get $parameters uncox] \
            [dict get $parameters vth] 1.6 0.0]]
} -result {0.6168 1.7945e-04 14.1688}

test firstcut-8.2 {MIM area and edge, and resistors against the kit values of the design notes} -body {
    set parameters [::rocsize::firstcut::parameters [file join $cases firstcut_device.meas]]
    list [format %.3e [dict get $parameters mim_area]] [format %.3f [dict get $parameters mim_edge]] \
        [format %.0f [::rocsize::firstcut::resistance $parameters xhigh 2.5]] \
        [format %.0f [::rocsize::firstcut::resistance $parameters high 4.0]] \
        [format %.0f [::rocsize::firstcut::resistance $parameters term 10.0]]
} -result {2.000e-15 0.150 18226 1199 639}

test firstcut-8.3 {the committed tt parameters are those of the committed tt run} -body {
    set parameters [::rocsize::firstcut::parameters [file join $cases firstcut_device.meas]]
    set off {}
    dict for {name value} $typical {
        if {![relative [dict get $parameters $name] $value 1e-5]} {
            lappend off $name
        }
    }
    set off
} -result {}

test firstcut-8.4 {a missing figure fails} -body {
    ::rocsize::firstcut::parameters [file join $cases firstcut_missing.meas]
} -returnCodes error -match glob -result {meas: *firstcut_missing.meas: cgdo is missing}

test firstcut-8.5 {a figure given twice fails} -body {
    ::rocsize::firstcut::parameters [file join $cases firstcut_twice.meas]
} -returnCodes error -match glob -result {meas: *firstcut_twice.meas: id_high is given twice*}

test firstcut-8.6 {a garbled figure fails} -body {
    ::rocsize::firstcut::parameters [file join $cases firstcut_garbled.meas]
} -returnCodes error -match glob -result {meas: *firstcut_garbled.meas:42: r_term_long is not a finite number: 1.205599e+0x3}

test firstcut-8.7 {a missing file fails} -body {
    ::rocsize::firstcut::parameters [file join $cases firstcut_none.meas]
} -returnCodes error -match glob -result {meas: cannot read *firstcut_none.meas}

test firstcut-9.1 {the first cut of the committed parameters passes the sizing check} -body {
    set sizing [dict get $first sizing]
    list [expr {[::rocsize::sizing::check $sizing] eq $sizing}] [dict get $sizing sw_nf] \
        [dict get $sizing buf_nf] [dict get $sizing cs_n]
} -result {1 14 4 2}

test firstcut-9.2 {the first cut is the same on a second call} -body {
    expr {[::rocsize::firstcut::size $fixed] eq $first}
} -result 1

test firstcut-9.3 {the first cut holds its own rules} -body {
    set figures [dict get $first figures]
    list [expr {[dict get $figures gain_worst_db] >= -9.0}] \
        [expr {[dict get $figures swing_v_ss_125c_1v62] >= [dict get $figures swing_need_v]}] \
        [expr {[dict get $figures idd_ma_ff_m40c_1v98] < 4.0}] \
        [expr {[dict get $figures tau_worst_ns] < 20.0}] [expr {[dict get $figures xcs_ohm] < 50.0}]
} -result {1 1 1 1 1}

# ff loads scaled so that the first cut's own buffer draws just past or
# just inside 4 mA
proc scaled_loads {factor} {
    set low $::fixed
    foreach name {high_head high_per_um} {
        dict set low ff_m40c_1v98 $name [expr {$factor * [dict get $::fixed ff_m40c_1v98 $name]}]
    }
    return $low
}

test firstcut-9.4 {with the ff loads at 0.1174 the first cut would draw 4.003 mA, so the next load is taken} -body {
    set low [scaled_loads 0.1174]
    set before [::rocsize::firstcut::predict [dict get $first sizing] [dict get $low ff_m40c_1v98]]
    set result [::rocsize::firstcut::size $low]
    list [format %.3f [dict get $before idd_ma]] [dict get $first sizing rl_l] \
        [dict get $result sizing rl_l] [expr {[dict get $result figures idd_ma_ff_m40c_1v98] < 4.0}]
} -result {4.003 4.5 5.0 1}

test firstcut-9.4a {with the ff loads at 0.1184 the first cut draws 3.998 mA and keeps its load} -body {
    set low [scaled_loads 0.1184]
    set before [::rocsize::firstcut::predict [dict get $first sizing] [dict get $low ff_m40c_1v98]]
    set result [::rocsize::firstcut::size $low]
    list [expr {[dict get $before idd_ma] < 4.0 && [dict get $before idd_ma] > 3.98}] [dict get $result sizing rl_l]
} -result {1 4.5}

test firstcut-9.5 {a missing required condition fails} -body {
    ::rocsize::firstcut::size [dict remove $fixed ss_125c_1v62]
} -returnCodes error -result {firstcut: no parameters for ss_125c_1v62}

test firstcut-10.1 {a written sizing loads back unchanged, under its command line} -body {
    set sizing [dict get $first sizing]
    set path [file join [scratch firstcut write] mixer.sizing.tcl]
    ::rocsize::sizing::write $sizing $path "bin/rocsize firstcut"
    set loaded [::rocsize::sizing::load $path]
    set same 1
    dict for {name value} $sizing {
        if {[dict get $loaded $name] != $value} {
            set same 0
        }
    }
    list [lindex [split [contents $path] \n] 0] $same [dict size $loaded]
} -result {{# written by bin/rocsize firstcut; do not edit} 1 25}

test firstcut-10.2 {a sizing that fails the check leaves the old file} -body {
    set path [file join [scratch firstcut keep] mixer.sizing.tcl]
    write_file $path "old\n"
    set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    dict set sizing sw_nf 13
    catch {::rocsize::sizing::write $sizing $path "bin/rocsize firstcut"} message
    list $message [contents $path] [glob -nocomplain -directory [file dirname $path] *.tmp*]
} -result {{sizing: sw_nf must be even for the common-centroid order} {old
} {}}

test firstcut-10.3 {a failed write leaves the old file and no temporary} -body {
    set folder [scratch firstcut blocked]
    set path [file join $folder mixer.sizing.tcl]
    write_file $path "old\n"
    file mkdir $path.tmp[pid]
    write_file [file join $path.tmp[pid] inside] ""
    set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    set status [catch {::rocsize::sizing::write $sizing $path "bin/rocsize firstcut"}]
    list $status [string trim [contents $path]]
} -result {1 old}

test firstcut-10.4 {a folder path is refused} -body {
    set folder [scratch firstcut folder]
    set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    ::rocsize::sizing::write $sizing $folder "bin/rocsize firstcut"
} -returnCodes error -match glob -result {sizing: * is a folder}

test firstcut-11.1 {the report reads back as figures} -body {
    set figures [dict get $first figures]
    set read [::rocsize::meas::read [::rocsize::firstcut::report $first] [dict keys $figures]]
    set off {}
    dict for {name value} $figures {
        if {![relative [dict get $read $name] $value 1e-5]} {
            lappend off $name
        }
    }
    list [dict size $read] $off
} -result {31 {}}

test firstcut-12.1 {one device bench run at tt gives the committed tt parameters} -body {
    set parameters [::rocsize::firstcut::measure {process tt temp 27 vdd 1.8 res "" cap ""} \
        [scratch firstcut measure]]
    set off {}
    dict for {name value} $typical {
        if {![relative [dict get $parameters $name] $value 1e-4]} {
            lappend off $name
        }
    }
    set off
} -result {}

# agreement

test firstcut-12.1 {a ratio just inside its bound passes and one just past fails, either way} -body {
    list [dict get [::rocsize::firstcut::ratio ron 1.4999 1.0] pass] \
        [dict get [::rocsize::firstcut::ratio ron 1.5001 1.0] pass] \
        [dict get [::rocsize::firstcut::ratio ron 1.0 1.4999] pass] \
        [dict get [::rocsize::firstcut::ratio ron 1.0 1.5001] pass] \
        [dict get [::rocsize::firstcut::ratio swing 1.0999 1.0] pass] \
        [dict get [::rocsize::firstcut::ratio swing 1.1001 1.0] pass]
} -result {1 0 1 0 1 0}

test firstcut-12.2 {the ratio is the first cut over ngspice} -body {
    format %.3f [dict get [::rocsize::firstcut::ratio idd 2.0 1.6] ratio]
} -result 1.250

test firstcut-12.3 {a ratio of a missing, zero or garbled figure fails} -body {
    list [catch {::rocsize::firstcut::ratio gain 1.0 0} first] $first \
        [catch {::rocsize::firstcut::ratio gain "" 1.0} second] \
        [catch {::rocsize::firstcut::ratio gain 1.0 nan} third] \
        [catch {::rocsize::firstcut::ratio area 1.0 1.0} fourth] $fourth
} -result {1 {firstcut: the gain ratio needs two positive figures, not 1.0 and 0} 1 1 1 {firstcut: no bound for ratio area}}

test firstcut-12.4 {an unlisted miss fails, a listed one passes} -body {
    set ratios [list [::rocsize::firstcut::ratio ron 1.2 1.0] [::rocsize::firstcut::ratio idd 2.0 1.0]]
    list [lindex [::rocsize::firstcut::verdict $ratios {}] 1] \
        [lindex [::rocsize::firstcut::verdict $ratios {idd}] 1]
} -result {{the idd ratio 2 is outside its bound 1.5} pass}

test firstcut-12.5 {a listed ratio that passes or is not measured fails} -body {
    set ratios [list [::rocsize::firstcut::ratio ron 1.2 1.0]]
    list [lindex [::rocsize::firstcut::verdict $ratios {ron}] 1] \
        [lindex [::rocsize::firstcut::verdict $ratios {gain}] 1]
} -result {{the ron ratio passes, so rocsize:firstcut:ron must leave the pending list} {the pending list holds rocsize:firstcut:gain, which is not measured}}

test firstcut-12.6 {each ratio prints its figures, bound and state} -body {
    lindex [::rocsize::firstcut::verdict [list [::rocsize::firstcut::ratio gain 0.5 1.0]] {gain}] 0
} -result {gain_ratio = 0.5 (first cut 0.5, ngspice 1, bound 1.5, listed miss)}

test firstcut-12.7 {the pending list gives the first-cut rows, and a missing list fails} -body {
    set folder [scratch firstcut pending]
    write_file [file join $folder pending] "mixer:spec:op1db   unmet\nrocsize:firstcut:swing   listed miss\nrocsize:module:search   not yet\n"
    list [::rocsize::firstcut::listed [file join $folder pending]] \
        [catch {::rocsize::firstcut::listed [file join $folder absent]} message] $message
} -match glob -result {swing 1 {firstcut: cannot read */absent}}

# gate bias references

set cut [::rocsize::firstcut::size $fixed]

# least current over the conditions of one reference of a sizing
proc least_current {sizing} {
    set currents {}
    dict for {name values} $::fixed {
        lappend currents [lindex [::rocsize::firstcut::reference_point $values $sizing] 1]
    }
    return [tcl::mathfunc::min {*}$currents]
}

proc fingers_for {need} {
    lindex [::rocsize::firstcut::reference_fingers $::fixed [dict get $::cut sizing] $need] 0
}

test firstcut-13.1 {the recharge current by hand, 2 pi 10 MHz x 0.5630 V x (865.81 + 82.14) fF = 33.53 uA} -body {
    # ss fixture: Cc 1.78 fF/um2 x 22.055^2, Cg (6.724 + 2.583) / 2 fF/um2 x 70 x 0.15 um
    # + 2 x 0.2377 fF/um x 70 um, amplitude sqrt(0.2 x 10^(2 / 10)) at -8 + 9 + 1 dBm
    set need [::rocsize::firstcut::droop_current [dict get $fixed ss_125c_1v62] \
        {sw_w 5.0 sw_l 0.15 sw_nf 14 cc_w 22.0 cc_l 22.0}]
    near [expr {1e6 * $need}] 33.534 0.005
} -result 1

test firstcut-13.2 {two 0.5 um fingers are under four times the least gate area, so four are taken} -body {
    fingers_for 1e-12
} -result 4

# four fingers of 0.5 x 0.15 um hold 4.762 times the least 0.42 x 0.15 um
test firstcut-13.3 {just over the area of four fingers takes six, just under keeps four} -body {
    set saved $::rocsize::firstcut::reference_area
    try {
        set ::rocsize::firstcut::reference_area 4.77
        set over [fingers_for 1e-12]
        set ::rocsize::firstcut::reference_area 4.76
        list $over [fingers_for 1e-12]
    } finally {
        set ::rocsize::firstcut::reference_area $saved
    }
} -result {6 4}

test firstcut-13.4 {a need just over the four-finger reference's least current takes six fingers, just under keeps four} -body {
    set sizing [dict get $cut sizing]
    lassign [::rocsize::firstcut::reference_fingers $fixed $sizing 1e-12] count length
    set four [least_current [dict merge $sizing [dict create bsw_nf $count rbsw_l $length]]]
    list [fingers_for [expr {$four * 1.000001}]] [fingers_for [expr {$four * 0.999999}]]
} -result {6 4}

test firstcut-13.5 {the references run at the hand cut's density, so their bias stays within 10 mV of its 0.42 um on 30 um} -body {
    set sizing [dict get $cut sizing]
    set hand [dict merge $sizing {bsw_w 0.42 bsw_nf 1 rbsw_l 30.0}]
    set typical [dict get $fixed tt]
    expr {abs([lindex [::rocsize::firstcut::reference_point $typical $sizing] 0]
        - [lindex [::rocsize::firstcut::reference_point $typical $hand] 0]) < 0.01}
} -result 1

test firstcut-13.6 {a need that no finger count reaches fails} -body {
    ::rocsize::firstcut::reference_pair $fixed [dict merge [dict get $cut sizing] {cc_w 30000.0 cc_l 30000.0}]
} -returnCodes error -match glob -result {firstcut: no gate bias reference gives * A at every condition}

test firstcut-13.7 {the bypass side is the least on the grid whose reactance at the LO is half the diode's resistance at every condition} -body {
    set sizing [dict get $cut sizing]
    set side [dict get $sizing cbp_w]
    set smaller [expr {$side - 0.5}]
    set meets 1
    set short 0
    dict for {name values} $fixed {
        set current [lindex [::rocsize::firstcut::reference_point $values $sizing] 1]
        set beta [::rocsize::firstcut::reference_beta $values [dict get $sizing bsw_nf] \
            [dict get $sizing bsw_w] 0.15]
        set limit [expr {0.5 / sqrt(2.0 * $beta * $current)}]
        if {[::rocsize::firstcut::reactance [::rocsize::firstcut::mim $values $side $side] 915e6] > $limit} {
            set meets 0
        }
        if {[::rocsize::firstcut::reactance [::rocsize::firstcut::mim $values $smaller $smaller] 915e6] > $limit} {
            set short 1
        }
    }
    list $meets $short [expr {$side == [::rocsize::firstcut::bypass_side $fixed $sizing]}]
} -result {1 1 1}

test firstcut-13.8 {the bypass takes the greatest side that any condition needs, in either order} -body {
    set sizing [dict get $cut sizing]
    set strong [dict get $fixed ff_m40c_1v98]
    set weak [dict get $fixed ss_125c_1v62]
    list [::rocsize::firstcut::bypass_side [dict create a $strong b $weak] $sizing] \
        [::rocsize::firstcut::bypass_side [dict create b $weak a $strong] $sizing] \
        [::rocsize::firstcut::bypass_side [dict create a $strong] $sizing] \
        [::rocsize::firstcut::bypass_side [dict create b $weak] $sizing]
} -result {13.5 13.5 13.5 9.5}

test firstcut-13.9 {a sizing without its coupling cap fails} -body {
    ::rocsize::firstcut::reference_pair $fixed [dict remove [dict get $cut sizing] cc_l]
} -returnCodes error -result {firstcut: the gate bias references need a positive cc_l}

test firstcut-13.10 {a garbled switch width fails} -body {
    ::rocsize::firstcut::reference_pair $fixed [dict replace [dict get $cut sizing] sw_w 5.0x]
} -returnCodes error -result {firstcut: the gate bias references need a positive sw_w}

cleanupTests
