namespace eval ::rocsize::sweep {
    namespace export crossing
}

proc ::rocsize::sweep::number {value what} {
    if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
        error "sweep: $what is not a finite number: $value"
    }
    return $value
}

# First place where ys rises to level, interpolated between the two points
# around it, in x itself or in log10 x. Returns the place and a bound flag:
# when the sweep ends below the level, the place is the last x and bound is 1.
# The first point must lie below the level.
proc ::rocsize::sweep::crossing {xs ys level {scale linear}} {
    if {$scale ni {linear log}} {
        error "sweep: scale $scale is not linear or log"
    }
    if {[llength $xs] != [llength $ys]} {
        error "sweep: [llength $xs] places against [llength $ys] values"
    }
    if {[llength $xs] < 2} {
        error "sweep: a sweep needs two points or more, not [llength $xs]"
    }
    number $level level
    set previous ""
    foreach x $xs y $ys {
        number $x place
        number $y value
        if {$scale eq "log" && $x <= 0} {
            error "sweep: place $x is not positive on a log scale"
        }
        if {$previous ne "" && $x <= $previous} {
            error "sweep: places must rise, but $x follows $previous"
        }
        set previous $x
    }
    if {[lindex $ys 0] >= $level} {
        error "sweep: the first value [lindex $ys 0] is already at the level $level"
    }

    for {set k 1} {$k < [llength $xs]} {incr k} {
        set y1 [lindex $ys $k]
        if {$y1 < $level} continue
        set y0 [lindex $ys [expr {$k - 1}]]
        set x0 [lindex $xs [expr {$k - 1}]]
        set x1 [lindex $xs $k]
        set share [expr {double($level - $y0) / ($y1 - $y0)}]
        if {$scale eq "log"} {
            set place [expr {10 ** (log10($x0) + $share * (log10($x1) - log10($x0)))}]
        } else {
            set place [expr {$x0 + $share * ($x1 - $x0)}]
        }
        return [dict create place $place bound 0 index $k]
    }
    return [dict create place [lindex $xs end] bound 1 index [llength $xs]]
}
