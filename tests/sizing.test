source [file join [file dirname [file normalize [info script]]] support.tcl]

set committed [file join $root design mixer.sizing.tcl]

# the committed sizing with lines replaced, dropped or added, loaded from build
proc variant {name args} {
    set lines {}
    foreach line [split [contents $::committed] \n] {
        set key [lindex [regexp -all -inline {\S+} $line] 0]
        if {[dict exists $args $key]} {
            set value [dict get $args $key]
            dict unset args $key
            if {$value eq "-"} continue
            set line "$key $value"
        }
        lappend lines $line
    }
    dict for {key value} $args {
        lappend lines "$key $value"
    }
    set path [file join [scratch sizing $name] mixer.sizing.tcl]
    write_file $path [join $lines \n]
    return [::rocsize::sizing::load $path]
}

test sizing-1.1 {the committed sizing loads} -body {
    set sizing [::rocsize::sizing::load $committed]
    list [dict size $sizing] [dict get $sizing sw_nf] [dict get $sizing sw_w]
} -result {22 12 5.0}

test sizing-1.2 {an unchanged copy loads} -body {
    dict get [variant copy] cs_n
} -result 2

test sizing-1.3 {a missing file fails} -body {
    ::rocsize::sizing::load [file join $cases no_such.sizing.tcl]
} -returnCodes error -match glob -result {sizing: cannot read *no_such.sizing.tcl}

test sizing-2.1 {a missing key fails} -body {
    variant missing rb_l -
} -returnCodes error -result {sizing: rb_l is missing}

test sizing-2.2 {an unknown key fails} -body {
    variant unknown sw_x 1.0
} -returnCodes error -result {sizing: unknown key sw_x}

test sizing-2.3 {a key given twice fails} -body {
    set path [file join [scratch sizing twice] mixer.sizing.tcl]
    write_file $path "[contents $committed]\nsw_w 6.0\n"
    ::rocsize::sizing::load $path
} -returnCodes error -match glob -result {sizing: *mixer.sizing.tcl: sw_w is given twice}

test sizing-2.4 {a word for a width fails} -body {
    variant word sw_w wide
} -returnCodes error -result {sizing: sw_w is not a number: wide}

test sizing-2.5 {a nan width fails} -body {
    variant nan sw_w nan
} -returnCodes error -result {sizing: sw_w is not a number: nan}

test sizing-2.6 {an infinite width fails} -body {
    variant inf sw_w inf
} -returnCodes error -result {sizing: sw_w is not a number: inf}

test sizing-2.7 {a line with a unit after the value fails} -body {
    variant unit sw_w "5.0 um"
} -returnCodes error -match glob -result {sizing: *:* expected a name and a value: sw_w 5.0 um}

test sizing-2.8 {an unbalanced brace fails} -body {
    variant brace sw_w "\{5.0"
} -returnCodes error -result "sizing: sw_w is not a number: \{5.0"

test sizing-3.1 {a finger width just below 0.42 um fails} -body {
    variant narrow sw_w 0.419
} -returnCodes error -result {sizing: sw_w = 0.419 is below its bound 0.42}

test sizing-3.2 {a finger width of exactly 0.42 um passes} -body {
    dict get [variant narrowest sw_w 0.42] sw_w
} -result 0.42

test sizing-3.3 {a switch length just below 0.15 um fails} -body {
    variant short sw_l 0.149
} -returnCodes error -result {sizing: sw_l = 0.149 is below its bound 0.15}

test sizing-3.4 {a switch length just above 0.5 um fails} -body {
    variant long sw_l 0.501
} -returnCodes error -result {sizing: sw_l = 0.501 is above its bound 0.5}

test sizing-3.5 {a switch length of exactly 0.5 um passes} -body {
    dict get [variant longest sw_l 0.5] sw_l
} -result 0.5

test sizing-3.6 {a capacitor side just above 30 um fails} -body {
    variant wide_cap cs_w 30.01
} -returnCodes error -result {sizing: cs_w = 30.01 is above its bound 30}

test sizing-4.1 {an odd switch finger count fails} -body {
    variant odd sw_nf 11
} -returnCodes error -result {sizing: sw_nf must be even for the common-centroid order}

test sizing-4.2 {an odd buffer finger count fails} -body {
    variant odd_buffer buf_nf 5
} -returnCodes error -result {sizing: buf_nf must be even for the common-centroid order}

test sizing-4.3 {a fractional switch finger count fails} -body {
    variant fraction sw_nf 12.5
} -returnCodes error -result {sizing: sw_nf must be a whole number: 12.5}

test sizing-4.4 {a fractional capacitor count fails} -body {
    variant fraction_cap cs_n 1.5
} -returnCodes error -result {sizing: cs_n must be a whole number: 1.5}

test sizing-4.5 {two switch fingers, the least, pass} -body {
    dict get [variant two sw_nf 2] sw_nf
} -result 2


# RF short bound: 3.441 pF per side is 50 ohm at 925 MHz
test sizing-6.1 {the committed RF short is under 50 ohm} -body {
    format %.1f [::rocsize::sizing::short_reactance [variant short_committed]]
} -result 47.3

test sizing-6.2 {an RF short just over 50 ohm fails} -body {
    variant short_over cs_w 29.15 cs_l 29.15
} -returnCodes error -result {sizing: the RF short has 50.11 ohm at 925 MHz, not under 50 ohm}

test sizing-6.3 {an RF short just under 50 ohm loads} -body {
    format %.2f [::rocsize::sizing::short_reactance [variant short_under cs_w 29.22 cs_l 29.22]]
} -result 49.87

test sizing-6.4 {one unit of the committed size is not enough} -body {
    variant short_one cs_n 1
} -returnCodes error -match glob -result {sizing: the RF short has 94.* ohm at 925 MHz, not under 50 ohm}

test sizing-7.1 {a resistor just under 1 um fails} -body {
    variant short_resistor rb_l 0.99
} -returnCodes error -result {sizing: rb_l = 0.99 is below its bound 1.0}

test sizing-7.2 {a resistor of exactly 1 um loads} -body {
    dict get [variant unit_resistor rt_l 1.0] rt_l
} -result 1.0

cleanupTests
