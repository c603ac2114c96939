namespace eval ::rocsize::search {
    namespace export minimize legal time_constant

    # Nelder-Mead coefficients, on log-scaled variables
    variable reflection 1.0
    variable expansion 2.0
    variable contraction 0.5
    variable shrink 0.5
    variable tolerance 1e-3

    variable required {variables start step evaluate limit area_limit}
    variable optional {legalize tolerance progress patience spread gain}

    # Magic's generators centre each device, so a size of an odd count of
    # 5 nm steps puts its edges off the 5 nm manufacturing grid (5.125 um
    # fingers drew 184 li.5 errors), and sizes keep to 10 nm
    variable grid 0.01
    variable pairs {sw_nf buf_nf}
}

# problem

proc ::rocsize::search::problem {problem} {
    variable required
    variable optional
    variable tolerance

    if {[catch {dict size $problem}]} {
        error "search: the problem is not a dict"
    }
    foreach key $required {
        if {![dict exists $problem $key]} {
            error "search: the problem has no $key"
        }
    }
    foreach key [dict keys $problem] {
        if {$key ni $required && $key ni $optional} {
            error "search: unknown problem key $key"
        }
    }
    set result [dict merge [dict create legalize "" tolerance $tolerance progress "" \
        patience 0 spread 0.0 gain 0.0] $problem]

    set variables [dict get $result variables]
    if {[llength $variables] == 0} {
        error "search: no variables"
    }
    set names {}
    foreach variable $variables {
        if {[llength $variable] != 3} {
            error "search: a variable is {name lower upper}, not {$variable}"
        }
        lassign $variable name lower upper
        if {$name in $names} {
            error "search: variable $name is given twice"
        }
        lappend names $name
        if {![::rocsize::finite $lower] || ![::rocsize::finite $upper]} {
            error "search: the bounds of $name are not numbers: $lower $upper"
        }
        if {$lower <= 0} {
            error "search: the lower bound of $name must be positive on a log scale: $lower"
        }
        if {$lower >= $upper} {
            error "search: the lower bound of $name is not below its upper bound: $lower $upper"
        }
    }

    set start [dict get $result start]
    if {[catch {dict size $start}]} {
        error "search: the start is not a dict"
    }
    foreach name [dict keys $start] {
        if {$name ni $names} {
            error "search: the start holds $name, which is not a variable"
        }
    }
    foreach variable $variables {
        lassign $variable name lower upper
        if {![dict exists $start $name]} {
            error "search: the start has no $name"
        }
        set value [dict get $start $name]
        if {![::rocsize::finite $value]} {
            error "search: the start of $name is not a number: $value"
        }
        if {$value < $lower || $value > $upper} {
            error "search: the start of $name ($value) is outside its bounds $lower to $upper"
        }
    }

    foreach key {step tolerance area_limit} {
        set value [dict get $result $key]
        if {![::rocsize::finite $value] || $value <= 0} {
            error "search: $key must be a positive number: $value"
        }
    }
    set limit [dict get $result limit]
    if {![string is entier -strict $limit] || $limit < 1} {
        error "search: limit must be a whole count of one or more: $limit"
    }
    set patience [dict get $result patience]
    if {![string is entier -strict $patience] || $patience < 0} {
        error "search: patience must be a whole count of zero or more: $patience"
    }
    foreach key {spread gain} {
        set value [dict get $result $key]
        if {![::rocsize::finite $value] || $value < 0} {
            error "search: $key must be a number of zero or more: $value"
        }
    }
    if {[llength [dict get $result evaluate]] == 0} {
        error "search: evaluate is empty"
    }
    return $result
}

# candidates

# Clips log coordinates into the bounds and returns the legal point. A
# clipped coordinate takes the bound itself, because exp(log(x)) can land a
# few ulps either side of x.
proc ::rocsize::search::propose {holder coordinates} {
    upvar 1 $holder state
    set raw [dict create]
    foreach variable $state(variables) u $coordinates {
        lassign $variable name lower upper
        if {$u <= log($lower)} {
            set value [expr {double($lower)}]
        } elseif {$u >= log($upper)} {
            set value [expr {double($upper)}]
        } else {
            set value [expr {min(max(exp($u), $lower), $upper)}]
        }
        dict set raw $name $value
    }
    return [legalize state $raw]
}

proc ::rocsize::search::legalize {holder raw} {
    upvar 1 $holder state
    if {$state(legalize) eq ""} {
        return $raw
    }
    set point [{*}$state(legalize) $raw]
    if {[catch {dict size $point}]} {
        error "search: legalize returned no dict for $raw"
    }
    foreach variable $state(variables) {
        lassign $variable name lower upper
        if {![dict exists $point $name]} {
            error "search: legalize dropped $name"
        }
        set value [dict get $point $name]
        if {![::rocsize::finite $value] || $value < $lower || $value > $upper} {
            error "search: legalize put $name at $value, outside its bounds $lower to $upper"
        }
    }
    return $point
}

proc ::rocsize::search::coordinates {holder point} {
    upvar 1 $holder state
    set result {}
    foreach variable $state(variables) {
        lappend result [expr {log([dict get $point [lindex $variable 0]])}]
    }
    return $result
}

proc ::rocsize::search::key {point} {
    return [lsort -stride 2 -index 0 $point]
}

# Turns one answer of evaluate into a record with its score. An answer that
# cannot be read is an error record, so it can never pass or score zero.
proc ::rocsize::search::judge {answer area_limit} {
    if {[catch {dict size $answer}]} {
        return [dict create error "evaluate gave no dict: $answer" score Inf]
    }
    if {[dict exists $answer error]} {
        return [dict create error [dict get $answer error] score Inf]
    }
    if {![dict exists $answer area] || ![dict exists $answer margins]} {
        return [dict create error "evaluate gave no area or no margins: $answer" score Inf]
    }
    set area [dict get $answer area]
    if {![::rocsize::finite $area] || $area <= 0} {
        return [dict create error "evaluate gave an area that is not a positive number: $area" score Inf]
    }
    set margins [dict get $answer margins]
    if {[catch {dict size $margins}]} {
        return [dict create error "evaluate gave margins that are not a dict: $margins" score Inf]
    }
    if {[dict exists $margins area]} {
        return [dict create error "evaluate gave its own area row, which the search keeps" score Inf]
    }
    dict for {row margin} $margins {
        if {![::rocsize::finite $margin]} {
            return [dict create error "evaluate gave row $row a margin that is not a number: $margin" score Inf]
        }
    }

    # the area row is binding too, so a pass always scores under area_limit
    dict set margins area [expr {($area_limit - $area) / double($area_limit)}]
    lassign [::rocsize::firstcut::worst $margins least] row worst
    set shortfall 0.0
    dict for {name margin} $margins {
        if {$margin < 0} {
            set shortfall [expr {$shortfall - $margin}]
        }
    }
    if {$worst >= 0} {
        set score [expr {double($area)}]
    } else {
        set score [expr {$area_limit * (1.0 + $shortfall)}]
    }
    return [dict create area $area margins $margins worst $worst row $row \
        shortfall $shortfall score $score]
}

# Evaluates the candidates that are not cached yet, in one call, and
# returns the record of every candidate. When the batch would pass the
# limit, only the first candidates up to it are evaluated, the rest get an
# empty record and the search is marked stopped.
proc ::rocsize::search::run {holder points roles} {
    upvar 1 $holder state

    set fresh {}
    set fresh_roles {}
    set keys {}
    foreach point $points role $roles {
        set key [key $point]
        if {![dict exists $state(cache) $key] && $key ni $keys} {
            lappend keys $key
            lappend fresh $point
            lappend fresh_roles $role
        }
    }
    set room [expr {$state(limit) - $state(count)}]
    if {[llength $fresh] > $room} {
        set fresh [lrange $fresh 0 [expr {$room - 1}]]
        set fresh_roles [lrange $fresh_roles 0 [expr {$room - 1}]]
        set state(stopped) 1
    }

    if {[llength $fresh]} {
        incr state(batch)
        set answers [{*}$state(evaluate) $fresh]
        if {[llength $answers] != [llength $fresh]} {
            error "search: evaluate returned [llength $answers] answers for [llength $fresh] candidates"
        }
        foreach point $fresh role $fresh_roles answer $answers {
            incr state(count)
            set record [judge $answer $state(area_limit)]
            dict set record count $state(count)
            dict set state(cache) [key $point] $record
            note state $point $role $record
        }
    }

    set records {}
    foreach point $points {
        set key [key $point]
        if {[dict exists $state(cache) $key]} {
            lappend records [dict get $state(cache) $key]
        } else {
            lappend records ""
        }
    }
    return $records
}

# trace, best and progress

proc ::rocsize::search::note {holder point role record} {
    upvar 1 $holder state
    set entry [dict create count [dict get $record count] batch $state(batch) role $role point $point]
    if {[dict exists $record error]} {
        dict set entry error [dict get $record error]
        set line [format "search: %d error %s" [dict get $record count] [dict get $record error]]
    } else {
        foreach key {area margins worst row shortfall} {
            dict set entry $key [dict get $record $key]
        }
        set line [format "search: %d area %.1f worst %.4f %s" [dict get $record count] \
            [dict get $record area] [dict get $record worst] [dict get $record row]]
    }
    dict set entry score [dict get $record score]
    lappend state(trace) $entry

    if {![dict exists $record error] && [dict get $record worst] >= 0} {
        set area [dict get $record area]
        if {$state(best) eq "" || $area < [dict get $state(best) area]} {
            set state(best) [dict create point $point area $area \
                margins [dict get $record margins] count [dict get $record count]]
        }

        # A gain is measured from the area of the last gain, not from the
        # best, so that small falls that each miss the threshold add up.
        if {$state(reference) eq "" || $area < $state(reference) * (1.0 - $state(gain))} {
            set state(reference) $area
            set state(gained) [dict get $record count]
        }
    }

    # A broken progress channel must not end a long search, so it is
    # dropped and named in the result instead.
    if {$state(progress) ne ""} {
        if {[catch {puts $state(progress) $line; flush $state(progress)} message]} {
            lappend state(trouble) "progress output failed: $message"
            set state(progress) ""
        }
    }
}

# The failing candidate with the least shortfall, the first on a tie, for
# the message of a search that found no pass.
proc ::rocsize::search::closest {trace} {
    set closest ""
    set reason ""
    foreach entry $trace {
        if {[dict exists $entry error]} {
            if {$reason eq ""} {
                set reason [dict get $entry error]
            }
            continue
        }
        if {$closest eq "" || [dict get $entry shortfall] < [dict get $closest shortfall]} {
            set closest $entry
        }
    }
    if {$closest eq ""} {
        return "every evaluation failed, the first with: $reason"
    }
    return [format "best shortfall %.4g (worst row %s at %.4g) at %s" \
        [dict get $closest shortfall] [dict get $closest row] \
        [dict get $closest worst] [dict get $closest point]]
}

# simplex

proc ::rocsize::search::vertex {holder point record} {
    upvar 1 $holder state
    return [dict create u [coordinates state $point] point $point record $record]
}

proc ::rocsize::search::order {simplex} {
    set scored {}
    set index 0
    foreach vertex $simplex {
        lappend scored [list [dict get $vertex record score] $index]
        incr index
    }
    set result {}
    foreach pair [lsort -real -index 0 $scored] {
        lappend result [lindex $simplex [lindex $pair 1]]
    }
    return $result
}

proc ::rocsize::search::size {simplex} {
    set best [dict get [lindex $simplex 0] u]
    set size 0.0
    foreach vertex [lrange $simplex 1 end] {
        foreach a [dict get $vertex u] b $best {
            set size [expr {max($size, abs($a - $b))}]
        }
    }
    return $size
}

# Point a + factor (b - a), coordinate by coordinate.
proc ::rocsize::search::along {a b factor} {
    return [lmap x $a y $b {expr {$x + $factor * ($y - $x)}}]
}

# Opening simplex: the start and one vertex per variable, stepped up, or
# down when the bound or the rounding leaves that variable where it was.
proc ::rocsize::search::opening {holder} {
    upvar 1 $holder state
    set raw [dict create]
    foreach variable $state(variables) {
        set name [lindex $variable 0]
        dict set raw $name [dict get $state(start) $name]
    }
    set start [legalize state $raw]
    set origin [coordinates state $start]
    set points [list $start]
    set roles {start}

    set i 0
    foreach variable $state(variables) {
        set name [lindex $variable 0]
        set chosen ""
        foreach multiple {1 -1 2 -2 4 -4} {
            set u [lreplace $origin $i $i [expr {[lindex $origin $i] + $multiple * $state(step)}]]
            set point [propose state $u]
            if {$chosen eq ""} {
                set chosen $point
            }
            if {[dict get $point $name] != [dict get $start $name]} {
                set chosen $point
                break
            }
        }
        lappend points $chosen
        lappend roles vertex
        incr i
    }
    return [list $points $roles]
}

# search

proc ::rocsize::search::minimize {problem} {
    variable reflection
    variable expansion
    variable contraction
    variable shrink

    set problem [problem $problem]
    array set state $problem
    array set state {cache {} count 0 batch 0 trace {} best "" stopped 0 trouble {}
        reference "" gained 0}
    set n [llength $state(variables)]

    lassign [opening state] points roles
    set records [run state $points $roles]
    set simplex {}
    foreach point $points record $records {
        lappend simplex [vertex state $point $record]
    }

    set seen [dict create]
    set spread [size $simplex]
    while {1} {
        if {$state(stopped)} {
            set reason limit
            break
        }
        set simplex [order $simplex]
        set spread [size $simplex]
        if {$spread < $state(tolerance)} {
            set reason converged
            break
        }

        # Until a candidate passes, gained stays 0 and the count runs from
        # the first evaluation.
        if {$state(patience) > 0 && $state(count) - $state(gained) >= $state(patience)
                && $spread < $state(spread)} {
            set reason criterion
            break
        }

        # Rounding can leave a shrink where it started, with nothing new to
        # evaluate, so a simplex seen before ends the search.
        set shape [lmap vertex $simplex {key [dict get $vertex point]}]
        if {[dict exists $seen $shape]} {
            set reason stalled
            break
        }
        dict set seen $shape 1

        set best [lindex $simplex 0]
        set worst [lindex $simplex end]
        set fb [dict get $best record score]
        set fs [dict get [lindex $simplex end-1] record score]
        set fw [dict get $worst record score]
        set centroid [lrepeat $n 0.0]
        foreach vertex [lrange $simplex 0 end-1] {
            set centroid [lmap c $centroid u [dict get $vertex u] {expr {$c + $u / $n}}]
        }
        set w [dict get $worst u]

        # reflection, expansion and both contractions in one batch
        set points {}
        foreach factor [list [expr {-$reflection}] [expr {-$reflection * $expansion}] \
                [expr {-$reflection * $contraction}] $contraction] {
            lappend points [propose state [along $centroid $w $factor]]
        }
        lassign [run state $points {reflection expansion outside inside}] rr re ro ri
        if {$state(stopped)} {
            set reason limit
            break
        }
        lassign $points pr pe po pi
        set fr [dict get $rr score]

        set replacement ""
        if {$fr < $fb} {
            if {[dict get $re score] < $fr} {
                set replacement [vertex state $pe $re]
            } else {
                set replacement [vertex state $pr $rr]
            }
        } elseif {$fr < $fs} {
            set replacement [vertex state $pr $rr]
        } elseif {$fr < $fw} {
            if {[dict get $ro score] <= $fr} {
                set replacement [vertex state $po $ro]
            }
        } elseif {[dict get $ri score] < $fw} {
            set replacement [vertex state $pi $ri]
        }
        if {$replacement ne ""} {
            lset simplex end $replacement
            continue
        }

        # shrink towards the best vertex
        set origin [dict get $best u]
        set points [lmap vertex [lrange $simplex 1 end] {
            propose state [along $origin [dict get $vertex u] $shrink]
        }]
        set records [run state $points [lrepeat $n shrink]]
        if {$state(stopped)} {
            set reason limit
            break
        }
        set simplex [list $best]
        foreach point $points record $records {
            lappend simplex [vertex state $point $record]
        }
    }

    if {$state(best) eq ""} {
        error "search: no candidate met every row in $state(count) evaluations; [closest $state(trace)]"
    }
    return [dict create best $state(best) evaluations $state(count) trace $state(trace) \
        reason $reason trouble $state(trouble) \
        since_gain [expr {$state(count) - $state(gained)}] spread $spread]
}

# mixer

# The nearest sizing that can be drawn: finger pairs, the 10 nm grid, MIM
# sides inside their bounds, and the RF short raised until it meets its rule.
# Lengths and sides are rebuilt from whole grid steps so that one drawn
# value always reads the same, 30.0 and never 30 or 29.999999999999996.
proc ::rocsize::search::legal {sizing} {
    variable grid
    variable pairs
    set bounds $::rocsize::sizing::bounds
    set upper $::rocsize::sizing::upper
    set counts $::rocsize::sizing::counts

    if {[catch {dict size $sizing}]} {
        error "search: the sizing is not a dict"
    }
    set result [dict create]
    dict for {name value} $sizing {
        if {![dict exists $bounds $name]} {
            error "sizing: unknown key $name"
        }
        if {![::rocsize::finite $value]} {
            error "search: $name is not a number: $value"
        }
        set least [dict get $bounds $name]
        if {$name in $pairs} {
            set value [expr {max(2, 2 * round($value / 2.0))}]
        } elseif {$name in $counts} {
            set value [expr {max($least, round($value))}]
        } else {
            set steps [expr {max(round($value / $grid), round($least / $grid))}]
            if {[dict exists $upper $name]} {
                set steps [expr {min($steps, round([dict get $upper $name] / $grid))}]
            }
            set value [on_grid $steps]
        }
        dict set result $name $value
    }
    foreach name {cs_w cs_l cs_n} {
        if {![dict exists $result $name]} {
            error "sizing: $name is missing"
        }
    }
    return [::rocsize::sizing::check [short $result]]
}

proc ::rocsize::search::on_grid {steps} {
    variable grid
    return [expr {$steps * round($grid * 1000) / 1000.0}]
}

# Raises the RF short to its rule: more units only when full 30 um sides
# are not enough, then the shorter side one grid step at a time (cs_w on a
# tie). The least step count on that path is found by bisection, which gives
# the same sides as stepping.
proc ::rocsize::search::short {sizing} {
    variable grid
    set rule $::rocsize::sizing::short_reactance
    set top [expr {round([dict get $::rocsize::sizing::upper cs_w] / $grid)}]
    if {round([dict get $::rocsize::sizing::upper cs_l] / $grid) != $top} {
        error "search: the RF short path assumes square bounds on cs_w and cs_l"
    }

    set full [dict merge $sizing [dict create cs_w [on_grid $top] cs_l [on_grid $top]]]
    while {[::rocsize::sizing::short_reactance $full] >= $rule} {
        dict incr full cs_n
        dict incr sizing cs_n
    }
    if {[::rocsize::sizing::short_reactance $sizing] < $rule} {
        return $sizing
    }

    set w [expr {round([dict get $sizing cs_w] / $grid)}]
    set l [expr {round([dict get $sizing cs_l] / $grid)}]
    set low 0
    set high [expr {abs($w - $l) + 2 * ($top - max($w, $l))}]
    while {$low < $high} {
        set middle [expr {($low + $high) / 2}]
        if {[::rocsize::sizing::short_reactance [raised $sizing $w $l $middle]] < $rule} {
            set high $middle
        } else {
            set low [expr {$middle + 1}]
        }
    }
    return [raised $sizing $w $l $low]
}

# The RF short after k steps of its path from sides w and l, in grid steps.
proc ::rocsize::search::raised {sizing w l k} {
    set gap [expr {abs($w - $l)}]
    if {$k <= $gap} {
        if {$l < $w} {
            incr l $k
        } else {
            incr w $k
        }
    } else {
        set side [expr {max($w, $l)}]
        set rest [expr {$k - $gap}]
        set w [expr {$side + ($rest + 1) / 2}]
        set l [expr {$side + $rest / 2}]
    }
    return [dict merge $sizing [dict create cs_w [on_grid $w] cs_l [on_grid $l]]]
}

# Rb (Cc + Cg) of the switch gate bias in ns, at one condition of the first
# cut's device parameters.
proc ::rocsize::search::time_constant {sizing parameters} {
    return [dict get [::rocsize::firstcut::predict $sizing $parameters] tau_ns]
}
