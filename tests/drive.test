source [file join [file dirname [file normalize [info script]]] support.tcl]

set committed [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]

# one point as the bench folder gives it, the gate at 0.9 of the drive
proc point {adrv op1db {bound 0}} {
    return [dict create adrv $adrv op1db_dbm $op1db op1db_bound $bound \
        p1db_gain_db -8.0 gate_v [expr {0.9 * $adrv}]]
}

proc points {args} {
    set result {}
    foreach {adrv op1db} $args {
        lappend result [point $adrv $op1db]
    }
    return $result
}

proc place {points} {
    set crossing [::rocsize::drive::crossing $points]
    return [list [format %.6f [dict get $crossing adrv]] [format %.6f [dict get $crossing gate_v]] \
        [dict get $crossing bracket]]
}

# crossing

test drive-1.1 {op1db of -8.6 and -7.6 dBm at 0.7 and 0.8 V crosses -8 dBm at 0.76 V} -body {
    place [points 0.7 -8.6 0.8 -7.6 0.9 -6.8]
} -result {0.760000 0.684000 {0.7 0.8}}

test drive-1.2 {unequal steps in op1db read the same with the points in falling order} -body {
    list [place [points 0.7 -9.0 0.8 -7.5 0.9 -6.9]] [place [points 0.9 -6.9 0.8 -7.5 0.7 -9.0]]
} -result {{0.766667 0.690000 {0.7 0.8}} {0.766667 0.690000 {0.7 0.8}}}

test drive-1.3 {a crossing just under the highest drive is read there} -body {
    place [points 0.7 -9.0 0.8 -8.5 0.9 -7.999]
} -result {0.899800 0.809820 {0.8 0.9}}

test drive-1.4 {a crossing just over the lowest drive is read there} -body {
    place [points 0.8 -7.0 0.7 -8.001 0.9 -6.0]
} -result {0.700100 0.630090 {0.7 0.8}}

test drive-1.5 {exactly -8 dBm at the highest drive is the crossing} -body {
    place [points 0.7 -9.0 0.8 -8.5 0.9 -8.0]
} -result {0.900000 0.810000 {0.8 0.9}}

test drive-1.6 {the points come back sorted by drive} -body {
    set crossing [::rocsize::drive::crossing [points 0.9 -6.8 0.7 -8.6 0.8 -7.6]]
    lmap point [dict get $crossing points] {dict get $point adrv}
} -result {0.7 0.8 0.9}

test drive-2.1 {op1db just under -8 dBm at the highest drive brackets nothing} -body {
    ::rocsize::drive::crossing [points 0.7 -9.0 0.8 -8.5 0.9 -8.001]
} -returnCodes error -result {drive: no step brackets -8.0 dBm, op1db is -8.001 dBm at the highest drive of 0.9 V}

test drive-2.2 {op1db just over -8 dBm at the lowest drive brackets nothing} -body {
    ::rocsize::drive::crossing [points 0.7 -7.999 0.8 -7.0 0.9 -6.0]
} -returnCodes error -result {drive: no step brackets -8.0 dBm, op1db is already -7.999 dBm at the lowest drive of 0.7 V}

test drive-2.3 {exactly -8 dBm at the lowest drive is refused, as nothing below it was run} -body {
    ::rocsize::drive::crossing [points 0.7 -8.0 0.8 -7.0]
} -returnCodes error -result {drive: no step brackets -8.0 dBm, op1db is already -8.0 dBm at the lowest drive of 0.7 V}

test drive-2.4 {op1db that falls with drive through -8 dBm brackets nothing} -body {
    ::rocsize::drive::crossing [points 0.7 -7.5 0.8 -8.5]
} -returnCodes error -result {drive: no step brackets -8.0 dBm, op1db is already -7.5 dBm at the lowest drive of 0.7 V}

# lower bounds

test drive-3.1 {a lower bound above the crossing is refused} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6] [point 0.8 -6.0 1] [point 0.9 -5.9 1]]
} -returnCodes error -result {drive: op1db at 0.8 V is only a lower bound (-6.0 dBm or more), and the crossing at -8.0 dBm depends on it}

test drive-3.2 {a lower bound below the crossing is refused} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6 1] [point 0.8 -7.6] [point 0.9 -6.8]]
} -returnCodes error -result {drive: op1db at 0.7 V is only a lower bound (-8.6 dBm or more), and the crossing at -8.0 dBm depends on it}

test drive-3.3 {a lower bound past the crossing is left out of it} -body {
    place [list [point 0.7 -8.6] [point 0.8 -7.6] [point 0.9 -5.9 1]]
} -result {0.760000 0.684000 {0.7 0.8}}

test drive-3.4 {a last point that is only a lower bound says so when nothing is bracketed} -body {
    ::rocsize::drive::crossing [list [point 0.7 -9.6] [point 0.8 -8.2 1]]
} -returnCodes error -result {drive: no step brackets -8.0 dBm, op1db is -8.2 dBm or more at the highest drive of 0.8 V}

# points

test drive-4.1 {a point without op1db fails} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6] [dict remove [point 0.8 -7.6] op1db_dbm]]
} -returnCodes error -match glob -result {drive: a point lacks op1db_dbm: *}

test drive-4.2 {a garbled op1db fails} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6] [point 0.8 -7.6dBm]]
} -returnCodes error -match glob -result {drive: op1db_dbm is not a finite number: *}

test drive-4.3 {an op1db of nan fails} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6] [point 0.8 NaN]]
} -returnCodes error -match glob -result {drive: op1db_dbm is not a finite number: *}

test drive-4.4 {a point without its gate amplitude fails} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6] [dict remove [point 0.8 -7.6] gate_v]]
} -returnCodes error -match glob -result {drive: a point lacks gate_v: *}

test drive-4.5 {a bound flag other than 0 or 1 fails} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6] [point 0.8 -7.6 2]]
} -returnCodes error -match glob -result {drive: op1db_bound is not 0 or 1: *}

test drive-4.6 {one point is not a sweep} -body {
    ::rocsize::drive::crossing [list [point 0.7 -8.6]]
} -returnCodes error -result {drive: a crossing needs two drive amplitudes or more, not 1}

test drive-4.7 {a drive amplitude given twice fails} -body {
    ::rocsize::drive::crossing [points 0.7 -8.6 0.8 -7.6 0.8 -7.5]
} -returnCodes error -result {drive: the drive amplitude 0.8 is given twice}

# run folders

# A written folder holds the tones of the p1db post's own case under a gain
# of -9 dB: the -20 dBm reference, a first step at 2 dBm compressed 1.5 dB and
# the step down to 0 dBm compressed 0.5 dB, so op1db is -9 dBm, with a 0.72 V
# gate at 915 MHz beside v(rf).
proc written {name} {
    set good [file join $::root build tests drive_post template]
    if {![info exists ::template]} {
        set ::template [scratch drive_post template]
        foreach k {0 1 2} level {-20 2 0} compression {0 1.5 0.5} {
            set amplitude [expr {sqrt(2 * 50 * 1e-3 * 10 ** (($level - 9 - $compression) / 10.0))}]
            set lines [list " time v(rf) v(xdut.g1)"]
            for {set n 0} {$n <= 8040} {incr n} {
                set time [expr {99e-9 + $n * 25e-12}]
                set phase [expr {2 * acos(-1) * $time}]
                lappend lines [format " %.10e %.10e %.10e" $time \
                    [expr {$amplitude * sin(925e6 * $phase)}] [expr {0.76 + 0.72 * sin(915e6 * $phase)}]]
            }
            write_file [file join $good p1db_$k.dat] [join $lines \n]\n
        }
        write_file [file join $good p1db.stim] [join {
            "pif_dbm_0 -20" "plo_dbm 0" "fif 1E+07" "flo 9.15E+08" "adrv 0.8" "step_limit 7"
            "gain_db -9.01528" "pif_dbm_1 2" "pif_dbm_2 0"} \n]\n
    }
    set folder [scratch drive_post $name]
    foreach path [glob -directory $good *] {
        file copy $path $folder
    }
    return $folder
}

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

test drive-5.1 {a written folder gives its drive, op1db and gate amplitude} -body {
    set point [::rocsize::drive::point [written good]]
    list [dict get $point adrv] [format %.3f [dict get $point op1db_dbm]] [dict get $point op1db_bound] \
        [format %.4f [dict get $point gate_v]]
} -result {0.8 -9.000 0 0.7200}

test drive-5.2 {a p1db.stim without the drive amplitude fails} -body {
    ::rocsize::drive::point [edit [written no_drive] p1db.stim "adrv 0.8" ""]
} -returnCodes error -match glob -result {bench: */no_drive/p1db.stim lacks adrv}

test drive-5.3 {a garbled drive amplitude fails} -body {
    ::rocsize::drive::point [edit [written garbled_drive] p1db.stim "adrv 0.8" "adrv 0.8V"]
} -returnCodes error -match glob -result {bench: */garbled_drive/p1db.stim:5: expected a name and a number: adrv 0.8V}

test drive-5.4 {a reference step without the gate waveform fails} -body {
    set folder [written no_gate]
    set path [file join $folder p1db_0.dat]
    write_file $path [regsub -all -line {\s+\S+$} [contents $path] ""]
    ::rocsize::drive::point $folder
} -returnCodes error -match glob -result {drive: */no_gate/p1db_0.dat: bench: the waveform has no vector v(xdut.g1)}

# arguments

test drive-6.1 {a condition without a supply fails before any run} -body {
    ::rocsize::drive::swing $committed {process tt temp 27} [file join $root build tests drive never]
} -returnCodes error -result {drive: the condition lacks vdd}

test drive-6.2 {a drive amplitude of zero fails before any run} -body {
    ::rocsize::drive::swing $committed {process tt temp 27 vdd 1.8} \
        [file join $root build tests drive never] {0.0 0.8}
} -returnCodes error -result {drive: a drive amplitude must be a positive number: 0.0}

test drive-6.3 {a repeated drive amplitude fails before any run} -body {
    ::rocsize::drive::swing $committed {process tt temp 27 vdd 1.8} \
        [file join $root build tests drive never] {0.7 0.8 0.80}
} -returnCodes error -result {drive: the drive amplitudes repeat: 0.7 0.8 0.80}

# bench

# Two points of the switch core of the per-side sizing committed before the
# full search, at tt, 27 C, 1.8 V, in one process.
set per_side [::rocsize::sizing::load [file join $cases per_side.sizing.tcl]]
# The sweep of 0.5 to 0.75 V in steps of 0.05 V read the crossing at
# 0.6134 V between 0.6 and 0.65 V.
test drive-7.1 {the per-side sizing's switch core crosses -8 dBm between 0.6 and 0.65 V of drive at tt} -body {
    set folder [scratch drive tt]
    set crossing [::rocsize::drive::swing $per_side {process tt temp 27 vdd 1.8} $folder {0.6 0.65} 2]
    set ratio [expr {[dict get $crossing gate_v] / [dict get $crossing adrv]}]
    set stimulus [::rocsize::bench::read_stimulus [file join $folder sweep 2 p1db.stim] adrv]
    list [dict get $crossing bracket] [near [dict get $crossing adrv] 0.6134 0.01] \
        [expr {$ratio > 0.88 && $ratio < 0.94}] [dict get $stimulus adrv] \
        [file exists [file join $folder switch_core.spice]]
} -result {{0.6 0.65} 1 1 0.65 1}

cleanupTests
