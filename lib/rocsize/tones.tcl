namespace eval ::rocsize::tones {
    namespace export pick check collisions show
    variable grid 5e6
    variable flo 915e6
    variable reference 10e6
    variable order 3
    variable harmonics 3
    variable ratio 2.2
}

proc ::rocsize::tones::mhz {steps} {
    variable grid
    return [format %g [expr {$steps * $grid / 1e6}]]
}

# Whole number of grid steps in a frequency, or an error naming the entry.
proc ::rocsize::tones::steps {value what} {
    variable grid
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "tones: $what is not a number: $value"
    }
    set steps [expr {$value / $grid}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "tones: $what [format %g [expr {$value / 1e6}]] MHz is not on the [mhz 1] MHz grid"
    }
    return [expr {round($steps)}]
}

# One product as text, such as "2 flo - 10 - 25".
proc ::rocsize::tones::product {m terms} {
    set words {}
    if {$m != 0} {
        lappend words [expr {abs($m) == 1 ? "flo" : "[expr {abs($m)}] flo"}]
        set lead [expr {$m < 0 ? "-" : ""}]
    }
    foreach {sign steps} $terms {
        if {[llength $words] == 0} {
            set lead [expr {$sign < 0 ? "-" : ""}]
            lappend words [mhz $steps]
        } else {
            lappend words [expr {$sign < 0 ? "-" : "+"}] [mhz $steps]
        }
    }
    return "$lead[join $words " "]"
}

# Every product of the LO and up to three tones that lands on the upper
# sideband flo + f of a tone, other than that sideband's own product. A
# product and its negative are one product, so only m > 0, or m = 0 with a
# positive first term, is examined. The LO harmonics alone are checked too,
# because 2 flo lands on the sideband of a tone at flo.
proc ::rocsize::tones::collisions {tones {lo ""}} {
    variable flo
    variable reference
    variable order
    variable harmonics
    if {$lo eq ""} {
        set lo $flo
    }

    # entries
    if {[catch {llength $tones} count]} {
        error "tones: the tone list is not a list: $tones"
    }
    if {$count == 0} {
        error "tones: the tone list is empty"
    }
    set carrier [steps $lo "flo"]
    set indices {}
    set sidebands [dict create]
    set number 0
    foreach tone $tones {
        incr number
        set steps [steps $tone "tone $number"]
        if {$steps <= 0} {
            error "tones: tone $number at [mhz $steps] MHz is not above 0"
        }
        if {[dict exists $sidebands [expr {$carrier + $steps}]]} {
            error "tones: [mhz $steps] MHz is listed twice"
        }
        lappend indices $steps
        dict set sidebands [expr {$carrier + $steps}] $steps
    }
    set lowest [tcl::mathfunc::min {*}$indices]
    if {$lowest != [steps $reference reference]} {
        error "tones: the lowest tone is [mhz $lowest] MHz, not [format %g [expr {$reference / 1e6}]] MHz"
    }

    # signed terms of one to three tones, a tone repeated with one sign only
    set sorted [lsort -integer $indices]
    set sets [list {}]
    set products {}
    for {set size 1} {$size <= $order} {incr size} {
        set grown {}
        foreach terms $sets {
            set last [expr {[llength $terms] ? [lindex $terms end] : 0}]
            set lastsign [expr {[llength $terms] ? [lindex $terms end-1] : 0}]
            foreach steps $sorted {
                if {$steps < $last} continue
                foreach sign {1 -1} {
                    if {$steps == $last && $sign != $lastsign} continue
                    set longer [list {*}$terms $sign $steps]
                    lappend grown $longer
                    lappend products $longer
                }
            }
        }
        set sets $grown
    }

    set found {}
    foreach terms $products {
        set sum 0
        foreach {sign steps} $terms {
            incr sum [expr {$sign * $steps}]
        }
        for {set m 0} {$m <= $harmonics} {incr m} {
            if {$m == 0 && [lindex $terms 0] < 0} continue
            set value [expr {abs($m * $carrier + $sum)}]
            if {![dict exists $sidebands $value]} continue
            set target [dict get $sidebands $value]
            if {$m == 1 && $terms eq [list 1 $target]} continue
            set text [product $m $terms]
            if {$m * $carrier + $sum < 0} {
                set text "|$text|"
            }
            lappend found "$text = flo + [mhz $target] MHz"
        }
    }

    # the LO harmonics alone
    for {set m 2} {$m <= $harmonics} {incr m} {
        if {[dict exists $sidebands [expr {$m * $carrier}]]} {
            lappend found "$m flo = flo + [mhz [dict get $sidebands [expr {$m * $carrier}]]] MHz"
        }
    }
    return $found
}

proc ::rocsize::tones::check {tones {lo ""}} {
    set found [collisions $tones $lo]
    if {[llength $found]} {
        error "tones: [llength $found] products land on measured sidebands: [join $found {; }]"
    }
    return $tones
}

# Roughly geometric candidates from the reference tone to the top. The top
# is held in the set from the start, because the products of five low tones
# can already cover every grid step within about 200 MHz of flo. Each
# candidate between is moved up the grid until the set stays free, and the
# first that reaches the top ends the search.
proc ::rocsize::tones::pick {top {ratio ""} {lo ""}} {
    variable reference
    variable grid
    if {$ratio eq ""} {
        set ratio $::rocsize::tones::ratio
    }
    set first [steps $reference reference]
    set limit [steps $top top]
    if {$limit <= $first} {
        error "tones: the top [mhz $limit] MHz is not above [mhz $first] MHz"
    }
    if {![string is double -strict $ratio] || !($ratio > 1.01 && $ratio < 10)} {
        error "tones: the step ratio $ratio is not between 1.01 and 10"
    }
    set ends [list $reference [expr {$limit * $grid}]]
    set found [collisions $ends $lo]
    if {[llength $found]} {
        error "tones: the top [mhz $limit] MHz is not free of the reference: [join $found {; }]"
    }

    set count [expr {max(1, round(log(double($limit) / $first) / log($ratio)))}]
    set chosen [list $first]
    for {set j 1} {$j < $count} {incr j} {
        set candidate [expr {int(ceil($first * (double($limit) / $first) ** (double($j) / $count) - 1e-9))}]
        set candidate [expr {max($candidate, [lindex $chosen end] + 1)}]
        while {$candidate < $limit && [llength [collisions [lmap steps [list {*}$chosen $candidate $limit] {
                expr {$steps * $grid}}] $lo]]} {
            incr candidate
        }
        if {$candidate >= $limit} break
        lappend chosen $candidate
    }
    lappend chosen $limit
    return [lmap steps $chosen {expr {entier($steps * $grid)}}]
}

# The picked set with each tone's upper sideband, in MHz.
proc ::rocsize::tones::show {top {ratio ""}} {
    variable flo
    set lines [list [format "%10s %12s" tone_mhz sideband_mhz]]
    foreach tone [pick $top $ratio] {
        lappend lines [format "%10g %12g" [expr {$tone / 1e6}] [expr {($flo + $tone) / 1e6}]]
    }
    return [join $lines \n]
}
