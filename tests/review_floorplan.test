source [file join [file dirname [file normalize [info script]]] support.tcl]

set design [::rocsize::sizing::load [file join $root tests cases handcut.sizing.tcl]]
# The second run's start predates the per-side gate bias, so it takes the
# hand cut's references.
set second [::rocsize::sizing::check [dict merge \
    [::rocsize::sizing::parse [file join $root reports size_second_start.sizing.tcl]] \
    [dict filter $design key bsw_* rbsw_l cbp_*]]]

proc review_caps {args} {
    return [dict merge {cc_w 20.93 cc_l 20.93 cin_w 14.5 cin_l 14.5 cs_w 30.0} $args]
}

proc review_plate {sizing width length} {
    return [expr {([dict get $sizing $width] + 0.15) * ([dict get $sizing $length] + 0.15)}]
}

proc review_row_end {sizing} {
    return [expr {0.8 + [dict get $sizing cc_w] + 1.6 + [dict get $sizing cin_w]}]
}

proc review_square {side args} {
    return [review_caps cc_w $side cc_l $side {*}$args]
}

# fill_row

# the row rule moves its own output, 23.12 um high to 23.13 um
test review-fill-1.1 {the row rule leaves a filled row as it is} -body {
    set filled [::rocsize::sizing::fill_row [review_caps]]
    expr {[::rocsize::sizing::fill_row $filled] eq $filled ? "same" : [::rocsize::sizing::fill_row $filled]}
} -result same

# rounding to 1 nm before the ceiling loses a sliver of the coupling cap
test review-fill-1.2 {a 5.39 um coupling square beside a 20.6 um bank keeps its capacitance} -body {
    set given [review_square 5.39 cin_w 15.0 cin_l 15.0 cs_w 20.6]
    set shaped [::rocsize::sizing::fill_row $given]
    expr {[review_plate $shaped cc_w cc_l] >= [review_plate $given cc_w cc_l]}
} -result 1

# a width held at 2 um leaves the other cap as wide as before, past the bank
test review-fill-1.3 {a 3 um coupling square ends the row within 20 nm of the bank} -body {
    set shaped [::rocsize::sizing::fill_row [review_square 3.0 cin_w 15.0 cin_l 15.0]]
    set end [review_row_end $shaped]
    expr {$end >= 30.42 && $end <= 30.44 ? "ok" : "row ends at $end, bank at 30.42: $shaped"}
} -result ok

# the height's ceiling shrinks both widths, up to 60 nm short of the bank
# Listed miss: the row ends 10 nm short, which costs no area.
test review-fill-1.4 {a 2.92 um coupling square beside a 10 um input square reaches the bank} -constraints knownMiss -body {
    set shaped [::rocsize::sizing::fill_row [review_square 2.92 cin_w 10.0 cin_l 10.0]]
    set end [review_row_end $shaped]
    expr {$end >= 30.42 && $end <= 30.44 ? "ok" : "row ends at $end, bank at 30.42: $shaped"}
} -result ok

# start of the search

# evaluate::size with the device bench and the search stubbed out, so that
# the best point is the legalized start and no ngspice runs
proc review_start {start} {
    rename ::rocsize::firstcut::measure_all ::rocsize::firstcut::review_measure_all
    rename ::rocsize::search::minimize ::rocsize::search::review_minimize
    proc ::rocsize::firstcut::measure_all {args} {
        return {}
    }
    proc ::rocsize::search::minimize {problem} {
        set point [{*}[dict get $problem legalize] [dict get $problem start]]
        return [dict create best [dict create point $point area 1.0]]
    }
    try {
        set folder [file join $::root build review start]
        file delete -force $folder
        set result [::rocsize::evaluate::size $start $folder 1]
    } finally {
        rename ::rocsize::firstcut::measure_all {}
        rename ::rocsize::search::minimize {}
        rename ::rocsize::firstcut::review_measure_all ::rocsize::firstcut::measure_all
        rename ::rocsize::search::review_minimize ::rocsize::search::minimize
    }
    return [dict filter [dict get $result best point] key cc_* cin_*]
}

# Listed misses: the search holds the RF short at the least side that meets
# its rule, so a winner drawn on a larger bank (30 um here) starts on the
# least bank, 29.19 um, and its filled caps move with the bank.
# the square of a filled cap rounds to 10 nm, and the row rule drifts on it
test review-start-2.1 {a search started from a filled winner starts on that drawing} -constraints knownMiss -body {
    set winner [::rocsize::sizing::fill_row $second]
    set drawn [review_start $winner]
    expr {$drawn eq [dict filter $winner key cc_* cin_*] ? "same" : $drawn}
} -result same

# a coupling cap held at 2 um wide comes back as a 4.1 um square
test review-start-2.2 {a search started from a winner with a narrow coupling cap starts on it} -constraints knownMiss -body {
    set winner [::rocsize::sizing::fill_row [dict replace $design cc_w 3.0 cc_l 3.0]]
    set drawn [review_start $winner]
    expr {$drawn eq [dict filter $winner key cc_* cin_*] ? "same" : $drawn}
} -result same

# the same winners drawn on the least bank, as every searched winner now is
proc least_bank {sizing} {
    set point [dict create]
    foreach variable $::rocsize::evaluate::variables {
        dict set point [lindex $variable 0] [dict get $sizing [lindex $variable 0]]
    }
    set legal [::rocsize::evaluate::legalize $sizing $point]
    return [dict merge $sizing [dict filter $legal key cs_*]]
}

# Listed misses: on the 29.19 um bank the round trip through the square
# still moves Cc and Cin by 10 nm (18.41 x 23.8 um comes back 18.4 x 23.81 um).
test review-start-2.1a {a search started from a filled winner on the least bank starts on that drawing} -constraints knownMiss -body {
    set winner [::rocsize::sizing::fill_row [least_bank $second]]
    set drawn [review_start $winner]
    expr {$drawn eq [dict filter $winner key cc_* cin_*] ? "same" : $drawn}
} -result same

test review-start-2.2a {a winner with a narrow coupling cap on the least bank starts on it} -constraints knownMiss -body {
    set winner [::rocsize::sizing::fill_row [least_bank [dict replace $design cc_w 3.0 cc_l 3.0]]]
    set drawn [review_start $winner]
    expr {$drawn eq [dict filter $winner key cc_* cin_*] ? "same" : $drawn}
} -result same

# layout

# every drawing below in one magic run under build/review, with its DRC
# errors and, where asked, the ports of the extracted cell and whether G1
# reaches the top plate of its coupling cap
proc review_drawings {} {
    global root design
    set committed [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    if {[info exists ::review_output]} {
        return $::review_output
    }
    set cases [list \
        narrow_1_5 [dict replace $design sw_w 1.5] 0 \
        narrow_2_2 [dict replace $design sw_w 2.2] 0 \
        narrow_2_0 [dict replace $design sw_w 2.0] 1 \
        narrow_1_6 [dict replace $design sw_w 1.6] 1 \
        coupling_2_4 [dict replace $design cc_w 2.4 cc_l 2.4] 0 \
        coupling_4_0 [::rocsize::sizing::fill_row [dict replace $design cc_w 4.0 cc_l 4.0]] 0 \
        input_8_0 [::rocsize::sizing::fill_row [dict replace $design cc_w 25.0 cc_l 25.0 cin_w 8.0 cin_l 8.0]] 0 \
        wide_28_5 [dict replace $committed sw_w 28.5] 1 \
        wide_30 [dict replace $committed sw_w 30.0] 1]
    set ::review_output [review_draw drawings $cases]
    return $::review_output
}

# Draw each case in one magic session in build/review/folder. A case whose
# drawing stops in an error prints a build line and the session goes on.
proc review_draw {name cases} {
    global root env
    set folder [file join $root build review $name]
    file delete -force $folder
    file mkdir $folder
    set script [file join $folder drawings.tcl]
    set channel [open $script w]
    puts $channel "lappend auto_path [list [file join $root lib]]"
    puts $channel "package require rocsize"
    puts $channel "source [list [file join $root lib rocsize layout.tcl]]"
    puts $channel "cd [list $folder]"
    puts $channel [string map [list @CASES@ [list $cases]] {
        if {[catch {
            foreach {name sizing extract} @CASES@ {
                if {[catch {::rocsize::layout::draw $sizing $name} message]} {
                    puts "case $name build [string map {\n { }} $message]"
                    continue
                }
                select top cell
                drc euclidean on
                drc style drc(full)
                drc check
                drc catchup
                puts "case $name errors [drc list count total]"
                if {$extract} {
                    extract all
                    ext2spice lvs
                    ext2spice -o $name.spice
                    set file [open $name.spice r]
                    set text [read $file]
                    close $file
                    regexp -line "^\\.subckt $name (.*)$" $text - ports
                    puts "case $name ports [lsort $ports]"
                    puts "case $name coupled [regexp -line {^X\S* G1 BUF_N \S*cap_mim} $text]"
                }
            }
        } message]} {
            puts "review: $message"
            exit 1
        }
        quit -noprompt
    }]
    close $channel
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null 2>@1} output]} {
        error "magic failed: $output"
    }
    return $output
}

proc review_case {name field} {
    if {![regexp -line "^case $name $field (.*)$" [review_drawings] - value]} {
        error "no $field line for $name"
    }
    return $value
}

# the IF stack's second metal is kept from the third metal at x = 0 only,
# not from the 0.4 um VSS wire there, and at 2.2 um a first-metal space in
# the shared bias reference failed until each side had its own
foreach {width name} {1.5 narrow_1_5 2.2 narrow_2_2} {
    test review-layout-3.$name "switch fingers of $width um draw without a DRC error" -body {
        review_case $name errors
    } -result 0
}

# the same second metal abuts the VSS wire and shorts both IF ports to it
foreach {width name} {2.0 narrow_2_0 1.6 narrow_1_6} {
    test review-layout-4.$name "switch fingers of $width um keep IF_P and IF_N as ports of their own" -body {
        review_case $name ports
    } -result {IF_N IF_P LO_N LO_P RF VDD VSS}
}

# the gate stack's move puts the switch bias resistor on the buffer's
# Listed miss: with 0.5 um reference fingers (commit 5540917) this drawing
# of the hand cut has two met1.2 spacing errors near x = -5.8 um,
# y = -43.7 um, at the lower end of the first pieces of Rbs1 in the bias
# resistor field.
test review-layout-5.1 {a 2.4 um coupling square, clean before the change, draws without a DRC error} -constraints knownMiss -body {
    review_case coupling_2_4 errors
} -result 0

# the row rule draws a 4 um coupling square 2 um wide
test review-layout-5.2 {the search's 4 um coupling square, drawn to the row, has no DRC error} -body {
    review_case coupling_4_0 errors
} -result 0

# the row rule draws an 8 um input square 2.55 um wide, and the LO drop
# placed 3.3 um in from its outer edge lands beside the coupling cap
test review-layout-5.3 {an 8 um input square beside a 25 um coupling square, drawn to the row, has no DRC error} -body {
    review_case input_8_0 errors
} -result 0

# Listed misses: the gate stack, kept outside the IF_P bus that rises to
# the channel over its whole width, lands past the edge of Cc from about
# 29 um of finger on a 14.01 um Cc, and already at 28.5 um on the committed
# 13.79 um Cc, and G1 loses its coupling cap. The cause lies in the switch
# wiring, not in the bias references.
foreach {width name constraints} {28.5 wide_28_5 knownMiss 30 wide_30 knownMiss} {
    test review-layout-7.$name "switch fingers of $width um keep G1 on its coupling cap" -constraints $constraints -body {
        review_case $name coupled
    } -result 1
}

# drawable widths

# The search's bounds on a fixed list: every 0.1 um from the least finger
# up to 3 um, then every 0.5 um up to its 10 um bound.
proc drawable_widths {} {
    set widths {}
    for {set step 0} {$step <= 25} {incr step} {
        lappend widths [format %.2f [expr {0.42 + 0.1 * $step}]]
    }
    for {set step 0} {$step <= 14} {incr step} {
        lappend widths [format %.1f [expr {3.0 + 0.5 * $step}]]
    }
    return $widths
}

proc drawable_name {key width} {
    return [string map {. _} ${key}_$width]
}

# the committed sizing with one finger width changed, all in one magic run
proc drawable_drawings {} {
    global root
    if {[info exists ::drawable_output]} {
        return $::drawable_output
    }
    set committed [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    set cases {}
    foreach key {sw_w buf_w} {
        foreach width [drawable_widths] {
            lappend cases [drawable_name $key $width] [dict replace $committed $key $width] 0
        }
        lappend cases [drawable_name $key 1.11] [dict replace $committed $key 1.11] 0
    }
    set ::drawable_output [review_draw drawable $cases]
    return $::drawable_output
}

proc drawable_outcome {name {output ""}} {
    if {$output eq ""} {
        set output [drawable_drawings]
    }
    if {[regexp -line "^case $name build (.*)$" $output - message]} {
        return "build: $message"
    }
    if {![regexp -line "^case $name errors (\\d+)$" $output - count]} {
        error "no DRC count for $name"
    }
    return "$count DRC errors"
}

# The list takes about six minutes on one core, so it runs under the
# drawable constraint, which make drawable sets and make test does not.
# Listed misses: fingers under 1.12 um leave no room for three buses of a
# via's width at the plain second-metal space, so the pair stops the build.
# The search's lower bound for both widths is 1.12 um.
foreach key {sw_w buf_w} {
    foreach width [drawable_widths] {
        set constraints [expr {$width < 1.12 ? "drawable knownMiss" : "drawable"}]
        set name [drawable_name $key $width]
        test review-drawable-8.$name "the committed sizing with $key = $width um draws without a DRC error" \
            -constraints $constraints -body {
            drawable_outcome $name
        } -result {0 DRC errors}
    }
}

# the search's own lower bound, and 10 nm under it
foreach key {sw_w buf_w} {
    test review-drawable-8.${key}_bound "the search's lower bound on $key is the least width of the list that draws clean" -constraints drawable -body {
        set bound [lindex [lsearch -inline -index 0 $::rocsize::evaluate::variables $key] 1]
        set least {}
        foreach width [drawable_widths] {
            if {[drawable_outcome [drawable_name $key $width]] eq "0 DRC errors"} {
                set least $width
                break
            }
        }
        expr {$least == $bound ? "same" : "bound $bound, least clean $least"}
    } -result same

    test review-drawable-8.${key}_1_11 "$key = 1.11 um stops the build" -constraints drawable -body {
        drawable_outcome [drawable_name $key 1.11]
    } -result {build: layout: finger width 1.11 is too small for 3 buses}
}

test review-drawable-9.1 {the list runs from the least finger to the search's upper bound} -body {
    set widths [drawable_widths]
    list [llength $widths] [lindex $widths 0] [lindex $widths 25] [lindex $widths 26] [lindex $widths end]
} -result {41 0.42 2.92 3.0 10.0}

test review-drawable-9.2 {a case missing from the drawings fails} -body {
    drawable_outcome sw_w_1_12 "case buf_w_1_12 errors 0\n"
} -returnCodes error -result {no DRC count for sw_w_1_12}

test review-drawable-9.3 {a garbled DRC count fails} -body {
    drawable_outcome sw_w_1_12 "case sw_w_1_12 errors many\n"
} -returnCodes error -result {no DRC count for sw_w_1_12}

test review-drawable-9.4 {a drawing that stops in an error reports it} -body {
    drawable_outcome sw_w_1_02 "case sw_w_1_02 build layout: finger width 1.02 is too small for 3 buses\n"
} -result {build: layout: finger width 1.02 is too small for 3 buses}

test review-drawable-9.5 {one DRC error is seen} -body {
    drawable_outcome sw_w_1_12 "case sw_w_1_12 errors 1\n"
} -result {1 DRC errors}

# floorplan report and project files

# four 20.6 um units a side meet the RF-short rule with less plate than the bound
# Listed miss: the bound is the rule's capacitance over 2 fF/um2, without
# the plates' edge term.
test review-floorplan-6.1 {the RF-short bound is no more than the plates of a short that meets the rule} -constraints knownMiss -body {
    set sizing [::rocsize::sizing::check [dict replace $design cs_n 4 cs_w 20.6 cs_l 20.6]]
    set plates [expr {2 * 4 * 20.6 * 20.6}]
    expr {[::rocsize::floorplan::bound] <= $plates ? "ok" : "bound [::rocsize::floorplan::bound], plates $plates"}
} -result ok

# the report is written by the layout rule, which does not list its module
test review-floorplan-6.2 {the layout rule rebuilds on a change to the floorplan module} -body {
    regexp -line {^build/gds/mixer\.gds:.*\mlib/rocsize/floorplan\.tcl\M} [contents [file join $root Makefile]]
} -result 1

# the pending list still calls both planted faults not planted
test review-floorplan-6.3 {neither fault planted by the change is pending as not planted} -body {
    set pending [contents [file join $root signoff pending]]
    set stale {}
    foreach name {halve_switch_width short_lo} {
        if {[regexp -line "^\\S+:fault:$name\\s+not planted" $pending]} {
            lappend stale $name
        }
    }
    set stale
} -result {}

cleanupTests
