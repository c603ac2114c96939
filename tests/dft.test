source [file join [file dirname [file normalize [info script]]] support.tcl]

set start 100e-9
set stop 300e-9
set duration [expr {$stop - $start}]
set slack [expr {$duration * 1e-6}]

proc tone {count parts} {
    set samples {}
    set step [expr {$::duration / $count}]
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {$k * $step}]
        set value 0.0
        foreach {amplitude frequency phase} $parts {
            set value [expr {$value + $amplitude * cos(2 * acos(-1) * $frequency * $time + $phase)}]
        }
        lappend samples $value
    }
    return $samples
}

# uniform times from first to last, the last one moved to end
proc span {first last step {end ""}} {
    set times {}
    set count [expr {round(($last - $first) / $step)}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$first + $k * $step}]
    }
    if {$end ne ""} {
        lset times end $end
    }
    return $times
}

proc zeros {times} {
    return [lrepeat [llength $times] 0.0]
}

# amplitude

test dft-1.1 {amplitude of each tone of a synthetic sum} -body {
    set samples [tone 8192 {0.3 925e6 0.7 0.1 905e6 -1.2 0.05 0 0}]
    list [near [::rocsize::dft::amplitude $samples 925e6 $duration] 0.3 1e-9] \
        [near [::rocsize::dft::amplitude $samples 905e6 $duration] 0.1 1e-9] \
        [near [::rocsize::dft::amplitude $samples 915e6 $duration] 0.0 1e-9] \
        [near [::rocsize::dft::amplitude $samples 0 $duration] 0.05 1e-9]
} -result {1 1 1 1}

test dft-1.2 {a sine sampled at uneven times reads back through resample} -body {
    expr {srand(7)}
    set times {}
    set values {}
    set time 99e-9
    while {$time < 301e-9} {
        lappend times $time
        lappend values [expr {0.02 * sin(2 * acos(-1) * 925e6 * $time + 0.4)}]
        set time [expr {$time + 4e-12 + 6e-12 * rand()}]
    }
    set samples [::rocsize::dft::resample $times $values $start $stop]
    list [llength $samples] [near [::rocsize::dft::amplitude $samples 925e6 $duration] 0.02 2e-5]
} -result {8192 1}

test dft-1.3 {a tone that does not fit the window fails} -body {
    ::rocsize::dft::amplitude [tone 8192 {0.3 912.5e6 0}] 912.5e6 $duration
} -returnCodes error -match glob -result {*does not fit a whole number of periods*}

test dft-1.4 {a tone 10 Hz off the grid, just past the limit, fails} -body {
    ::rocsize::dft::amplitude [tone 8192 {0.3 925e6 0}] [expr {925e6 + 10}] $duration
} -returnCodes error -match glob -result {*does not fit*}

test dft-1.5 {a tone 2.5 Hz off the grid, just inside the limit, passes} -body {
    set samples [tone 8192 {0.3 925e6 0}]
    near [::rocsize::dft::amplitude $samples [expr {925e6 + 2.5}] $duration] 0.3 1e-6
} -result 1

test dft-1.6 {no samples fail} -body {
    ::rocsize::dft::amplitude {} 925e6 $duration
} -returnCodes error -result {dft: no samples}

# phasor

test dft-1.7 {the phasor of a shifted cosine gives its real and imaginary parts} -body {
    lassign [::rocsize::dft::phasor [tone 8192 {0.3 915e6 0.7 0.1 925e6 0}] 915e6 $duration] real imaginary
    list [near $real [expr {0.3 * cos(0.7)}] 1e-9] [near $imaginary [expr {0.3 * sin(0.7)}] 1e-9]
} -result {1 1}

test dft-1.8 {a phasor at zero frequency fails} -body {
    ::rocsize::dft::phasor [tone 16 {0.3 0 0}] 0 $duration
} -returnCodes error -result {dft: a phasor needs a frequency above zero, not 0}

test dft-1.9 {a phasor 10 Hz off the grid fails} -body {
    ::rocsize::dft::phasor [tone 16 {0.3 915e6 0}] 915000010 $duration
} -returnCodes error -match glob -result {dft: 915000010 Hz does not fit*}

# power

test dft-2.1 {a sine of sqrt(0.1) V peak delivers 0 dBm into 50 ohm} -body {
    near [::rocsize::dft::dbm [expr {sqrt(0.1)}] 50] 0.0 1e-9
} -result 1

test dft-2.2 {20 mV peak into 50 ohm} -body {
    near [::rocsize::dft::dbm 0.02 50] -23.9794 1e-4
} -result 1

test dft-2.3 {a tone of zero amplitude has no power in dBm} -body {
    ::rocsize::dft::dbm 0.0 50
} -returnCodes error -match glob -result {*no power*}

# resample window

test dft-3.1 {samples that cover the window resample to 8192 points} -body {
    set times [span 99e-9 301e-9 25e-12]
    llength [::rocsize::dft::resample $times [zeros $times] $start $stop]
} -result 8192

test dft-3.2 {a ramp is interpolated between the samples} -body {
    set times [span 100e-9 300e-9 50e-9]
    set samples [::rocsize::dft::resample $times {0 1 2 3 4} $start $stop 8]
    set result {}
    foreach value $samples {
        lappend result [format %.3f $value]
    }
    set result
} -result {0.000 0.500 1.000 1.500 2.000 2.500 3.000 3.500}

test dft-3.3 {samples that end at 250 ns fail} -body {
    set times [span 99e-9 250e-9 25e-12]
    ::rocsize::dft::resample $times [zeros $times] $start $stop
} -returnCodes error -match glob -result {*not the window*}

test dft-3.4 {samples that start at 150 ns fail} -body {
    set times [span 150e-9 301e-9 25e-12]
    ::rocsize::dft::resample $times [zeros $times] $start $stop
} -returnCodes error -match glob -result {*not the window*}

test dft-3.5 {samples that end 1.5 slack short of the window, just past the limit, fail} -body {
    set times [span 99e-9 300e-9 25e-12 [expr {$stop - 1.5 * $slack}]]
    ::rocsize::dft::resample $times [zeros $times] $start $stop
} -returnCodes error -match glob -result {*not the window*}

test dft-3.6 {samples that end 0.5 slack short of the window, just inside, pass} -body {
    set times [span 99e-9 300e-9 25e-12 [expr {$stop - 0.5 * $slack}]]
    llength [::rocsize::dft::resample $times [zeros $times] $start $stop]
} -result 8192

test dft-3.7 {samples that start 1.5 slack into the window fail} -body {
    set times [span 100e-9 301e-9 25e-12]
    lset times 0 [expr {$start + 1.5 * $slack}]
    ::rocsize::dft::resample $times [zeros $times] $start $stop
} -returnCodes error -match glob -result {*not the window*}

test dft-3.8 {samples that start 0.5 slack into the window pass} -body {
    set times [span 100e-9 301e-9 25e-12]
    lset times 0 [expr {$start + 0.5 * $slack}]
    llength [::rocsize::dft::resample $times [zeros $times] $start $stop]
} -result 8192

test dft-3.10 {a time that falls back fails} -body {
    set times [span 99e-9 301e-9 25e-12]
    lset times 100 [lindex $times 98]
    ::rocsize::dft::resample $times [zeros $times] $start $stop
} -returnCodes error -match glob -result {dft: time falls from * to * at sample 100}

test dft-3.11 {a repeated time, as at a breakpoint, passes} -body {
    set times [span 99e-9 301e-9 25e-12]
    set values [zeros $times]
    set times [linsert $times 101 [lindex $times 100]]
    set values [linsert $values 101 0.0]
    llength [::rocsize::dft::resample $times $values $start $stop]
} -result 8192

test dft-3.12 {a cubic reads a 925 MHz tone on a 50 ps grid within 0.01 dB, a line does not} -body {
    set times [span 99e-9 301e-9 50e-12]
    set values {}
    foreach time $times {
        lappend values [expr {0.02 * sin(2 * acos(-1) * 925e6 * $time + 0.3)}]
    }
    set result {}
    foreach shape {cubic linear} {
        set samples [::rocsize::dft::resample $times $values $start $stop "" $shape]
        set amplitude [::rocsize::dft::amplitude $samples 925e6 $duration]
        lappend result $shape [expr {abs(20 * log10($amplitude / 0.02)) < 0.01}]
    }
    set result
} -result {cubic 1 linear 0}

test dft-3.13 {an unknown resample shape fails} -body {
    set times [span 99e-9 301e-9 50e-12]
    ::rocsize::dft::resample $times [zeros $times] $start $stop "" spline
} -returnCodes error -result {dft: resample shape spline is not cubic or linear}

test dft-3.9 {times and values of unequal length fail} -body {
    set times [span 99e-9 301e-9 25e-12]
    ::rocsize::dft::resample $times [lrange [zeros $times] 1 end] $start $stop
} -returnCodes error -match glob -result {*differ in length*}

# waveform table

test dft-4.1 {a wrdata table reads into one list per column} -body {
    set table [::rocsize::dft::read_table [file join $cases table_good.dat]]
    list [dict keys $table] [dict get $table v(rf)]
} -result {{time v(rf) i(vdd) i(vifp) i(vifn)} {1.0000000000e-03 -2.0000000000e-03 3.0000000000e-03}}

test dft-4.2 {a missing table fails} -body {
    ::rocsize::dft::read_table [file join $cases no_such_table.dat]
} -returnCodes error -match glob -result {dft: no waveform file *no_such_table.dat}

test dft-4.3 {a word where a number stands fails} -body {
    ::rocsize::dft::read_table [file join $cases table_word.dat]
} -returnCodes error -match glob -result {*table_word.dat:3: not a number: volt}

test dft-4.4 {an unbalanced brace fails on its line} -body {
    ::rocsize::dft::read_table [file join $cases table_brace.dat]
} -returnCodes error -match glob -result {*table_brace.dat:3: not a number: \{-2.0000000000e-03}

test dft-4.5 {a row with a missing column fails} -body {
    ::rocsize::dft::read_table [file join $cases table_columns.dat]
} -returnCodes error -match glob -result {*table_columns.dat:3: expected 3 columns}

test dft-4.6 {a nan value fails} -body {
    ::rocsize::dft::read_table [file join $cases table_nan.dat]
} -returnCodes error -match glob -result {*table_nan.dat:3: not a number: nan}

cleanupTests
