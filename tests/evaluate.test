source [file join [file dirname [file normalize [info script]]] support.tcl]

proc figures {args} {
    return [dict merge {gain -9.0 op1db -7.5 idd 2.0 tau 15.0} $args]
}

proc rounded {margins} {
    dict map {row value} $margins {format %.4f $value}
}

test evaluate-1.1 {each margin is in its row's unit, met at zero or more} -body {
    rounded [::rocsize::evaluate::margins [figures]]
} -result {gain 1.0000 op1db 0.5000 idd 0.5000 tau 0.2500}

test evaluate-1.2 {a figure just past each limit gives a negative margin, just inside a positive one} -body {
    set result {}
    foreach {row past inside} {gain -10.001 -9.999 op1db -8.001 -7.999 idd 4.001 3.999 tau 20.001 19.999} {
        set outside [dict get [::rocsize::evaluate::margins [figures $row $past]] $row]
        set within [dict get [::rocsize::evaluate::margins [figures $row $inside]] $row]
        lappend result $row [expr {$outside < 0}] [expr {$within > 0}]
    }
    set result
} -result {gain 1 1 op1db 1 1 idd 1 1 tau 1 1}

test evaluate-1.3 {a missing or garbled figure fails} -body {
    list [catch {::rocsize::evaluate::margins [dict remove [figures] idd]} first] $first \
        [catch {::rocsize::evaluate::margins [figures op1db nan]} second] $second \
        [catch {::rocsize::evaluate::margins [figures gain low]} third] $third
} -result {1 {evaluate: no idd figure} 1 {evaluate: op1db is not a finite number: nan} 1 {evaluate: gain is not a finite number: low}}

test evaluate-2.1 {the worst is the least gain and compression point and the greatest current, in either order} -body {
    set one {gain_a -9.2 gain_b -9.4 op1db_a -7.9 op1db_b -8.1 idd_a 2.0 idd_b 2.5 tau 12.0}
    set two {gain_b -9.4 gain_a -9.2 op1db_b -8.1 op1db_a -7.9 idd_b 2.5 idd_a 2.0 tau 12.0}
    list [::rocsize::evaluate::worst $one] [::rocsize::evaluate::worst $two]
} -result {{gain -9.4 op1db -8.1 idd 2.5 tau 12.0} {gain -9.4 op1db -8.1 idd 2.5 tau 12.0}}

test evaluate-2.2 {an unknown figure fails} -body {
    ::rocsize::evaluate::worst {gain_a -9.2 noise_a 3.0}
} -returnCodes error -result {evaluate: unknown figure noise_a}

test evaluate-3.1 {a sizing that fails its check is an error, never a result} -body {
    set sizing [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    dict set sizing sw_nf 3
    set results [::rocsize::evaluate::candidates [list $sizing] [scratch evaluate bad] {}]
    list [llength $results] [dict exists [lindex $results 0] margins] \
        [string match "sizing: sw_nf must be even*" [dict get [lindex $results 0] error]]
} -result {1 0 1}

cleanupTests
