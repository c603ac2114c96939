source [file join [file dirname [file normalize [info script]]] support.tcl]
if {[info commands ::rocsize::search::minimize] eq ""} {
    source [file join $root lib rocsize search.tcl]
}

set fixed [regsub -all -line {^#.*$} [contents [file join $cases firstcut_parameters.tcl]] ""]
set firstcut [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]

proc relative {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance * abs($expected)}]
}

# fake evaluate

# every batch passed to evaluate, in order
set batches {}

proc fake {model candidates} {
    lappend ::batches $candidates
    return [lmap candidate $candidates {{*}$model $candidate}]
}

# area x y, and the row x y^2 >= k as a fraction of k
proc product {k point} {
    dict with point {}
    return [dict create area [expr {$x * $y}] margins [dict create reach [expr {($x * $y * $y - $k) / $k}]]]
}

# area x + y + z, and the row x y z >= 8
proc three {point} {
    dict with point {}
    return [dict create area [expr {$x + $y + $z}] margins [dict create volume [expr {($x * $y * $z - 8.0) / 8.0}]]]
}

# area x y, and the row x y >= 1, so every failing point is smaller than every passing one
proc covered {point} {
    dict with point {}
    return [dict create area [expr {$x * $y}] margins [dict create cover [expr {$x * $y - 1.0}]]]
}

# the product problem, but evaluation errors wherever x < 0.5
proc fragile {point} {
    if {[dict get $point x] < 0.5} {
        return [dict create error "ngspice: timestep too small"]
    }
    return [product 4.0 $point]
}

proc problem {model variables start args} {
    set ::batches {}
    return [dict merge [dict create variables $variables start $start step 0.15 \
        evaluate [list fake $model] limit 300 area_limit 100 tolerance 1e-4] $args]
}

proc evaluated {} {
    return [concat {*}$::batches]
}

# candidates outside their bounds, as {name value}
proc outside {variables} {
    set found {}
    foreach candidate [evaluated] {
        foreach variable $variables {
            lassign $variable name lower upper
            set value [dict get $candidate $name]
            if {$value < $lower || $value > $upper} {
                lappend found [list $name $value]
            }
        }
    }
    return $found
}

proc worst_margin {entry} {
    return [lindex [lsort -real [dict values [dict get $entry margins]]] 0]
}

# mixer problem

# legalize on the first cut, keeping every raw point and its legal value
set proposals {}

proc mixer_legal {point} {
    set legal [::rocsize::search::legal [dict merge $::firstcut $point]]
    lappend ::proposals [list $point $legal]
    return $legal
}

# switch area against a stand-in for the gain row, plus the RF short
proc mixer_area {sizing} {
    dict with sizing {}
    set area [expr {4.0 * $sw_w * $sw_nf + 1.2 * $cs_n * ($cs_w + 1.0) * ($cs_l + 1.0)}]
    return [dict create area $area margins [dict create gain [expr {($sw_w * $sw_nf - 60.0) / 60.0}]]]
}

set mixer_variables {{sw_w 0.42 10} {sw_nf 2 40} {cs_w 2 30} {cs_l 2 30}}

# optimum

# On the row x y^2 = k the area is k / y, which falls with y, so y sits on
# its upper bound 4 and x = 4 / 16 = 0.25, an area of 1.
test search-1.1 {x y with x y^2 >= 4 reaches y = 4, x = 0.25, area 1 within 1 percent} -body {
    set result [::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]]
    set best [dict get $result best]
    list [relative [dict get $best area] 1.0 0.01] [dict get $best point y] \
        [relative [dict get $best point x] 0.25 0.01] [expr {[worst_margin $best] >= 0}] \
        [dict get $result reason]
} -result {1 4.0 1 1 converged}

# By symmetry and AM-GM, x + y + z >= 3 (x y z)^(1/3) = 6, met at x = y = z = 2.
test search-1.2 {x + y + z with x y z >= 8 reaches 6 within 0.5 percent} -body {
    set result [::rocsize::search::minimize [problem three {{x 0.1 10} {y 0.1 10} {z 0.1 10}} {x 5 y 5 z 5}]]
    set best [dict get $result best]
    list [relative [dict get $best area] 6.0 0.005] [expr {[worst_margin $best] >= 0}] \
        {*}[lmap name {x y z} {relative [dict get $best point $name] 2.0 0.05}]
} -result {1 1 1 1 1}

test search-1.3 {an upper bound is reached from below, with x started under its optimum} -body {
    set result [::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 0.12 y 3}]]
    set best [dict get $result best]
    list [relative [dict get $best area] 1.0 0.01] [dict get $best point y]
} -result {1 4.0}

# x y with y >= 1 puts x on its lower bound 0.5, an area of 0.5.
test search-1.4 {a lower bound is reached from above} -body {
    set model {apply {point {dict create area [expr {[dict get $point x] * [dict get $point y]}] \
        margins [dict create floor [expr {[dict get $point y] - 1.0}]]}}}
    set result [::rocsize::search::minimize [problem $model {{x 0.5 8} {y 0.2 5}} {x 6 y 4}]]
    set best [dict get $result best]
    list [dict get $best point x] [relative [dict get $best point y] 1.0 0.01] \
        [relative [dict get $best area] 0.5 0.01]
} -result {0.5 1 1}

test search-1.5 {no candidate leaves its bounds, even started on a bound} -body {
    set variables {{x 0.1 10} {y 0.5 4}}
    set found {}
    foreach start {{x 2 y 1} {x 10 y 4} {x 0.1 y 0.5} {x 10 y 0.5}} {
        ::rocsize::search::minimize [problem {product 4.0} $variables $start]
        lappend found {*}[outside $variables]
    }
    set found
} -result {}

# feasibility

test search-2.1 {an infeasible start recovers} -body {
    set result [::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 0.2 y 0.6}]]
    list [expr {[dict get [lindex [dict get $result trace] 0] worst] < 0}] \
        [relative [dict get $result best area] 1.0 0.01]
} -result {1 1}

# At x = 10, y = 4 the row reads 160 against 4000, a shortfall of 0.96.
test search-2.2 {a problem that no point meets ends in a clear error} -body {
    catch {::rocsize::search::minimize [problem {product 4000.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1} limit 40]} message
    list [string equal $message "search: no candidate met every row in [llength [evaluated]] evaluations;\
        best shortfall 0.96 (worst row reach at -0.96) at x 10.0 y 4.0"] [expr {[llength [evaluated]] <= 40}]
} -result {1 1}

# With x >= 0.5 the row gives y = 2 / sqrt(x) and an area of 2 sqrt(x), so
# the least is 2 sqrt(0.5) = 1.414 at x = 0.5, y = 2.828.
test search-2.3 {a candidate whose evaluation errors is infeasible, kept in the trace and never returned} -body {
    set result [::rocsize::search::minimize [problem fragile {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]]
    set errors [lmap entry [dict get $result trace] {
        if {![dict exists $entry error]} continue
        list [dict get $entry error] [dict get $entry score] [expr {[dict get $entry point x] < 0.5}]
    }]
    list [expr {[llength $errors] > 0}] [lsort -unique $errors] \
        [expr {[dict get $result best point x] >= 0.5}] \
        [relative [dict get $result best area] [expr {2.0 * sqrt(0.5)}] 0.01] \
        [expr {[llength [dict get $result trace]] == [llength [evaluated]]}] \
        [expr {[dict get $result evaluations] == [llength [evaluated]]}]
} -result {1 {{{ngspice: timestep too small} Inf 1}} 1 1 1 1}

test search-2.4 {the least-area candidate seen fails its row and is not returned} -body {
    set result [::rocsize::search::minimize [problem covered {{x 0.1 10} {y 0.1 10}} {x 3 y 3}]]
    set smallest [lindex [lsort -real -index 1 [lmap entry [dict get $result trace] {
        list $entry [dict get $entry area]
    }]] 0 0]
    set best [dict get $result best]
    list [expr {[dict get $smallest worst] < 0}] [expr {[dict get $smallest area] < [dict get $best area]}] \
        [expr {[worst_margin $best] >= 0}] [relative [dict get $best area] 1.0 0.01]
} -result {1 1 1 1}

test search-2.5 {every failing candidate scores above the area limit, rising with its shortfall} -body {
    set near [::rocsize::search::judge {area 10 margins {gain -0.1}} 12000]
    set far [::rocsize::search::judge {area 10 margins {gain -0.3}} 12000]
    set pass [::rocsize::search::judge {area 11999 margins {gain 0.0}} 12000]
    list [dict get $pass score] [expr {[dict get $near score] > 12000}] \
        [expr {[dict get $far score] > [dict get $near score]}]
} -result {11999.0 1 1}

test search-2.6 {an area just over the limit fails the area row} -body {
    set record [::rocsize::search::judge {area 12001 margins {gain 1.0}} 12000]
    list [dict get $record row] [expr {[dict get $record worst] < 0}] \
        [expr {[dict get $record score] > 12001}]
} -result {area 1 1}

test search-2.7 {an answer that cannot be read is an error, never a pass or a zero} -body {
    lmap answer {
        {area 0 margins {}}
        {area NaN margins {}}
        {area -5 margins {}}
        {margins {gain 1}}
        {area 10}
        {area 10 margins {gain high}}
        {area 10 margins {gain Inf}}
        {area 10 margins {gain}}
        {area 10 margins {area 1}}
        {area}
    } {
        set record [::rocsize::search::judge $answer 12000]
        list [dict exists $record error] [dict get $record score]
    }
} -result [lrepeat 10 {1 Inf}]

test search-2.8 {when every evaluation errors the search says so} -body {
    set model {apply {point {dict create area 0 margins {}}}}
    ::rocsize::search::minimize [problem $model {{x 0.1 10}} {x 2} limit 10]
} -returnCodes error -match glob \
    -result {search: no candidate met every row in * evaluations; every evaluation failed, the first with: evaluate gave an area that is not a positive number: 0}

# legal sizings

test search-3.1 {the first cut is already legal} -body {
    set legal [::rocsize::search::legal $firstcut]
    lmap name [dict keys $firstcut] {
        if {[dict get $legal $name] == [dict get $firstcut $name]} continue
        list $name [dict get $legal $name]
    }
} -result {}

test search-3.2 {finger counts become pairs, two at least} -body {
    lmap {sw buf} {13 7 11 5 1 2.9 14.2 0.4} {
        set legal [::rocsize::search::legal [dict merge $firstcut [dict create sw_nf $sw buf_nf $buf]]]
        list [dict get $legal sw_nf] [dict get $legal buf_nf]
    }
} -result {{14 8} {12 6} {2 2} {14 2}}

test search-3.3 {lengths and widths snap to 10 nm and stay in their bounds} -body {
    set legal [::rocsize::search::legal [dict merge $firstcut {sw_l 0.1563 buf_l 0.1512 sw_w 5.0024 buf_w 0.3 rb_l 2.5074}]]
    set clipped [::rocsize::search::legal [dict merge $firstcut {sw_l 0.6 cc_w 31.2 cc_l 1.5 cin_w 14.5024}]]
    list [dict get $legal sw_l] [dict get $legal buf_l] [dict get $legal sw_w] [dict get $legal buf_w] \
        [dict get $legal rb_l] [dict get $clipped sw_l] [dict get $clipped cc_w] [dict get $clipped cc_l] \
        [dict get $clipped cin_w]
} -result {0.16 0.15 5.0 0.42 2.51 0.5 30.0 2.0 14.5}

# Two units need 1 / (2 pi 925 MHz 50 ohm) / 2 = 1.72 pF each, a square of
# 2 fF/um^2 (s + 0.15)^2, so s = 29.18 um, and 29.19 by 29.18 on the 10 nm grid.
test search-3.4 {a Cs side under the rule rises to the least side that meets it} -body {
    set legal [::rocsize::search::legal [dict merge $firstcut {cs_w 20 cs_l 20}]]
    set rule $::rocsize::sizing::short_reactance
    list [dict get $legal cs_n] [dict get $legal cs_w] [dict get $legal cs_l] \
        [expr {[::rocsize::sizing::short_reactance $legal] < $rule}] \
        [expr {[::rocsize::sizing::short_reactance [dict replace $legal cs_w 29.18]] < $rule}] \
        [expr {[::rocsize::sizing::short_reactance [dict replace $legal cs_l 29.17]] < $rule}]
} -result {2 29.19 29.18 1 0 0}

test search-3.5 {a Cs side of unequal sides raises the shorter one, whichever it is} -body {
    set wide [::rocsize::search::legal [dict merge $firstcut {cs_w 30 cs_l 25}]]
    set long [::rocsize::search::legal [dict merge $firstcut {cs_w 25 cs_l 30}]]
    list [dict get $wide cs_w] [dict get $wide cs_l] [dict get $long cs_w] [dict get $long cs_l] \
        [expr {[::rocsize::sizing::short_reactance [dict replace $wide cs_l 28.38]] \
            >= $::rocsize::sizing::short_reactance}]
} -result {30.0 28.39 28.39 30.0 1}

test search-3.6 {cs_n rises only when 30 um sides are not enough} -body {
    set one [::rocsize::search::legal [dict merge $firstcut {cs_n 1 cs_w 30 cs_l 30}]]
    set small [::rocsize::search::legal [dict merge $firstcut {cs_n 1 cs_w 10 cs_l 10}]]
    set kept [::rocsize::search::legal [dict merge $firstcut {cs_n 2 cs_w 10 cs_l 10}]]
    # three units of 3.441 / 3 pF need (s + 0.15)^2 = 573.6 um^2, s = 23.80 um
    set three [::rocsize::search::legal [dict merge $firstcut {cs_n 3 cs_w 10 cs_l 10}]]
    list [dict get $one cs_n] [dict get $one cs_w] [dict get $small cs_n] [dict get $small cs_w] \
        [dict get $kept cs_n] [dict get $three cs_n] [dict get $three cs_w] [dict get $three cs_l]
} -result {2 30.0 2 29.19 2 3 23.8 23.8}

test search-3.7 {a legal sizing passes the sizing check and is legal again unchanged} -body {
    set step [dict merge $firstcut {sw_nf 13 buf_nf 7 sw_l 0.1537 cs_w 24.3 cs_l 26.1 cc_w 17.3331 sw_w 3.14159}]
    set legal [::rocsize::search::legal $step]
    list [expr {[::rocsize::sizing::check $legal] eq $legal}] \
        [expr {[::rocsize::search::legal $legal] eq $legal}]
} -result {1 1}

test search-3.8 {a sizing that is not a number, unknown or short of a key fails} -body {
    list [catch {::rocsize::search::legal [dict merge $firstcut {sw_w wide}]} message] $message \
        [catch {::rocsize::search::legal [dict merge $firstcut {sw_x 1}]} message] $message \
        [catch {::rocsize::search::legal [dict remove $firstcut cs_n]} message] $message \
        [catch {::rocsize::search::legal [dict remove $firstcut rb_l]} message] $message
} -result {1 {search: sw_w is not a number: wide} 1 {sizing: unknown key sw_x} 1 {sizing: cs_n is missing} 1 {sizing: rb_l is missing}}

test search-3.9 {steps onto odd finger counts and Cs sides under the rule are evaluated legal} -body {
    set proposals {}
    set start [dict filter $firstcut key sw_w sw_nf cs_w cs_l]
    set result [::rocsize::search::minimize [problem mixer_area $mixer_variables $start \
        legalize mixer_legal area_limit 12000]]
    set odd 0
    set short 0
    foreach pair $proposals {
        lassign $pair raw legal
        if {round([dict get $raw sw_nf]) % 2} {
            incr odd
        }
        if {[::rocsize::sizing::short_reactance [dict merge $firstcut $raw]] >= $::rocsize::sizing::short_reactance} {
            incr short
        }
    }
    set illegal [lmap candidate [evaluated] {
        if {[::rocsize::search::legal $candidate] eq $candidate
            && ![catch {::rocsize::sizing::check $candidate}]} continue
        set candidate
    }]
    set drawn [lmap entry [dict get $result trace] {dict get $entry point}]
    list [expr {$odd > 0}] [expr {$short > 0}] [llength $illegal] \
        [expr {$drawn eq [evaluated]}] [dict get $result best point sw_nf] \
        [expr {[dict get $result best point sw_w] * [dict get $result best point sw_nf] >= 60}]
} -result {1 1 0 1 14 1}

# Vertices 10 and round(10 e^0.15) = 12: the reflection of 12 through 10
# is 100 / 12 = 8.333 from the legal vertex, and 8.607 from the raw 11.618.
test search-3.10 {the simplex holds the legal coordinates of a vertex} -body {
    set raws {}
    set legalize {apply {point {
        lappend ::raws [dict get $point x]
        dict create x [expr {double(round([dict get $point x]))}]
    }}}
    set model {apply {point {dict create area [dict get $point x] margins {}}}}
    ::rocsize::search::minimize [problem $model {{x 1 50}} {x 10} legalize $legalize limit 4]
    list [format %.4f [lindex $raws 1]] [format %.4f [lindex $raws 2]] [format %.4f [lindex $raws 3]]
} -result {11.6183 8.3333 6.9444}

test search-3.11 {Rb (Cc + Cg) of the first cut at tt, 18.23 kohm x 1.065 pF = 19.40 ns} -body {
    set rb [expr {-213.5 + 7375.95 * 2.5}]
    set cc [expr {2.00001e-15 * (22.0 + 0.149979) ** 2}]
    set cg [expr {(6.78451e-15 + 2.51698e-15) * 70 * 0.15 / 2 + 2 * 2.46314e-16 * 70}]
    set tau [::rocsize::search::time_constant $firstcut [dict get $fixed tt]]
    list [relative $tau [expr {1e9 * $rb * ($cc + $cg)}] 1e-9] [format %.2f $tau]
} -result {1 19.40}

test search-3.12 {the time constant follows Rb} -body {
    set short [::rocsize::search::time_constant $firstcut [dict get $fixed tt]]
    set long [::rocsize::search::time_constant [dict replace $firstcut rb_l 5.0] [dict get $fixed tt]]
    relative [expr {$long / $short}] [expr {(-213.5 + 7375.95 * 5.0) / (-213.5 + 7375.95 * 2.5)}] 1e-9
} -result 1

# batches, limit and cache

test search-4.1 {the limit is a count of the candidates passed to evaluate} -body {
    set result [::rocsize::search::minimize [problem three {{x 0.1 10} {y 0.1 10} {z 0.1 10}} {x 5 y 5 z 5} limit 23]]
    set counts [lmap entry [dict get $result trace] {dict get $entry count}]
    list [dict get $result reason] [dict get $result evaluations] [llength [evaluated]] \
        [llength $counts] [lindex $counts 0] [lindex $counts end] [expr {$counts eq [lsort -integer -unique $counts]}]
} -result {limit 23 23 23 1 23 1}

test search-4.2 {a limit smaller than the opening simplex evaluates only up to it} -body {
    set result [::rocsize::search::minimize [problem three {{x 0.1 10} {y 0.1 10} {z 0.1 10}} {x 5 y 5 z 5} limit 2]]
    list [dict get $result reason] [dict get $result evaluations] [lmap batch $batches {llength $batch}]
} -result {limit 2 2}

test search-4.3 {the candidates of a step arrive in one call, reflection, expansion and contractions together} -body {
    set result [::rocsize::search::minimize [problem three {{x 0.1 10} {y 0.1 10} {z 0.1 10}} {x 5 y 5 z 5}]]
    set calls {}
    foreach entry [dict get $result trace] {
        dict lappend calls [dict get $entry batch] [dict get $entry role]
    }
    set steps {reflection expansion outside inside}
    set kinds {}
    dict for {batch roles} $calls {
        if {$batch == 1} {
            dict incr kinds [expr {$roles eq {start vertex vertex vertex} ? "opening" : "bad"}]
        } elseif {[lsort -unique $roles] eq "shrink"} {
            dict incr kinds [expr {[llength $roles] <= 3 ? "shrink" : "bad"}]
        } else {
            set order [lmap role $roles {lsearch $steps $role}]
            dict incr kinds [expr {-1 ni $order && $order eq [lsort -integer $order] ? "step" : "bad"}]
        }
    }
    set sizes [lmap batch $batches {llength $batch}]
    set traced [lmap {batch roles} $calls {llength $roles}]
    list [expr {$traced eq $sizes}] [dict exists $kinds bad] [expr {4 in $sizes}] \
        [expr {[tcl::mathfunc::max 0 {*}[lrange $sizes 1 end]] <= 4}] \
        [expr {[dict get $result evaluations] == [tcl::mathop::+ {*}$sizes]}]
} -result {1 0 1 1 1}

test search-4.4 {a legal point is evaluated once, however often it is proposed} -body {
    set raws {}
    set legalize {apply {point {
        lappend ::raws [dict get $point x]
        dict create x [expr {double(round([dict get $point x]))}]
    }}}
    set model {apply {point {dict create area [expr {abs([dict get $point x] - 7) + 1}] margins {}}}}
    set result [::rocsize::search::minimize [problem $model {{x 1 50}} {x 20} legalize $legalize]]
    set points [lmap candidate [evaluated] {dict get $candidate x}]
    list [expr {[llength [lsort -unique $points]] == [llength $points]}] \
        [expr {[llength $raws] > [llength $points]}] [dict get $result best point x] \
        [expr {[dict get $result evaluations] == [llength $points]}]
} -result {1 1 7.0 1}

test search-4.5 {the same problem twice gives the same trace} -body {
    set first [::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]]
    set again [::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]]
    expr {[dict get $first trace] eq [dict get $again trace] && [llength [dict get $first trace]] > 20}
} -result 1

test search-4.6 {progress writes one line per evaluation} -body {
    set path [file join [scratch search progress] progress.log]
    set channel [open $path w]
    set result [::rocsize::search::minimize [problem fragile {{x 0.1 10} {y 0.5 4}} {x 2 y 1} \
        progress $channel limit 30]]
    close $channel
    set lines [split [string trim [contents $path]] \n]
    list [llength $lines] [lindex $lines 0] \
        [llength [lsearch -all -regexp $lines {^search: \d+ (area [0-9.]+ worst -?[0-9.]+ \S+|error .+)$}]]
} -result {30 {search: 1 area 2.0 worst -0.5000 reach} 30}

test search-4.7 {a closed progress channel is named in the result and the search goes on} -body {
    set channel [open [file join [scratch search closed] progress.log] w]
    close $channel
    set result [::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1} \
        progress $channel limit 20]]
    list [dict get $result evaluations] [llength [dict get $result trouble]]
} -result {20 1}

# With x on even values the least of (x - 5)^2 + (y - 6)^2 + 1 is 2, at x = 4
# or 6, and the shrinks round back onto the simplex they started from.
test search-4.8 {a simplex that rounding holds still ends the search before the limit} -body {
    set even {apply {point {dict map {name value} $point {expr {double(max(2, 2 * round($value / 2.0)))}}}}}
    set model {apply {point {dict create area [expr {([dict get $point x] - 5) ** 2 + ([dict get $point y] - 6) ** 2 + 1}] margins {}}}}
    set result [::rocsize::search::minimize [problem $model {{x 2 40} {y 2 40}} {x 14 y 6} legalize $even]]
    list [dict get $result reason] [dict get $result best area] [expr {[dict get $result evaluations] < 300}]
} -result {stalled 2.0 1}

# least and greatest in both orders

test search-5.1 {the worst row is the least margin, whichever comes first} -body {
    lmap margins {{gain 0.2 op1db -0.1} {op1db -0.1 gain 0.2} {gain -0.3 op1db -0.1} {op1db -0.1 gain -0.3}} {
        set record [::rocsize::search::judge [dict create area 10 margins $margins] 100]
        list [dict get $record row] [dict get $record worst]
    }
} -result {{op1db -0.1} {op1db -0.1} {gain -0.3} {gain -0.3}}

test search-5.2 {the best is the least passing area whether area falls or rises with x} -body {
    set falling {apply {point {dict create area [expr {10.0 / [dict get $point x]}] margins {}}}}
    set rising {apply {point {dict create area [dict get $point x] margins {}}}}
    set down [::rocsize::search::minimize [problem $falling {{x 1 5}} {x 2}]]
    set up [::rocsize::search::minimize [problem $rising {{x 1 5}} {x 2}]]
    set second [::rocsize::search::minimize [problem $falling {{x 1 5}} {x 2} limit 2]]
    set first [::rocsize::search::minimize [problem $rising {{x 1 5}} {x 2} limit 2]]
    list [dict get $down best point x] [dict get $up best point x] \
        [dict get $second best count] [dict get $first best count]
} -result {5.0 1.0 2 1}

test search-5.3 {the vertices order by score, whichever comes first} -body {
    set a {u 1 point {x 1} record {score 3.0}}
    set b {u 2 point {x 2} record {score 2.0}}
    list [lmap vertex [::rocsize::search::order [list $a $b]] {dict get $vertex point x}] \
        [lmap vertex [::rocsize::search::order [list $b $a]] {dict get $vertex point x}]
} -result {{2 1} {2 1}}

test search-5.4 {the error names the least shortfall, whichever comes first} -body {
    set near {count 1 point {x 1} area 5 worst -0.1 row gain shortfall 0.1 score 110.0}
    set far {count 2 point {x 2} area 4 worst -0.4 row op1db shortfall 0.5 score 150.0}
    list [::rocsize::search::closest [list $near $far]] [::rocsize::search::closest [list $far $near]]
} -result [lrepeat 2 {best shortfall 0.1 (worst row gain at -0.1) at x 1}]

# garbled problems

test search-6.1 {a problem short of a key fails} -body {
    set good [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]
    lmap key {variables start step evaluate limit area_limit} {
        catch {::rocsize::search::minimize [dict remove $good $key]} message
        set message
    }
} -result {{search: the problem has no variables} {search: the problem has no start} {search: the problem has no step} {search: the problem has no evaluate} {search: the problem has no limit} {search: the problem has no area_limit}}

test search-6.2 {a start outside its bounds fails, above and below} -body {
    list [catch {::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 4.01}]} message] $message \
        [catch {::rocsize::search::minimize [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 0.09 y 1}]} message] $message
} -result {1 {search: the start of y (4.01) is outside its bounds 0.5 to 4} 1 {search: the start of x (0.09) is outside its bounds 0.1 to 10}}

test search-6.3 {a lower bound at or above its upper bound, or not positive, fails} -body {
    lmap variables {{{x 4 4} {y 0.5 4}} {{x 0.1 10} {y 5 4}} {{x 0 10} {y 0.5 4}}} {
        catch {::rocsize::search::minimize [problem {product 4.0} $variables {x 2 y 1}]} message
        set message
    }
} -result {{search: the lower bound of x is not below its upper bound: 4 4} {search: the lower bound of y is not below its upper bound: 5 4} {search: the lower bound of x must be positive on a log scale: 0}}

test search-6.4 {a garbled start, step, limit, variable or key fails} -body {
    set good [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]
    lmap change {
        {start {x 2}}
        {start {x 2 y 1 z 3}}
        {start {x 2 y one}}
        {step 0}
        {limit 0}
        {limit 2.5}
        {area_limit -1}
        {tolerance nan}
        {variables {{x 0.1 10} {x 0.5 4}}}
        {variables {{x 0.1} {y 0.5 4}}}
        {variables {}}
        {evaluate {}}
        {speed 3}
    } {
        catch {::rocsize::search::minimize [dict merge $good $change]} message
        set message
    }
} -result {{search: the start has no y} {search: the start holds z, which is not a variable} {search: the start of y is not a number: one} {search: step must be a positive number: 0} {search: limit must be a whole count of one or more: 0} {search: limit must be a whole count of one or more: 2.5} {search: area_limit must be a positive number: -1} {search: tolerance must be a positive number: nan} {search: variable x is given twice} {search: a variable is {name lower upper}, not {x 0.1}} {search: no variables} {search: evaluate is empty} {search: unknown problem key speed}}

test search-6.5 {evaluate giving the wrong count of answers fails} -body {
    set short {apply {candidates {lrange [lmap c $candidates {dict create area 1 margins {}}] 1 end}}}
    ::rocsize::search::minimize [dict replace [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}] evaluate $short]
} -returnCodes error -result {search: evaluate returned 2 answers for 3 candidates}

test search-6.6 {legalize moving a variable out of its bounds fails} -body {
    set wide {apply {point {dict create x [expr {2 * round([dict get $point x] / 2.0)}]}}}
    ::rocsize::search::minimize [problem {apply {point {dict create area 1 margins {}}}} {{x 2 41}} {x 41} legalize $wide]
} -returnCodes error -result {search: legalize put x at 42, outside its bounds 2 to 41}

test search-6.7 {a garbled, negative or fractional patience, and a garbled or negative spread or gain, fail} -body {
    set good [problem {product 4.0} {{x 0.1 10} {y 0.5 4}} {x 2 y 1}]
    lmap change {
        {patience many}
        {patience -1}
        {patience 2.5}
        {spread wide}
        {spread -0.1}
        {gain NaN}
        {gain -0.001}
    } {
        catch {::rocsize::search::minimize [dict merge $good $change]} message
        set message
    }
} -result {{search: patience must be a whole count of zero or more: many} {search: patience must be a whole count of zero or more: -1} {search: patience must be a whole count of zero or more: 2.5} {search: spread must be a number of zero or more: wide} {search: spread must be a number of zero or more: -0.1} {search: gain must be a number of zero or more: NaN} {search: gain must be a number of zero or more: -0.001}}

# convergence criterion

# one area everywhere, every candidate passing
set flat {apply {point {dict create area 5.0 margins {}}}}

# one area everywhere, every candidate failing
set blocked {apply {point {dict create area 5.0 margins {reach -1.0}}}}

# x on a 1/1024 grid, so that points met twice are equal and come from the cache
set snap {apply {point {dict create x [expr {round([dict get $point x] * 1024) / 1024.0}]}}}

# areas in the order of evaluation, whatever the point, the last one repeated
set areas {}

proc sequence {point} {
    set area [lindex $::areas 0]
    if {[llength $::areas] > 1} {
        set ::areas [lrange $::areas 1 end]
    }
    return [dict create area $area margins {}]
}

test search-7.1 {the criterion is off by default, and with patience 0 whatever the spread} -body {
    set variables {{x 0.1 10} {y 0.5 4}}
    set default [::rocsize::search::minimize [problem {product 4.0} $variables {x 2 y 1}]]
    set off [::rocsize::search::minimize [problem {product 4.0} $variables {x 2 y 1} patience 0 spread 10 gain 0.5]]
    list [dict get $default reason] [dict get $default evaluations] [dict get $default best count] \
        [dict get $default since_gain] [expr {[dict get $default spread] < 1e-4}] \
        [expr {[dict get $off trace] eq [dict get $default trace]}] [dict get $off reason]
} -result {converged 148 121 27 1 1 converged}

# On a flat area every step shrinks. The opening takes 2 evaluations, the
# first step 4 and each step after it 2, because its reflection and expansion
# land on the outside contraction and reflection of the step before. The
# start is the only gain, so the checks see 1, 5, 7, 9 evaluations since it.
test search-7.2 {patience reached exactly ends the search, one evaluation short does not} -body {
    lmap patience {5 6} {
        set result [::rocsize::search::minimize [problem $flat {{x 1 100}} {x 8} legalize $snap \
            patience $patience spread 1.0]]
        list [dict get $result reason] [dict get $result evaluations] [dict get $result since_gain]
    }
} -result {{criterion 6 5} {criterion 8 7}}

# The opening simplex spans log(9.2949 / 8) = 0.15003, and the next one half of it.
test search-7.3 {a simplex just under the spread ends the search, one at or just over it does not} -body {
    set ends {}
    foreach spread {0.1501 0.15} {
        set result [::rocsize::search::minimize [problem $flat {{x 1 100}} {x 8} legalize $snap \
            patience 1 spread $spread]]
        lappend ends [dict get $result evaluations]
    }
    set opening [dict get [::rocsize::search::minimize [problem $flat {{x 1 100}} {x 8} legalize $snap \
        patience 1 spread 0.1501]] spread]
    set equal [::rocsize::search::minimize [problem $flat {{x 1 100}} {x 8} legalize $snap \
        patience 1 spread $opening]]
    list {*}$ends [format %.5f $opening] [dict get $equal evaluations] [dict get $equal reason]
} -result {2 6 0.15003 6 criterion}

# A gain of 0.25 from 100 needs an area under 75, and the search ends on its
# limit of 10, so since_gain is 9 from the start or 8 from the second candidate.
test search-7.4 {a fall just past the gain threshold is a gain, one at it or just short is not} -body {
    lmap second {75.1 75.0 74.9} {
        set areas [list 100.0 $second 200.0]
        set result [::rocsize::search::minimize [problem sequence {{x 1 100}} {x 8} \
            area_limit 1000 limit 10 gain 0.25]]
        list [dict get $result reason] [dict get $result best area] [dict get $result since_gain]
    }
} -result {{limit 75.1 9} {limit 75.0 9} {limit 74.9 8}}

test search-7.5 {falls that each miss the gain threshold are a gain once they add up past it} -body {
    lmap falls {{100.0 90.0 200.0} {100.0 90.0 80.0 200.0}} {
        set areas $falls
        set result [::rocsize::search::minimize [problem sequence {{x 1 100}} {x 8} \
            area_limit 1000 limit 10 gain 0.15]]
        list [dict get $result best area] [dict get $result since_gain]
    }
} -result {{90.0 9} {80.0 7}}

test search-7.6 {with no pass yet, patience counts from the first evaluation} -body {
    lmap patience {6 7} {
        catch {::rocsize::search::minimize [problem $blocked {{x 1 100}} {x 8} legalize $snap \
            patience $patience spread 1.0]} message
        lindex [split $message \;] 0
    }
} -result {{search: no candidate met every row in 6 evaluations} {search: no candidate met every row in 8 evaluations}}

cleanupTests
