namespace eval ::rocsize::floorplan {
    namespace export bound report
}

# Least MIM area the RF-short rule allows: both banks at the capacitance
# that gives the rule's reactance at its frequency.
proc ::rocsize::floorplan::bound {} {
    set capacitance [expr {1.0 / (2.0 * acos(-1) * $::rocsize::sizing::short_frequency
        * $::rocsize::sizing::short_reactance)}]
    return [expr {2.0 * $capacitance / $::rocsize::sizing::mim_density}]
}

proc ::rocsize::floorplan::overlap {a b} {
    lassign $a - ax0 ay0 ax1 ay1
    lassign $b - bx0 by0 bx1 by1
    set width [expr {min($ax1, $bx1) - max($ax0, $bx0)}]
    set height [expr {min($ay1, $by1) - max($ay0, $by0)}]
    return [expr {$width > 0 && $height > 0 ? $width * $height : 0.0}]
}

# Area of the drawn cell against the MIM it must hold, and how much of the
# device and resistor area lies outside the plates. Parts are {kind x0 y0
# x1 y1} in um; MIM plates never overlap, so their overlaps with a part add.
proc ::rocsize::floorplan::report {parts width height} {
    foreach value [list $width $height] {
        if {![::rocsize::finite $value] || $value <= 0} {
            error "floorplan: the cell's side is not a positive number: $value"
        }
    }
    set plates {}
    set totals [dict create mim {0 0.0 0.0} device {0 0.0 0.0} resistor {0 0.0 0.0}]
    foreach part $parts {
        if {[llength $part] != 5} {
            error "floorplan: a part is not a kind and four numbers: $part"
        }
        lassign $part kind x0 y0 x1 y1
        if {![dict exists $totals $kind]} {
            error "floorplan: unknown kind of part: $kind"
        }
        foreach value [lrange $part 1 end] {
            if {![::rocsize::finite $value]} {
                error "floorplan: a part's corner is not a number: $part"
            }
        }
        if {$x1 <= $x0 || $y1 <= $y0} {
            error "floorplan: a part has no area: $part"
        }
        if {$kind eq "mim"} {
            lappend plates $part
        }
    }
    if {![llength $plates]} {
        error "floorplan: no MIM plate among the parts"
    }

    foreach part $parts {
        lassign $part kind x0 y0 x1 y1
        set area [expr {($x1 - $x0) * ($y1 - $y0)}]
        set outside $area
        if {$kind ne "mim"} {
            foreach plate $plates {
                set outside [expr {$outside - [overlap $part $plate]}]
            }
        }
        lassign [dict get $totals $kind] count sum beyond
        dict set totals $kind [list [incr count] [expr {$sum + $area}] [expr {$beyond + $outside}]]
    }

    set drawn [expr {$width * $height}]
    set bound [bound]
    set mim [lindex [dict get $totals mim] 1]
    set lines [list [format "drawn area          %8.1f um2  (%.2f x %.2f um)" $drawn $width $height]]
    lappend lines [format "RF-short MIM bound  %8.1f um2  drawn area / bound %.3f" $bound [expr {$drawn / $bound}]]
    lappend lines [format "MIM plates          %8.1f um2  %d plates, %.1f %% of the drawn area" \
        $mim [lindex [dict get $totals mim] 0] [expr {100.0 * $mim / $drawn}]]
    foreach {kind label} {device "device blocks" resistor "resistors"} {
        lassign [dict get $totals $kind] count sum beyond
        lappend lines [format "%-19s %8.1f um2  %d, with rings and heads; %.1f um2 outside the plates" \
            $label $sum $count $beyond]
    }
    lappend lines [format "open and routing    %8.1f um2  the drawn area less the plates" [expr {$drawn - $mim}]]
    return [join $lines \n]
}
