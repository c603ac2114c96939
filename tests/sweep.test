source [file join [file dirname [file normalize [info script]]] support.tcl]

proc cross {args} {
    set result [::rocsize::sweep::crossing {*}$args]
    return [list [format %.6g [dict get $result place]] [dict get $result bound] [dict get $result index]]
}

# crossings

test sweep-1.1 {a crossing is interpolated in x between its two points} -body {
    cross {0 1 2} {0 0.5 1.5} 1
} -result {1.5 0 2}

test sweep-1.2 {a value just past the level is a crossing} -body {
    cross {0 1} {0 1.0001} 1
} -result {0.9999 0 1}

test sweep-1.3 {a value just short of the level is no crossing, and the last place is a bound} -body {
    cross {0 1 2} {0 0.5 0.9999} 1
} -result {2 1 3}

test sweep-1.4 {a value exactly at the level is the crossing} -body {
    cross {-20 -9 -7} {0 0.4 1} 1
} -result {-7 0 2}

test sweep-1.5 {on a log scale the crossing is interpolated in log x} -body {
    list [cross {10 100} {0 3} 1.5 log] [cross {10 100} {0 3} 1.5]
} -result {{31.6228 0 1} {55 0 1}}

test sweep-1.6 {the first crossing is taken, whichever comes larger later} -body {
    list [cross {1 2 3 4} {0 0.5 2 3} 1] [cross {1 2 3 4} {0 2 0.5 3} 1]
} -result {{2.33333 0 2} {1.5 0 1}}

test sweep-1.7 {a dip back under the level after a crossing does not move it} -body {
    list [cross {1 2 3} {0 2 0} 1] [cross {1 2 3} {0 0 2} 1]
} -result {{1.5 0 1} {2.5 0 2}}

# inputs

test sweep-2.1 {an empty sweep fails} -body {
    cross {} {} 1
} -returnCodes error -result {sweep: a sweep needs two points or more, not 0}

test sweep-2.2 {a sweep of one point fails} -body {
    cross {1} {0} 1
} -returnCodes error -result {sweep: a sweep needs two points or more, not 1}

test sweep-2.3 {places and values of unequal length fail} -body {
    cross {1 2 3} {0 1} 1
} -returnCodes error -result {sweep: 3 places against 2 values}

test sweep-2.4 {a garbled value fails} -body {
    cross {1 2} {0 1.5.2} 1
} -returnCodes error -result {sweep: value is not a finite number: 1.5.2}

test sweep-2.5 {a value that is not finite fails} -body {
    list [catch {cross {1 2} {0 NaN} 1} a] $a [catch {cross {1 2} {0 Inf} 1} b] $b
} -result {1 {sweep: value is not a finite number: NaN} 1 {sweep: value is not a finite number: Inf}}

test sweep-2.6 {a garbled place fails} -body {
    cross {1 x} {0 2} 1
} -returnCodes error -result {sweep: place is not a finite number: x}

test sweep-2.7 {places that do not rise fail} -body {
    list [catch {cross {2 1} {0 2} 1} a] $a [catch {cross {1 1} {0 2} 1} b] $b
} -result {1 {sweep: places must rise, but 1 follows 2} 1 {sweep: places must rise, but 1 follows 1}}

test sweep-2.8 {a place at zero fails on a log scale} -body {
    cross {0 10} {0 2} 1 log
} -returnCodes error -result {sweep: place 0 is not positive on a log scale}

test sweep-2.9 {a sweep that starts at the level fails} -body {
    cross {1 2} {1 2} 1
} -returnCodes error -result {sweep: the first value 1 is already at the level 1}

test sweep-2.10 {an unknown scale fails} -body {
    cross {1 2} {0 2} 1 decibel
} -returnCodes error -result {sweep: scale decibel is not linear or log}

test sweep-2.11 {a garbled level fails} -body {
    cross {1 2} {0 2} one
} -returnCodes error -result {sweep: level is not a finite number: one}

cleanupTests
