source [file join [file dirname [file normalize [info script]]] support.tcl]

# two plates 10 x 10 um, a device block 4 x 2 um half under the first, and
# a resistor wholly outside both, in a cell of 30 x 20 um
set parts {
    {mim 0 0 10 10}
    {mim 12 0 22 10}
    {device 8 4 12 6}
    {resistor 0 12 1 16}
}

proc field {text label} {
    foreach line [split $text \n] {
        if {[string match "$label *" $line]} {
            return [lindex [regexp -all -inline {[0-9.]+} [string range $line [string length $label] end]] 0]
        }
    }
    error "no line $label"
}

test floorplan-1.1 {plates, parts outside them and the open area, worked by hand} -body {
    set text [::rocsize::floorplan::report $parts 30 20]
    list [field $text "drawn area"] [field $text "MIM plates"] [string match "*4.0 um2 outside*" [lindex [split $text \n] 3]] \
        [string match "*4.0 um2 outside*" [lindex [split $text \n] 4]] [field $text "open and routing"]
} -result {600.0 200.0 1 1 400.0}

test floorplan-1.2 {a device under the second plate instead counts the same} -body {
    set text [::rocsize::floorplan::report [lreplace $parts 2 2 {device 10 4 14 6}] 30 20]
    string match "*4.0 um2 outside*" [lindex [split $text \n] 3]
} -result 1

test floorplan-1.3 {the bound is both RF shorts at 50 ohm and 925 MHz, 3.441 pF each at 2 fF/um2} -body {
    format %.1f [::rocsize::floorplan::bound]
} -result 3441.2

test floorplan-1.4 {the ratio to the bound} -body {
    set text [::rocsize::floorplan::report $parts 68.82 100]
    string match "*drawn area / bound 2.000" [lindex [split $text \n] 1]
} -result 1

test floorplan-2.1 {a part with a corner missing fails} -body {
    ::rocsize::floorplan::report [lreplace $parts 2 2 {device 8 4 12}] 30 20
} -returnCodes error -result {floorplan: a part is not a kind and four numbers: device 8 4 12}

test floorplan-2.2 {a garbled corner fails} -body {
    ::rocsize::floorplan::report [lreplace $parts 2 2 {device 8 4 1x2 6}] 30 20
} -returnCodes error -result {floorplan: a part's corner is not a number: device 8 4 1x2 6}

test floorplan-2.3 {an unknown kind fails} -body {
    ::rocsize::floorplan::report [lreplace $parts 2 2 {via 8 4 12 6}] 30 20
} -returnCodes error -result {floorplan: unknown kind of part: via}

test floorplan-2.4 {a part with its corners swapped fails} -body {
    ::rocsize::floorplan::report [lreplace $parts 2 2 {device 12 4 8 6}] 30 20
} -returnCodes error -result {floorplan: a part has no area: device 12 4 8 6}

test floorplan-2.5 {no plate fails} -body {
    ::rocsize::floorplan::report [lrange $parts 2 end] 30 20
} -returnCodes error -result {floorplan: no MIM plate among the parts}

test floorplan-2.6 {a cell side of zero or a word fails} -body {
    list [catch {::rocsize::floorplan::report $parts 0 20}] [catch {::rocsize::floorplan::report $parts 30 tall}]
} -result {1 1}

cleanupTests
