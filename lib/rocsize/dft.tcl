namespace eval ::rocsize::dft {
    namespace export read_table resample amplitude dbm
    variable points 8192
}

# Read a table written by ngspice's wrdata with wr_vecnames and wr_singlescale.
proc ::rocsize::dft::read_table {path} {
    if {[catch {open $path r} channel]} {
        error "dft: no waveform file $path"
    }
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        error "dft: $path holds no samples"
    }

    set names [regexp -all -inline {\S+} [string tolower [lindex $lines 0]]]
    if {[lindex $names 0] ne "time"} {
        error "dft: $path does not start with a time column"
    }
    set columns [llength $names]
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }

    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != $columns} {
            error "dft: $path:$number: expected $columns columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value]
                    || [string match -nocase *inf* $value]} {
                error "dft: $path:$number: not a number: $value"
            }
            dict lappend table $name $value
        }
    }
    return $table
}

# Uniform samples over [start, stop): count + 1 points span the window and
# the last is dropped, so the window holds whole periods. Each point is the
# cubic through the four samples around it, because a straight line between
# samples 50 ps apart reads a 925 MHz tone 0.06 dB low.
proc ::rocsize::dft::resample {times values start stop {count ""} {shape cubic}} {
    variable points
    if {$count eq ""} {
        set count $points
    }
    if {$shape ni {cubic linear}} {
        error "dft: resample shape $shape is not cubic or linear"
    }
    set total [llength $times]
    if {$total < 2 || $total != [llength $values]} {
        error "dft: time and value vectors differ in length or are empty"
    }
    set previous [lindex $times 0]
    set number 0
    foreach time $times {
        if {$time < $previous} {
            error "dft: time falls from $previous to $time at sample $number"
        }
        set previous $time
        incr number
    }
    set slack [expr {($stop - $start) * 1e-6}]
    if {[lindex $times 0] > $start + $slack || [lindex $times end] < $stop - $slack} {
        error "dft: the samples span [lindex $times 0] to [lindex $times end], not the window $start to $stop"
    }

    set step [expr {($stop - $start) / double($count)}]
    set result {}
    set index 0
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$start + $k * $step}]
        while {$index < $total - 2 && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        lappend result [interpolate $times $values $index $time $shape]
    }
    return $result
}

# Value at time from the samples around index, which starts the interval
# that holds time. Repeated times, as ngspice writes at a breakpoint, and
# sets of fewer than four samples fall back to a straight line.
proc ::rocsize::dft::interpolate {times values index time {shape cubic}} {
    set total [llength $times]
    if {$shape eq "cubic" && $total >= 4} {
        set first [expr {min(max($index - 1, 0), $total - 4)}]
        set ts [lrange $times $first [expr {$first + 3}]]
        set vs [lrange $values $first [expr {$first + 3}]]
        if {[llength [lsort -unique -real $ts]] == 4} {
            set sum 0.0
            for {set j 0} {$j < 4} {incr j} {
                set weight 1.0
                set tj [lindex $ts $j]
                for {set m 0} {$m < 4} {incr m} {
                    if {$m == $j} continue
                    set tm [lindex $ts $m]
                    set weight [expr {$weight * ($time - $tm) / ($tj - $tm)}]
                }
                set sum [expr {$sum + $weight * [lindex $vs $j]}]
            }
            return $sum
        }
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times [expr {$index + 1}]]
    set v0 [lindex $values $index]
    set v1 [lindex $values [expr {$index + 1}]]
    if {$t1 <= $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Peak amplitude of one tone from uniform samples over a whole number of periods.
proc ::rocsize::dft::amplitude {samples frequency duration} {
    set count [llength $samples]
    if {$count == 0} {
        error "dft: no samples"
    }
    set periods [expr {$frequency * $duration}]
    if {abs($periods - round($periods)) > 1e-6} {
        error "dft: $frequency Hz does not fit a whole number of periods in $duration s"
    }
    set phase [expr {2.0 * acos(-1) * round($periods) / $count}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value $samples {
        set real [expr {$real + $value * cos($phase * $k)}]
        set imaginary [expr {$imaginary - $value * sin($phase * $k)}]
        incr k
    }
    if {round($periods) == 0} {
        return [expr {abs($real) / $count}]
    }
    return [expr {2.0 * hypot($real, $imaginary) / $count}]
}

# Complex amplitude of one tone as {real imaginary}, of cos(2 pi f t) at the
# window's start, from uniform samples over a whole number of periods.
proc ::rocsize::dft::phasor {samples frequency duration} {
    set count [llength $samples]
    if {$count == 0} {
        error "dft: no samples"
    }
    if {!($frequency > 0)} {
        error "dft: a phasor needs a frequency above zero, not $frequency"
    }
    set periods [expr {$frequency * $duration}]
    if {abs($periods - round($periods)) > 1e-6 || round($periods) == 0} {
        error "dft: $frequency Hz does not fit a whole number of periods in $duration s"
    }
    set phase [expr {2.0 * acos(-1) * round($periods) / $count}]
    set real 0.0
    set imaginary 0.0
    set k 0
    foreach value $samples {
        set real [expr {$real + $value * cos($phase * $k)}]
        set imaginary [expr {$imaginary - $value * sin($phase * $k)}]
        incr k
    }
    return [list [expr {2.0 * $real / $count}] [expr {2.0 * $imaginary / $count}]]
}

# Power in dBm of a sine of peak amplitude into a resistance.
proc ::rocsize::dft::dbm {amplitude resistance} {
    if {!($amplitude > 0)} {
        error "dft: no power in a tone of amplitude $amplitude"
    }
    return [expr {10.0 * log10($amplitude * $amplitude / (2.0 * $resistance) / 1e-3)}]
}
