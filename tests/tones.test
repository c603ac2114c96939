source [file join [file dirname [file normalize [info script]]] support.tcl]

proc hz {args} {
    return [lmap tone $args {expr {$tone * 1e6}}]
}

proc mhz {tones} {
    return [lmap tone $tones {format %g [expr {$tone / 1e6}]}]
}

# the message names the collision, or the set passed
proc named {tones collision} {
    if {![catch {::rocsize::tones::check $tones} message]} {
        return "passed"
    }
    return [expr {[string first $collision $message] >= 0 ? "named" : $message}]
}

# picker

test tones-1.1 {the set for a 1070 MHz top} -body {
    mhz [::rocsize::tones::pick 1070e6]
} -result {10 25 55 115 250 545 1070}

test tones-1.2 {the picked set passes the checker} -body {
    ::rocsize::tones::collisions [::rocsize::tones::pick 1070e6]
} -result {}

test tones-1.3 {sets picked for other tops and ratios pass the checker} -body {
    set result {}
    foreach {top ratio} {300e6 2.2 600e6 2.2 1040e6 2.2 1085e6 2.2 1070e6 1.5 1070e6 3} {
        set tones [::rocsize::tones::pick $top $ratio]
        lappend result [llength [::rocsize::tones::collisions $tones]]
    }
    set result
} -result {0 0 0 0 0 0}

test tones-1.4 {picked tones rise on the grid from 10 MHz to the top} -body {
    set tones [::rocsize::tones::pick 1040e6]
    set off [lmap tone $tones {expr {$tone % 5000000 ? $tone : [continue]}}]
    list [mhz [lindex $tones 0]] [mhz [lindex $tones end]] \
        [expr {[lsort -integer -unique $tones] eq $tones}] $off
} -result {10 1040 1 {}}

test tones-1.5 {a top whose product lands on the reference sideband fails} -body {
    ::rocsize::tones::pick 925e6
} -returnCodes error -match glob -result {tones: the top 925 MHz is not free of the reference: *925 = flo + 10 MHz*}

test tones-1.6 {a top at the reference fails} -body {
    ::rocsize::tones::pick 10e6
} -returnCodes error -result {tones: the top 10 MHz is not above 10 MHz}

test tones-1.7 {a top off the grid fails} -body {
    ::rocsize::tones::pick 1072e6
} -returnCodes error -result {tones: top 1072 MHz is not on the 5 MHz grid}

test tones-1.8 {the printed set gives each tone with its sideband} -body {
    set lines [split [::rocsize::tones::show 300e6] \n]
    list [lindex $lines 0] [lindex $lines end] [llength $lines]
} -result {{  tone_mhz sideband_mhz} {       300         1215} 6}

# collisions

test tones-2.1 {10 + 20 = 30 is named} -body {
    named [hz 10 20 30] "flo + 10 + 20 = flo + 30 MHz"
} -result named

test tones-2.2 {10 + 20 = 30 is named with the tones reversed} -body {
    named [hz 30 20 10] "flo + 10 + 20 = flo + 30 MHz"
} -result named

test tones-2.3 {a pair summing to flo is named, as 2 flo - f1 = flo + f2} -body {
    named [hz 10 400 515] "2 flo - 400 = flo + 515 MHz"
} -result named

test tones-2.4 {a pair summing to flo is named with the tones reversed} -body {
    named [hz 515 400 10] "2 flo - 515 = flo + 400 MHz"
} -result named

test tones-2.5 {2 f1 - f2 = f3 is named} -body {
    named [hz 10 35 60] "flo - 10 + 35 + 35 = flo + 60 MHz"
} -result named

test tones-2.6 {2 f1 - f2 = f3 is named with the tones reversed} -body {
    named [hz 60 35 10] "flo - 10 + 35 + 35 = flo + 60 MHz"
} -result named

test tones-2.7 {the third-order 10 + 20 + 30 = 60 is named} -body {
    named [hz 10 20 30 60] "flo + 10 + 20 + 30 = flo + 60 MHz"
} -result named

test tones-2.8 {the third-order 10 + 20 + 30 = 60 is named with the tones reversed} -body {
    named [hz 60 30 20 10] "flo + 10 + 20 + 30 = flo + 60 MHz"
} -result named

test tones-2.9 {a tone flo above another lands on its sideband} -body {
    named [hz 10 925] "925 = flo + 10 MHz"
} -result named

test tones-2.10 {a tone at flo sits on the second LO harmonic} -body {
    named [hz 10 915] "2 flo = flo + 915 MHz"
} -result named

test tones-2.11 {the last product examined, three times the highest tone, is found} -body {
    # 3 flo - 3 x 550 = flo + 180 is the only relation in the set
    list [::rocsize::tones::collisions [hz 10 25 55 180]] \
        [::rocsize::tones::collisions [hz 10 25 55 180 550]]
} -result {{} {{3 flo - 180 - 550 - 550 = flo + 550 MHz} {3 flo - 550 - 550 - 550 = flo + 180 MHz}}}

test tones-2.12 {every collision is listed, not only the first} -body {
    set found [::rocsize::tones::collisions [hz 10 20 30 180 550]]
    list [lindex $found 0] [lindex $found end]
} -result {{flo + 10 + 10 = flo + 20 MHz} {3 flo - 550 - 550 - 550 = flo + 180 MHz}}

test tones-2.13 {the check counts the collisions and returns a free set} -body {
    list [catch {::rocsize::tones::check [hz 10 35 60]} message] $message \
        [mhz [::rocsize::tones::check [hz 10 25 55]]]
} -result {1 {tones: 3 products land on measured sidebands: flo + 10 - 35 + 60 = flo + 35 MHz; flo - 10 + 35 + 35 = flo + 60 MHz; flo + 35 + 35 - 60 = flo + 10 MHz} {10 25 55}}

# entries

test tones-3.1 {a tone off the grid fails} -body {
    ::rocsize::tones::check [hz 10 12.5]
} -returnCodes error -result {tones: tone 2 12.5 MHz is not on the 5 MHz grid}

test tones-3.2 {a duplicate tone fails} -body {
    ::rocsize::tones::check [hz 10 20 20]
} -returnCodes error -result {tones: 20 MHz is listed twice}

test tones-3.3 {a negative tone fails} -body {
    ::rocsize::tones::check [hz 10 -20]
} -returnCodes error -result {tones: tone 2 at -20 MHz is not above 0}

test tones-3.4 {a tone at 0 fails} -body {
    ::rocsize::tones::check [hz 0 10]
} -returnCodes error -result {tones: tone 1 at 0 MHz is not above 0}

test tones-3.5 {an empty list fails} -body {
    ::rocsize::tones::check {}
} -returnCodes error -result {tones: the tone list is empty}

test tones-3.6 {a garbled entry fails} -body {
    ::rocsize::tones::check {10e6 2O0e6}
} -returnCodes error -result {tones: tone 2 is not a number: 2O0e6}

test tones-3.7 {an unbalanced brace fails} -body {
    ::rocsize::tones::check "10e6 \{20e6"
} -returnCodes error -result "tones: the tone list is not a list: 10e6 \{20e6"

test tones-3.8 {a set whose lowest tone is not 10 MHz fails} -body {
    ::rocsize::tones::check [hz 25 15]
} -returnCodes error -result {tones: the lowest tone is 15 MHz, not 10 MHz}

test tones-3.9 {an LO off the grid fails} -body {
    ::rocsize::tones::check [hz 10 25] 912.5e6
} -returnCodes error -result {tones: flo 912.5 MHz is not on the 5 MHz grid}

cleanupTests
