source [file join [file dirname [file normalize [info script]]] support.tcl]

set committed [file join $root tests cases handcut.sizing.tcl]

# the hand cut with lines replaced, dropped or added, loaded from build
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

test sizing-1.0 {the committed sizing loads with every key} -body {
    dict size [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
} -result 25

test sizing-1.1 {the hand cut loads} -body {
    set sizing [::rocsize::sizing::load $committed]
    list [dict size $sizing] [dict get $sizing sw_nf] [dict get $sizing sw_w]
} -result {25 12 5.0}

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
test sizing-6.1 {the hand cut's RF short is under 50 ohm} -body {
    format %.1f [::rocsize::sizing::short_reactance [variant short_committed]]
} -result 47.3

test sizing-6.2 {an RF short just over 50 ohm fails} -body {
    variant short_over cs_w 29.15 cs_l 29.15
} -returnCodes error -result {sizing: the RF short has 50.11 ohm at 925 MHz, not under 50 ohm}

test sizing-6.3 {an RF short just under 50 ohm loads} -body {
    format %.2f [::rocsize::sizing::short_reactance [variant short_under cs_w 29.22 cs_l 29.22]]
} -result 49.87

test sizing-6.4 {one unit of the hand cut's size is not enough} -body {
    variant short_one cs_n 1
} -returnCodes error -match glob -result {sizing: the RF short has 94.* ohm at 925 MHz, not under 50 ohm}

test sizing-7.1 {a resistor just under 1 um fails} -body {
    variant short_resistor rb_l 0.99
} -returnCodes error -result {sizing: rb_l = 0.99 is below its bound 1.0}

test sizing-7.2 {a resistor of exactly 1 um loads} -body {
    dict get [variant unit_resistor rt_l 1.0] rt_l
} -result 1.0

# The floorplan's row: the coupling and LO input caps of one side, 1.6 um
# apart and 0.8 um from x = 0, made as tall as each other and as wide as
# the bank's plate, worked by hand for the first search run's best caps:
# height (21.08^2 + 14.65^2) / (30 + 0.42 - 2.4 + 0.3) - 0.15 = 23.119, and
# at the 10 nm height below it, 23.11 um, the widths 444.37 / 23.26 - 0.15
# = 18.954 and 214.62 / 23.26 - 0.15 = 9.077 round up to 18.96 and 9.08,
# which end the row 20 nm past the bank.
proc row_caps {args} {
    return [dict merge {cc_w 20.93 cc_l 20.93 cin_w 14.5 cin_l 14.5 cs_w 30.0} $args]
}

proc plate {sizing width length} {
    return [expr {([dict get $sizing $width] + 0.15) * ([dict get $sizing $length] + 0.15)}]
}

test sizing-8.1 {the row takes the hand-worked shapes} -body {
    dict filter [::rocsize::sizing::fill_row [row_caps]] key cc_* cin_*
} -result {cc_w 18.96 cc_l 23.11 cin_w 9.08 cin_l 23.11}

test sizing-8.2 {neither capacitance falls and the row ends from 60 nm short of the bank to 20 nm past it} -body {
    set given [row_caps]
    set shaped [::rocsize::sizing::fill_row $given]
    set end [expr {0.8 + [dict get $shaped cc_w] + 1.6 + [dict get $shaped cin_w]}]
    list [expr {[plate $shaped cc_w cc_l] >= [plate $given cc_w cc_l]}] \
        [expr {[plate $shaped cin_w cin_l] >= [plate $given cin_w cin_l]}] \
        [expr {$end >= 30.36 && $end <= 30.44 + 1e-9}]
} -result {1 1 1}

test sizing-8.3 {a row that would stand just over 30 um stops at 30 um and grows wider} -body {
    # 659.0 um2 over a row of 23.53 - 1.98 um and 0.3 um of rims stands 30.01 um
    set shaped [::rocsize::sizing::fill_row [row_caps cs_w 23.53]]
    list [dict get $shaped cc_l] [dict get $shaped cin_l] \
        [expr {[plate $shaped cc_w cc_l] >= 444.36}] \
        [expr {0.8 + [dict get $shaped cc_w] + 1.6 + [dict get $shaped cin_w] > 23.53 + 0.42}]
} -result {30.0 30.0 1 1}

test sizing-8.4 {a row just under 30 um keeps its height} -body {
    # 29.982 um, at the 10 nm below it
    dict get [::rocsize::sizing::fill_row [row_caps cs_w 23.55]] cc_l
} -result 29.98

test sizing-8.5 {the caps are swapped in size, and the larger stays the wider} -body {
    set shaped [::rocsize::sizing::fill_row [row_caps cc_w 14.5 cc_l 14.5 cin_w 20.93 cin_l 20.93]]
    list [dict get $shaped cc_w] [dict get $shaped cin_w]
} -result {9.08 18.96}

test sizing-8.6 {a missing cap side fails} -body {
    ::rocsize::sizing::fill_row [dict remove [row_caps] cin_l]
} -returnCodes error -result {sizing: fill_row needs a positive cin_l}

test sizing-8.7 {a garbled cap side fails} -body {
    ::rocsize::sizing::fill_row [row_caps cc_w 20.9x]
} -returnCodes error -result {sizing: fill_row needs a positive cc_w}

test sizing-8.8 {a zero bank side fails} -body {
    ::rocsize::sizing::fill_row [row_caps cs_w 0]
} -returnCodes error -result {sizing: fill_row needs a positive cs_w}

test sizing-8.9 {the side of the square of the same capacitance} -body {
    # sqrt(19.10 x 23.27) - 0.15
    format %.4f [::rocsize::sizing::square_side 18.95 23.12]
} -result 20.9321

test sizing-8.10 {a cap that would be drawn under 5 um wide stays 5 um and the other takes the rest of the row} -body {
    set shaped [::rocsize::sizing::fill_row [row_caps cc_w 3.0 cc_l 3.0 cin_w 15.0 cin_l 15.0]]
    set end [expr {0.8 + [dict get $shaped cc_w] + 1.6 + [dict get $shaped cin_w]}]
    list [dict get $shaped cc_w] [expr {$end >= 30.36 && $end <= 30.44 + 1e-9}] \
        [expr {[plate $shaped cin_w cin_l] >= 15.15 * 15.15}]
} -result {5.0 1 1}

test sizing-8.11 {a filled row is left as it is} -body {
    set filled [::rocsize::sizing::fill_row [row_caps]]
    expr {[::rocsize::sizing::fill_row $filled] eq $filled}
} -result 1

# With the bypass caps the row holds three plates and two 1.6 um gaps:
# height (21.08^2 + 11.15^2 + 14.65^2) / (30 + 0.42 - 0.8 - 3.2 + 0.45)
# - 0.15 = 29.002, and at 29.00 um the widths 444.37 / 29.15 - 0.15 =
# 15.094, 124.32 / 29.15 - 0.15 = 4.115 and 214.62 / 29.15 - 0.15 = 7.213
# round up to 15.10, 4.12 and 7.22, which end the row 20 nm past the bank.
test sizing-8.13 {the row of three plates takes the hand-worked shapes} -body {
    dict filter [::rocsize::sizing::fill_row [row_caps cbp_w 11.0 cbp_l 11.0]] key cc_* cbp_* cin_*
} -result {cc_w 15.1 cc_l 29.0 cin_w 7.22 cin_l 29.0 cbp_w 4.12 cbp_l 29.0}

test sizing-8.14 {a bypass that would be drawn under 2 um wide stays 2 um and the others take the rest of the row} -body {
    set given [row_caps cbp_w 2.0 cbp_l 2.0]
    set shaped [::rocsize::sizing::fill_row $given]
    set end [expr {0.8 + [dict get $shaped cc_w] + 1.6 + [dict get $shaped cbp_w] + 1.6 + [dict get $shaped cin_w]}]
    list [dict get $shaped cbp_w] [expr {$end >= 30.36 && $end <= 30.44 + 1e-9}] \
        [expr {[plate $shaped cc_w cc_l] >= [plate $given cc_w cc_l]}] \
        [expr {[plate $shaped cin_w cin_l] >= [plate $given cin_w cin_l]}]
} -result {2.0 1 1 1}

test sizing-8.15 {a filled row of three plates is left as it is} -body {
    set filled [::rocsize::sizing::fill_row [row_caps cbp_w 11.0 cbp_l 11.0]]
    expr {[::rocsize::sizing::fill_row $filled] eq $filled}
} -result 1

test sizing-8.16 {a bypass width without its height fails} -body {
    ::rocsize::sizing::fill_row [row_caps cbp_w 11.0]
} -returnCodes error -result {sizing: fill_row needs a positive cbp_l}

test sizing-8.12 {no capacitance falls over a sweep of squares and banks} -body {
    set lost {}
    foreach side {2.0 3.7 5.39 9.1 14.5 20.93 26.2 30.0} {
        foreach bank {12.0 20.6 23.53 30.0} {
            set given [row_caps cc_w $side cc_l $side cs_w $bank]
            set shaped [::rocsize::sizing::fill_row $given]
            foreach {width length} {cc_w cc_l cin_w cin_l} {
                if {[plate $shaped $width $length] < [plate $given $width $length]} {
                    lappend lost $side $bank $width
                }
            }
        }
    }
    set lost
} -result {}

test sizing-9.1 {compare gives both values and their ratio for every key} -body {
    set first [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    set second [dict replace $first sw_w [expr {2 * [dict get $first sw_w]}] rl_l [expr {[dict get $first rl_l] / 2.0}]]
    set lines [split [::rocsize::sizing::compare $first $second] \n]
    list [llength $lines] [lindex [lsearch -inline $lines "sw_w *"] end] [lindex [lsearch -inline $lines "rl_l *"] end] \
        [lindex [lsearch -inline $lines "cs_n *"] end]
} -result {26 2.000 0.500 1.000}

test sizing-9.2 {compare in the other order gives the reciprocals} -body {
    set first [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    set second [dict replace $first sw_w [expr {2 * [dict get $first sw_w]}]]
    lindex [lsearch -inline [split [::rocsize::sizing::compare $second $first] \n] "sw_w *"] end
} -result 0.500

test sizing-9.3 {compare with a key missing from either fails} -body {
    set first [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    list [catch {::rocsize::sizing::compare $first [dict remove $first cin_l]}] \
        [catch {::rocsize::sizing::compare [dict remove $first cin_l] $first}]
} -result {1 1}

test sizing-9.4 {compare with a garbled value fails} -body {
    set first [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    ::rocsize::sizing::compare $first [dict replace $first rt_l 1O.0]
} -returnCodes error -result {sizing: rt_l is not a number: 1O.0}

cleanupTests
