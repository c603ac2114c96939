namespace eval ::rocsize::layout {
    namespace export draw switch_device

    # magic internal units per um
    variable scale 200

    # placement of local coordinates: global = origin + matrix * local
    variable frame {0 0 1 0 0 1}

    # finger row
    variable contact 0.17
    variable contact_gate 0.145
    variable gate_extension 0.13
    variable bar_gap 0.34
    variable bar_height 0.27
    variable ring_width 0.29
    variable ring_gap 0.3

    # drawn parts for the floorplan report: kind and global box in um
    variable parts {}
}

proc ::rocsize::layout::part {kind x0 y0 x1 y1} {
    variable parts
    lassign [place $x0 $y0] ax ay
    lassign [place $x1 $y1] bx by
    lappend parts [list $kind [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]]
}

proc ::rocsize::layout::unit {value} {
    variable scale
    return [expr {round($value * $scale)}]
}

proc ::rocsize::layout::place {x y} {
    variable frame
    lassign $frame x0 y0 a b c d
    return [list [expr {$x0 + $a * $x + $b * $y}] [expr {$y0 + $c * $x + $d * $y}]]
}

proc ::rocsize::layout::rect {type x0 y0 x1 y1} {
    lassign [place $x0 $y0] ax ay
    lassign [place $x1 $y1] bx by
    set left [unit [expr {min($ax, $bx)}]]
    set right [unit [expr {max($ax, $bx)}]]
    set bottom [unit [expr {min($ay, $by)}]]
    set top [unit [expr {max($ay, $by)}]]
    if {$left == $right || $bottom == $top} return
    box values $left $bottom $right $top
    paint $type
}

proc ::rocsize::layout::label {name type x y} {
    lassign [place $x $y] gx gy
    set gx [unit $gx]
    set gy [unit $gy]
    box values $gx $gy $gx $gy
    magic::label $name center $type
}

# Run body with local coordinates moved to x y and turned by one of the
# orientations below; frames nest.
proc ::rocsize::layout::within {x y orientation body} {
    variable frame
    set saved $frame
    lassign [place $x $y] x0 y0
    lassign $frame - - a b c d
    switch -- $orientation {
        north {set m {1 0 0 1}}
        flip {set m {-1 0 0 1}}
        down {set m {1 0 0 -1}}
        rows {set m {0 -1 -1 0}}
        default {error "layout: unknown orientation $orientation"}
    }
    lassign $m p q r s
    set frame [list $x0 $y0 [expr {$a * $p + $b * $r}] [expr {$a * $q + $b * $s}] \
        [expr {$c * $p + $d * $r}] [expr {$c * $q + $d * $s}]]
    set code [catch {uplevel 1 $body} result options]
    set frame $saved
    return -options $options $result
}

# One row of gates on one diffusion, gate i between strips i and i + 1.
# A gate on the net of a strip beside it is tied to that strip over a poly
# pad; the others join a bar above the row (nets in top) or below it.
proc ::rocsize::layout::fingers {nets gates width length top} {
    variable contact
    variable contact_gate
    variable gate_extension
    variable bar_gap
    variable bar_height
    set pitch [expr {$length + 2 * $contact_gate}]
    set half [expr {$contact / 2.0}]
    set count [llength $gates]
    if {[llength $nets] != $count + 1} {
        error "layout: [llength $nets] strips for $count gates"
    }
    set last [expr {$count * $pitch}]
    rect ndiff [expr {-$contact_gate}] 0 [expr {$last + $contact_gate}] $width

    # strips
    for {set k 0} {$k <= $count} {incr k} {
        set c [expr {$k * $pitch}]
        rect ndc [expr {$c - $half}] 0.06 [expr {$c + $half}] [expr {$width - 0.06}]
        rect li [expr {$c - $half}] -0.02 [expr {$c + $half}] [expr {$width + 0.02}]
        rect mcon [expr {$c - $half}] 0.06 [expr {$c + $half}] [expr {$width - 0.06}]
        rect m1 [expr {$c - 0.115}] 0 [expr {$c + 0.115}] $width
    }

    # gates
    set up [expr {$width + $bar_gap}]
    set down [expr {-$bar_gap}]
    set spans [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set x0 [expr {$i * $pitch + $contact_gate}]
        set x1 [expr {$x0 + $length}]
        set net [lindex $gates $i]
        set y0 [expr {-$gate_extension}]
        set y1 [expr {$width + $gate_extension}]
        set tie [lsearch -exact [lrange $nets $i [expr {$i + 1}]] $net]
        set other [expr {$tie ? $i + 1 : $i - 1}]
        set neighbour [lindex $gates $other]
        if {$tie >= 0 && $neighbour ni [list "" $net]
                && [lsearch -exact [lrange $nets $other [expr {$other + 1}]] $neighbour] >= 0} {

            # A pad above would reach into the next gate, itself tied above
            # on another net, so this one ties below the row.
            set c [expr {($i + $tie) * $pitch}]
            set y0 [expr {$down - $bar_height}]
            rect poly [expr {min($c - 0.165, $x0)}] $y0 [expr {max($c + 0.165, $x1)}] $down
            rect pc [expr {$c - $half}] [expr {$down - 0.22}] [expr {$c + $half}] [expr {$down - 0.05}]
            rect li [expr {$c - $half}] [expr {$down - 0.3}] [expr {$c + $half}] -0.02
        } elseif {$tie >= 0} {
            set c [expr {($i + $tie) * $pitch}]
            set y1 [expr {$up + $bar_height}]
            rect poly [expr {min($c - 0.165, $x0)}] $up [expr {max($c + 0.165, $x1)}] $y1
            rect pc [expr {$c - $half}] [expr {$up + 0.05}] [expr {$c + $half}] [expr {$up + 0.22}]
            rect li [expr {$c - $half}] [expr {$width + 0.02}] [expr {$c + $half}] [expr {$up + 0.3}]
        } elseif {$net in $top} {
            set y1 $up
            dict lappend spans top $x0 $x1
        } else {
            set y0 $down
            dict lappend spans bottom $x0 $x1
        }
        rect poly $x0 $y0 $x1 $y1
    }

    # bars
    set bars [dict create]
    dict for {side xs} $spans {
        set x0 [tcl::mathfunc::min {*}$xs]
        set x1 [tcl::mathfunc::max {*}$xs]
        if {$x1 - $x0 < 0.33} {
            set middle [expr {($x0 + $x1) / 2.0}]
            set x0 [expr {$middle - 0.165}]
            set x1 [expr {$middle + 0.165}]
        }
        if {$side eq "top"} {
            set y0 $up
        } else {
            set y0 [expr {$down - $bar_height}]
        }
        set y1 [expr {$y0 + $bar_height}]
        rect poly $x0 $y0 $x1 $y1
        rect pc [expr {$x0 + 0.08}] [expr {$y0 + 0.05}] [expr {$x1 - 0.08}] [expr {$y1 - 0.05}]
        rect li $x0 [expr {$y0 + 0.05}] $x1 [expr {$y1 - 0.05}]
        rect mcon [expr {$x0 + 0.08}] [expr {$y0 + 0.05}] [expr {$x1 - 0.08}] [expr {$y1 - 0.05}]
        rect m1 [expr {$x0 + 0.02}] [expr {$y0 - 0.01}] [expr {$x1 - 0.02}] [expr {$y1 + 0.01}]
        dict set bars $side [list $x0 [expr {$y0 - 0.01}] $x1 [expr {$y1 + 0.01}]]
    }
    return [dict create pitch $pitch count $count bars $bars \
        left [expr {-$contact_gate}] right [expr {$last + $contact_gate}] \
        bottom [expr {$down - $bar_height}] top [expr {$up + $bar_height}]]
}

# Finger row with second-metal buses across it, one per net in buses from
# the bottom strip edge up; each strip drops a via on its own bus.
proc ::rocsize::layout::pair {nets gates width length top buses} {
    set row [fingers $nets $gates $width $length $top]
    set pitch [dict get $row pitch]
    set count [llength $buses]

    # Buses keep the wide-metal space of 0.28 um, since they pass 3 um wide
    # on wide fingers. Where that leaves a bus narrower than a via, they
    # close to the plain 0.14 um, as none can then be wide.
    set space 0.28
    set size [expr {($width - 0.06 - ($count - 1) * $space) / $count}]
    if {$size < 0.26} {
        set space 0.14
        set size [expr {($width - 0.06 - ($count - 1) * $space) / $count}]
    }
    if {$size < 0.26} {
        error "layout: finger width $width is too small for $count buses"
    }
    set x1 [expr {$count == 0 ? 0 : [dict get $row count] * $pitch}]
    set y 0.03
    set spans [dict create]
    foreach net $buses {
        set y0 $y
        set y1 [expr {$y + $size}]
        rect m2 -0.19 $y0 [expr {[dict get $row count] * $pitch + 0.19}] $y1
        for {set k 0} {$k < [llength $nets]} {incr k} {
            if {[lindex $nets $k] ne $net} continue
            set c [expr {$k * $pitch}]
            rect m1 [expr {$c - 0.13}] [expr {$y0 - 0.03}] [expr {$c + 0.13}] [expr {$y1 + 0.03}]
            rect via1 [expr {$c - 0.13}] $y0 [expr {$c + 0.13}] $y1
        }
        dict set spans $net [list $y0 $y1]
        set y [expr {$y1 + $space}]
    }
    dict set row buses $spans
    return $row
}

# Closed p+ tap ring on the substrate around the box x0 y0 x1 y1, in first
# local interconnect; the caller takes it to VSS.
proc ::rocsize::layout::tap_ring {x0 y0 x1 y1} {
    variable ring_width
    set w $ring_width
    set a [expr {$x0 - $w}]
    set b [expr {$y0 - $w}]
    set c [expr {$x1 + $w}]
    set d [expr {$y1 + $w}]
    foreach type {psd li} {
        rect $type $a $b $c $y0
        rect $type $a $y1 $c $d
        rect $type $a $y0 $x0 $y1
        rect $type $x1 $y0 $c $y1
    }
    set m [expr {($w - 0.17) / 2.0}]
    rect psc [expr {$a + 0.12}] [expr {$b + $m}] [expr {$c - 0.12}] [expr {$y0 - $m}]
    rect psc [expr {$a + 0.12}] [expr {$y1 + $m}] [expr {$c - 0.12}] [expr {$d - $m}]
    rect psc [expr {$a + $m}] [expr {$y0 + 0.11}] [expr {$x0 - $m}] [expr {$y1 - 0.11}]
    rect psc [expr {$x1 + $m}] [expr {$y0 + 0.11}] [expr {$c - $m}] [expr {$y1 - 0.11}]
    return [list $a $b $c $d]
}

# Ring around a finger row, tying the outer strips named in ends to it.
proc ::rocsize::layout::row_ring {row width {ends {left right}}} {
    variable ring_gap
    set x0 [expr {[dict get $row left] - $ring_gap}]
    set x1 [expr {[dict get $row right] + $ring_gap}]
    set y0 [expr {[dict get $row bottom] - $ring_gap}]
    set y1 [expr {[dict get $row top] + $ring_gap}]
    set outer [tap_ring $x0 $y0 $x1 $y1]
    part device {*}$outer
    set end [expr {[dict get $row count] * [dict get $row pitch]}]
    if {"left" in $ends} {
        rect li $x0 -0.02 0.085 [expr {$width + 0.02}]
    }
    if {"right" in $ends} {
        rect li [expr {$end - 0.085}] -0.02 $x1 [expr {$width + 0.02}]
    }
    return $outer
}

# Metal pads at x y from one layer up to another, with the cuts between.
# A width wider than one cut stretches the pads along x, and Magic fills
# each contact area with a row of cuts. They stay one cut high because the
# third metal must keep 1.34 um from an unrelated MIM plate.
proc ::rocsize::layout::stack {x y from to {width 0}} {
    set metals {li m1 m2 m3 m4}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set first [lsearch -exact $metals $from]
    set last [lsearch -exact $metals $to]
    set grow [expr {max(0.0, $width / 2.0 - 0.25)}]
    for {set k $first} {$k <= $last} {incr k} {
        set h [expr {[dict get {li 0.145 m1 0.2 m2 0.2 m3 0.25 m4 0.2} [lindex $metals $k]] + $grow}]
        set v [expr {$h - $grow}]
        rect [lindex $metals $k] [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
        if {$k < $last} {
            set v [expr {[lindex $cuts [expr {2 * $k + 1}]] / 2.0}]
            set h [expr {$v + $grow}]
            rect [lindex $cuts [expr {2 * $k}]] [expr {$x - $h}] [expr {$y - $v}] [expr {$x + $h}] [expr {$y + $v}]
        }
    }
}

# straight wire between two points, squared off half a width past each end
proc ::rocsize::layout::wire {layer x0 y0 x1 y1 {width 0.3}} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {min($y0, $y1) - $h}] \
        [expr {max($x0, $x1) + $h}] [expr {max($y0, $y1) + $h}]
}

# Resistor from the kit's generator, body upright and centred on x y.
# Returns the centres of its bottom and top contact heads.
proc ::rocsize::layout::resistor {kind length x y} {
    set name [magic::gencell_makecell sky130::sky130_fd_pr__$kind l $length guard 0]
    lassign [place $x $y] gx gy
    set gx [unit $gx]
    set gy [unit $gy]
    box values $gx $gy $gx $gy
    getcell $name child 0 0 parent $gx $gy
    variable scale
    variable parts
    lappend parts [list resistor {*}[lmap value [box values] {expr {$value / double($scale)}}]]
    set reach [expr {$length / 2.0 + 1.0}]
    return [list [expr {$y - $reach}] [expr {$y + $reach}]]
}

proc ::rocsize::layout::piece {length count} {
    variable scale
    return [expr {round($length / $count * $scale) / double($scale)}]
}

# MIM capacitor with its top plate on the fourth metal; the caller draws
# the bottom plate beyond the 0.14 um rim.
proc ::rocsize::layout::mim {x0 y0 x1 y1} {
    rect m3 [expr {$x0 - 0.14}] [expr {$y0 - 0.14}] [expr {$x1 + 0.14}] [expr {$y1 + 0.14}]
    rect mimcap $x0 $y0 $x1 $y1
    part mim $x0 $y0 $x1 $y1
    rect mimcc [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
    rect m4 [expr {$x0 + 0.195}] [expr {$y0 + 0.195}] [expr {$x1 - 0.195}] [expr {$y1 - 0.195}]
}

proc ::rocsize::layout::port {name layer x y} {
    label $name $layer $x $y
    magic::port make
}

# Gate nets of a pair in one diffusion: gates beside outer_a belong to
# device a, the rest to device b, and the two ends are dummies on VSS.
proc ::rocsize::layout::pair_nets {fingers outer_a common outer_b gate_a gate_b} {
    set strips [::rocsize::netlist::strips $fingers $outer_a $common $outer_b]
    set gates [list VSS]
    for {set i 0} {$i < [llength $strips] - 1} {incr i} {
        if {$outer_a in [lrange $strips $i [expr {$i + 1}]]} {
            lappend gates $gate_a
        } else {
            lappend gates $gate_b
        }
    }
    lappend gates VSS
    return [list [list VSS {*}$strips VSS] $gates]
}

# Pair drawn with its fingers across the page, gate a on the left, gate b
# on the right and the buses (named left to right) running up; top is the
# outer edge of its ring. Returns the global places of bars and buses.
proc ::rocsize::layout::pair_block {nets gates width length gate_a buses top ringproc} {
    set ox [expr {$width / 2.0}]
    set oy [expr {$top - 0.735}]
    within $ox $oy rows {
        set row [pair $nets $gates $width $length $gate_a [lreverse $buses]]
        $ringproc $row $width
    }
    set result [dict create]
    foreach {side key} {top a bottom b} {
        lassign [dict get $row bars $side] x0 y0 x1 y1
        dict set result $key [list [expr {$ox - $y1}] [expr {$oy - $x1}] [expr {$ox - $y0}] [expr {$oy - $x0}]]
    }
    set end [expr {[dict get $row count] * [dict get $row pitch]}]
    dict for {net span} [dict get $row buses] {
        lassign $span y0 y1
        dict set result bus $net [list [expr {$ox - $y1}] [expr {$oy - $end - 0.19}] [expr {$ox - $y0}] [expr {$oy + 0.19}]]
    }
    dict set result bottom [expr {$oy - [dict get $row right] - 0.59}]
    dict set result left [expr {$ox - $width - 1.2}]
    return $result
}

proc ::rocsize::layout::switch_ring {row width} {
    row_ring $row $width
}

proc ::rocsize::layout::buffer_ring {row width} {
    row_ring $row $width
}

# Diode-connected device with a ring of its own; strips alternate VSS and
# net from the left. x is the centre of the ring's left side and top is the
# ring's outer top edge.
proc ::rocsize::layout::diode_block {net fingers width length x top} {
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? $net : "VSS"}]
    }
    set gates [lrepeat $fingers $net]
    set pitch [expr {$length + 0.29}]
    set ox [expr {$x + 0.59}]
    set oy [expr {$top - $width - 1.2}]
    set drains {}
    within $ox $oy north {
        set row [fingers $nets $gates $width $length {}]
        set ends left
        if {[lindex $nets end] eq "VSS"} {
            lappend ends right
        }
        row_ring $row $width $ends
        for {set k 1} {$k < $fingers} {incr k} {
            set c [expr {$k * $pitch}]
            if {[lindex $nets $k] eq "VSS"} {
                rect m1 [expr {$c - 0.115}] -1.055 [expr {$c + 0.115}] 0
                stack $c -1.055 li m1
            }
        }
    }
    for {set k 1} {$k <= $fingers} {incr k 2} {
        lappend drains [expr {$ox + $k * $pitch}]
    }
    return [dict create drains $drains top [expr {$oy + $width}] bottom [expr {$oy - 1.2}] \
        middle [expr {$oy + $width / 2.0}]]
}

proc ::rocsize::layout::mirror {x0 y0 x1 y1} {
    return [list [expr {-$x1}] $y0 [expr {-$x0}] $y1]
}

# Draw the mixer into cell from a checked sizing. The RF-short bank sits
# below y = 0 and the coupling and input caps above a channel where the
# plates drop to the devices underneath; the layout is mirrored about x = 0.
# The blocks below pass their shared positions along in the dict at.
proc ::rocsize::layout::draw {sizing {cell mixer}} {
    ::rocsize::sizing::check $sizing
    variable parts {}
    load $cell
    cellname delete $cell
    load $cell
    units internal
    box values 0 0 0 0

    # channel levels
    set row1 3.3
    set at [dict create drop_low 0.27 island 1.65 gate_track 2.45 row1 $row1 \
        drop_high [expr {$row1 - 0.27}] inner 0.8]

    # caps and pairs
    set at [coupling_caps $sizing $at]
    set at [rf_short $sizing $at]
    set at [switch_pair $sizing $at]
    set at [buffer_pair $sizing $at]

    # channel and switch wiring
    channel_drops $at
    switch_wiring $at

    # bias
    set at [gate_bias $sizing $at]
    set at [bias_references $sizing $at]
    set at [bias_field $sizing $at]

    # buffer wiring, loads and LO terminations
    buffer_wiring $at
    set at [loads $sizing $at]
    lo_terminations $sizing $at

    ports $sizing $at
    labels $at
    return [dict create sw [dict get $at sw] buf [dict get $at buf] parts $parts]
}

# coupling caps, bypass caps and LO input caps, in that order outward
proc ::rocsize::layout::coupling_caps {sizing at} {
    dict with sizing {}
    dict with at {}
    set cc [list [expr {-$inner - $cc_w}] $row1 [expr {-$inner}] [expr {$row1 + $cc_l}]]
    set bypass_x1 [expr {-$inner - $cc_w - 1.6}]
    set bypass [list [expr {$bypass_x1 - $cbp_w}] $row1 $bypass_x1 [expr {$row1 + $cbp_l}]]
    set ci_x1 [expr {$bypass_x1 - $cbp_w - 1.6}]
    set ci [list [expr {$ci_x1 - $cin_w}] $row1 $ci_x1 [expr {$row1 + $cin_l}]]
    foreach box [list $cc $bypass $ci] {
        mim {*}$box
        mim {*}[mirror {*}$box]
    }
    return [dict replace $at ci_x1 $ci_x1 x_gb [expr {$ci_x1 - 0.7}] \
        x_lo [expr {$ci_x1 - $cin_w + 3.3}] x_vbp [expr {$bypass_x1 - 0.5}] x_ifp [expr {$bypass_x1 - 1.5}]]
}

# RF short bank with its shared bottom plate
proc ::rocsize::layout::rf_short {sizing at} {
    dict with sizing {}
    set bank_x0 [expr {-0.42 - $cs_w}]
    for {set k 0} {$k < $cs_n} {incr k} {
        set y1 [expr {-$k * ($cs_l + 0.84)}]
        set box [list $bank_x0 [expr {$y1 - $cs_l}] -0.42 $y1]
        mim {*}$box
        mim {*}[mirror {*}$box]
    }
    set bank_y0 [expr {-$cs_n * $cs_l - ($cs_n - 1) * 0.84}]
    rect m3 [expr {$bank_x0 - 0.14}] [expr {$bank_y0 - 0.14}] [expr {-$bank_x0 + 0.14}] 0.14
    set sheet [list [expr {$bank_x0 + 0.195}] [expr {$bank_y0 + 0.195}] -0.615 -0.195]
    rect m4 {*}$sheet
    rect m4 {*}[mirror {*}$sheet]
    return [dict replace $at bank_x0 $bank_x0 bank_y0 $bank_y0]
}

proc ::rocsize::layout::switch_pair {sizing at} {
    dict with sizing {}
    lassign [pair_nets $sw_nf IF_P RF IF_N G1 G2] nets gates
    set sw [pair_block $nets $gates $sw_w $sw_l G1 {IF_P RF IF_N} -1.2 switch_ring]
    set half [expr {$sw_w / 2.0}]
    lassign [dict get $sw bus IF_P] a - b -
    set x_if [expr {($a + $b) / 2.0}]

    # The IF stacks keep their second metal 0.14 um from the VSS wire at
    # x = 0, and so their third metal 0.3 um apart. A stack has pads at
    # least 0.4 um wide on second metal, so on buses closer in than that
    # allows it moves out to x_stack and the bus jogs to it.
    set x_stack [expr {min($x_if, -0.54)}]
    set if_width [expr {min(1.2, floor(200 * (-$x_stack - 0.29)) / 100.0)}]

    # The gate stack keeps its third metal 0.3 um from the IF stack's, so
    # that narrow fingers move it out beside the ring.
    set x_g1 [expr {min(-$half - 0.475, $x_stack - max($if_width / 2.0, 0.25) - 0.55)}]
    return [dict replace $at sw $sw half $half x_g1 $x_g1 \
        x_trunk [expr {-$half - 1.055}] x_rb [expr {min(-$half - 2.2, $x_g1 - 1.725)}] \
        x_if $x_if x_stack $x_stack if_width $if_width]
}

proc ::rocsize::layout::buffer_pair {sizing at} {
    dict with sizing {}
    dict with at {}
    lassign [pair_nets $buf_nf BUF_P VSS BUF_N GB_P GB_N] nets gates
    set count [expr {2 * $buf_nf + 2}]
    set height [expr {$count * ($buf_l + 0.29) + 1.76}]
    set buf_bottom [expr {$row1 + 0.3}]
    set buf [pair_block $nets $gates $buf_w $buf_l GB_P {BUF_N VSS BUF_P} \
        [expr {$buf_bottom + $height}] buffer_ring]
    lassign [dict get $buf bus BUF_N] a - b -
    set x_bn [expr {($a + $b) / 2.0}]
    set buf_half [expr {$buf_w / 2.0}]

    # Side wires leave the drain buses 0.4 um wide, so on a narrower bus
    # they start far enough out to keep their end off the VSS bus.
    set x_bn_wire [expr {min($x_bn, $b - 0.2)}]
    return [dict replace $at buf $buf buf_bottom $buf_bottom \
        buf_top [expr {$buf_bottom + $height}] x_bn $x_bn x_bn_wire $x_bn_wire \
        x_bnd [expr {min($x_bn, -$inner - 0.6)}] \
        x_vdd [expr {-max($half, $buf_half) - 3.0}]]
}

# plate drops and islands in the channel
proc ::rocsize::layout::channel_drops {at} {
    dict with at {}
    foreach s {1 -1} {
        foreach x [list [expr {$s * $x_bnd}] [expr {$s * $x_lo}]] {
            rect m3 [expr {$x - 0.2}] [expr {$row1 - 0.47}] [expr {$x + 0.2}] $row1
            stack $x $drop_high m2 m3
        }
        set x [expr {$s * $x_trunk}]
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.47
        stack $x $drop_low m2 m3
        foreach x [list [expr {$s * $x_g1}] [expr {$s * $x_gb}]] {
            stack $x $island m1 m4
            rect m4 [expr {$x - 0.2}] $island [expr {$x + 0.2}] [expr {$row1 + 0.6}]
        }

        # Bypass top plate down to second metal, which passes over Rb and
        # the gate wire to the side rail, and bottom plate onto the bank's
        # top plate of its side.
        set x [expr {$s * $x_vbp}]
        stack $x $island m2 m4
        rect m4 [expr {$x - 0.2}] $island [expr {$x + 0.2}] [expr {$row1 + 0.6}]
        set x [expr {$s * $x_ifp}]
        set land [expr {$s * max($x_ifp, $bank_x0 + 0.6)}]
        rect m3 [expr {$x - 0.2}] $island [expr {$x + 0.2}] $row1
        stack $x $island m3 m4
        wire m4 $x 0.7 $x $island 0.4
        wire m4 $x 0.7 $land 0.7 0.4
        wire m4 $land -0.4 $land 0.7 0.4
        set x [expr {$s * $x_stack}]
        stack $x $island m2 m4 $if_width
        rect m4 [expr {$x - $if_width / 2.0}] -0.6 [expr {$x + $if_width / 2.0}] $island
    }
    rect m3 -0.2 0 0.2 0.47
    stack 0 $drop_low m2 m3
}

# switch gates, drains and ring
proc ::rocsize::layout::switch_wiring {at} {
    dict with at {}
    foreach s {1 -1} key {a b} bus {IF_P IF_N} {
        lassign [dict get $sw $key] x0 y0 x1 y1
        rect m1 $x0 $y0 $x1 $island
        wire m1 [expr {($x0 + $x1) / 2.0}] $island [expr {$s * $x_g1}] $island 0.4
        lassign [dict get $sw bus $bus] x0 y0 x1 y1
        set reach [expr {$island + 0.2}]
        if {$x_stack != $x_if} {
            set size [expr {$x1 - $x0}]
            set y [expr {$y1 + $size}]
            rect m2 [expr {min($x0, $s * $x_stack - $size / 2.0)}] $y1 \
                [expr {max($x1, $s * $x_stack + $size / 2.0)}] $y
            set x0 [expr {$s * $x_stack - $size / 2.0}]
            set x1 [expr {$s * $x_stack + $size / 2.0}]
            set y1 $y
        }
        rect m2 $x0 $y1 $x1 $reach
        stack [expr {$s * $x_trunk}] -1.7 li m2
        wire m2 [expr {$s * $x_trunk}] $drop_low [expr {$s * $x_trunk}] -1.7 0.4
    }
}

# gate bias resistors of the switch and the buffer
proc ::rocsize::layout::gate_bias {sizing at} {
    dict with sizing {}
    dict with at {}
    foreach s {1 -1} {
        set x [expr {$s * $x_rb}]
        set y [expr {$island + 0.2 - $rb_l / 2.0 - 2.05}]
        lassign [resistor res_xhigh_po_0p35 $rb_l $x $y] rb_low
        wire m1 $x $island [expr {$s * $x_g1}] $island
    }
    foreach s {1 -1} {
        set x [expr {$s * $x_gb}]
        set y [expr {$island + 0.2 - $rbb_l / 2.0 - 2.05}]
        lassign [resistor res_xhigh_po_0p35 $rbb_l $x $y] rbb_low
    }
    return [dict replace $at rb_low $rb_low rbb_low $rbb_low]
}

# Gate bias reference pair under the switch pair, with the buffer mirror
# under it. Each side's bias rail joins Rb, the bypass top plate and the
# reference drains, and goes down to its feed resistor at x_vb.
proc ::rocsize::layout::bias_references {sizing at} {
    variable ring_width
    dict with sizing {}
    dict with at {}
    set rail_vb [expr {min([dict get $sw bottom] - 0.6, $rb_low)}]
    set pair [reference_pair $bsw_nf $bsw_w $sw_l $x_stack [expr {$rail_vb - 0.5}]]
    set x_vb [dict get $pair x_vb]
    lassign [dict get $pair ring] - ring_bottom - ring_top

    # side rails
    foreach s {1 -1} {
        set xs [list [expr {$s * $x_vbp}] [expr {$s * $x_rb}] [expr {-$s * $x_vb}]]
        wire m1 [tcl::mathfunc::min {*}$xs] $rail_vb [tcl::mathfunc::max {*}$xs] $rail_vb 0.4
        wire m1 [expr {$s * $x_rb}] $rb_low [expr {$s * $x_rb}] $rail_vb
        wire m2 [expr {$s * $x_vbp}] $island [expr {$s * $x_vbp}] $rail_vb 0.4
        stack [expr {$s * $x_vbp}] $rail_vb m1 m2
        stack [expr {-$s * $x_vb}] $rail_vb m1 m2
    }

    # IF buses down to the sources
    foreach s {1 -1} bus {IF_P IF_N} {
        lassign [dict get $sw bus $bus] x0 y0 x1 y1
        set x [expr {$s * $x_stack}]
        set size [expr {$x1 - $x0}]
        if {$x_stack != $x_if} {
            rect m2 [expr {min($x0, $x - $size / 2.0)}] [expr {$y0 - $size}] \
                [expr {max($x1, $x + $size / 2.0)}] $y0
            set y0 [expr {$y0 - $size / 2.0}]
        }
        wire m2 $x $y0 $x [dict get $pair source_low] [expr {min(0.4, $size)}]
    }

    # ring to the bank's VSS plate, or up to the switch ring below the bank
    set y [expr {$ring_top - $ring_width / 2.0}]
    if {$y - 0.25 > $bank_y0} {
        stack 0 $y li m3
    } else {
        rect li -0.145 $ring_top 0.145 [dict get $sw bottom]
    }

    # buffer mirror, its ring strapped to the pair's
    set rail_vbbuf [expr {$ring_bottom - 0.5}]
    foreach s {1 -1} {
        wire m1 [expr {$s * $x_gb}] $rbb_low [expr {$s * $x_gb}] $rail_vbbuf
    }
    wire m1 $x_gb $rail_vbbuf [expr {-$x_gb}] $rail_vbbuf
    set x [expr {-$ref_nf * ($buf_l + 0.29) / 2.0 - 0.59}]
    set block [diode_block VBBUF $ref_nf $ref_w $buf_l $x [expr {$rail_vbbuf - 0.5}]]
    foreach drain [dict get $block drains] {
        wire m1 $drain [dict get $block top] $drain $rail_vbbuf 0.23
    }
    rect li -0.145 [expr {$rail_vbbuf - 0.5}] 0.145 $ring_bottom

    # The VDD trunk runs the height of the cell on second metal, so it moves
    # out past the VB1 trunk and the bypass drop where it would meet them.
    set x_vdd [expr {min($x_vdd, -$x_vb - 0.9)}]
    if {abs($x_vdd - $x_vbp) < 0.8} {
        set x_vdd [expr {$x_vbp - 0.8}]
    }
    return [dict replace $at rail_vb $rail_vb x_vb $x_vb rail_vbbuf $rail_vbbuf \
        references_bottom [dict get $block bottom] x_vdd $x_vdd]
}

# Both references in one p+ ring, four rows of half a device each in the
# order of reference_rows, centred on x = 0 with the ring's outer top at top.
# Drains rise to a rail above each row and sources fall to one below it.
# The VB1 rows reach out to x = -x_vb and the VB2 rows to x_vb, where the
# side's second-metal trunk joins them, and the IF_P and IF_N rows reach the
# IF buses that come down at x_if and -x_if.
proc ::rocsize::layout::reference_pair {fingers width length x_if top} {
    variable contact_gate
    variable bar_gap
    variable bar_height
    variable ring_width
    variable ring_gap
    set pitch [expr {$length + 2 * $contact_gate}]
    set gates [expr {$fingers / 2 + 2}]
    set span [expr {$gates * $pitch}]
    set ox [expr {-$span / 2.0}]
    set pads [expr {$bar_gap + $bar_height}]
    set step [expr {$width + 1.5}]
    set rows [::rocsize::netlist::reference_rows]

    # ring
    set half [expr {$span / 2.0 + $contact_gate + $ring_gap}]
    set inner_top [expr {$top - $ring_width}]
    set first [expr {$inner_top - $ring_gap - $pads - $width}]
    set last [expr {$first - ([llength $rows] - 1) * $step}]
    set ring [tap_ring [expr {-$half}] [expr {$last - $pads - $ring_gap}] $half $inner_top]
    part device {*}$ring

    # VB trunks outside the ring and clear of the IF buses
    set x_vb [expr {max($half + $ring_width + 0.5, abs($x_if) + 0.75)}]

    set oy $first
    foreach side $rows {
        set drain VB$side
        set source [dict get {1 IF_P 2 IF_N} $side]
        set nets [::rocsize::netlist::reference_strips $fingers $drain $source]
        set gate_nets [list VSS {*}[lrepeat [expr {$fingers / 2}] $drain] VSS]
        within $ox $oy north {
            fingers $nets $gate_nets $width $length {}
        }
        rect li [expr {-$half}] [expr {$oy - 0.02}] [expr {$ox + 0.085}] [expr {$oy + $width + 0.02}]
        rect li [expr {$ox + $span - 0.085}] [expr {$oy - 0.02}] $half [expr {$oy + $width + 0.02}]

        # strips to the rails
        set high [expr {$oy + $width + 0.45}]
        set low [expr {$oy - 0.45}]
        set s [expr {$side == 1 ? 1 : -1}]
        set drains [list [expr {-$s * $x_vb}]]
        set sources [list [expr {$s * $x_if}]]
        for {set k 0} {$k < [llength $nets]} {incr k} {
            set x [expr {$ox + $k * $pitch}]
            if {[lindex $nets $k] eq $drain} {
                rect m1 [expr {$x - 0.115}] [expr {$oy + $width}] [expr {$x + 0.115}] $high
                lappend drains $x
            } elseif {[lindex $nets $k] eq $source} {
                rect m1 [expr {$x - 0.115}] $low [expr {$x + 0.115}] $oy
                lappend sources $x
            }
        }
        wire m1 [tcl::mathfunc::min {*}$drains] $high [tcl::mathfunc::max {*}$drains] $high 0.4
        wire m1 [tcl::mathfunc::min {*}$sources] $low [tcl::mathfunc::max {*}$sources] $low 0.4
        stack [lindex $drains 0] $high m1 m2
        stack [lindex $sources 0] $low m1 m2
        set oy [expr {$oy - $step}]
    }
    return [dict create ring $ring x_vb $x_vb source_low [expr {$last - 0.45}]]
}

# The feed resistors hang from the VB trunks at x_vb in the bias field, and
# Rref follows the VB2 one outward. Odd piece counts put VDD at the bottom.
proc ::rocsize::layout::bias_field {sizing at} {
    dict with sizing {}
    dict with at {}
    set field [expr {min($references_bottom, $rb_low - 1.1, $rbb_low - 1.1) - 0.8}]
    set lowest $field
    set ends {}
    set feed [pieces $rbsw_l]
    foreach {length s start rail} [list $rbsw_l -1 $x_vb $rail_vb $rbsw_l 1 $x_vb $rail_vb \
            $rref_l 1 [expr {$x_vb + 1.6 * $feed}] $rail_vbbuf] {
        set count [pieces $length]
        set part [piece $length $count]
        set y [expr {$field - $part / 2.0 - 2.05}]
        for {set j 0} {$j < $count} {incr j} {
            set x [expr {$s * ($start + 1.6 * $j)}]
            lassign [resistor res_xhigh_po_0p35 $part $x $y] low high
            if {$j == 0} {
                stack $x $high m1 m2
                wire m2 $x $high $x $rail 0.4
                stack $x $rail m1 m2
            } elseif {$j % 2} {
                wire m1 [expr {$x - $s * 1.6}] $low $x $low
            } else {
                wire m1 [expr {$x - $s * 1.6}] $high $x $high
            }
        }
        lappend ends $x $low
        set lowest [expr {min($lowest, $low)}]
    }

    # VDD rail under the field
    set rail_vdd [expr {$lowest - 1.6}]
    foreach {x y} $ends {
        wire m1 $x $y $x $rail_vdd
    }
    set xs [list $x_vdd {*}[dict keys $ends]]
    wire m1 [tcl::mathfunc::min {*}$xs] $rail_vdd [tcl::mathfunc::max {*}$xs] $rail_vdd
    stack $x_vdd $rail_vdd m1 m2
    return [dict replace $at rail_vdd $rail_vdd]
}

# odd number of pieces of at most 12 um
proc ::rocsize::layout::pieces {length} {
    set count [expr {int(ceil($length / 12.0))}]
    return [expr {$count % 2 ? $count : $count + 1}]
}

# buffer gates, VSS bus and drains down to the coupling caps
proc ::rocsize::layout::buffer_wiring {at} {
    dict with at {}
    foreach s {1 -1} key {a b} {
        lassign [dict get $buf $key] x0 y0 x1 y1
        rect m1 $x0 [expr {$gate_track - 0.15}] $x1 $y1
        set x [expr {$s * $x_gb}]
        wire m1 $x $gate_track [expr {($x0 + $x1) / 2.0}] $gate_track
        wire m1 $x $island $x $gate_track
    }
    lassign [dict get $buf bus VSS] x0 y0 x1 y1
    set width [expr {min(0.4, $x1 - $x0)}]
    wire m2 0 $drop_low 0 $y0 $width
    set y [expr {$buf_bottom + 0.145}]
    if {$width < 0.4} {

        # A bus narrower than the stack's pads has the BUF buses within
        # 0.14 um on both sides, so the ring tap takes its width.
        rect li -0.13 [expr {$y - 0.145}] 0.13 [expr {$y + 0.145}]
        rect mcon -0.085 [expr {$y - 0.085}] 0.085 [expr {$y + 0.085}]
        rect m1 -0.13 [expr {$y - 0.16}] 0.13 [expr {$y + 0.16}]
        rect via1 -0.13 [expr {$y - 0.13}] 0.13 [expr {$y + 0.13}]
    } else {
        stack 0 $y li m2
    }
    foreach s {1 -1} bus {BUF_N BUF_P} {
        lassign [dict get $buf bus $bus] x0 y0 x1 y1
        rect m2 $x0 [expr {$drop_high - 0.2}] $x1 $y0
        wire m2 [expr {$s * $x_bn_wire}] $drop_high [expr {$s * $x_bnd}] $drop_high 0.4
    }
}

# buffer loads and the upper VDD rail
proc ::rocsize::layout::loads {sizing at} {
    dict with sizing {}
    dict with at {}
    set x_rl [expr {min($x_bn, -1.6)}]
    set y [expr {$buf_top + 0.7 + $rl_l / 2.0 + 2.02}]
    foreach s {1 -1} bus {BUF_N BUF_P} {
        lassign [dict get $buf bus $bus] x0 y0 x1 y1
        lassign [resistor res_high_po_1p41 $rl_l [expr {$s * $x_rl}] $y] low high
        rect m2 $x0 $y1 $x1 $low
        wire m2 [expr {$s * $x_bn_wire}] $low [expr {$s * $x_rl}] $low 0.4
        stack [expr {$s * $x_rl}] $low m1 m2
    }
    set rail_high_vdd $high
    wire m1 $x_vdd $rail_high_vdd [expr {-$x_rl}] $rail_high_vdd
    stack $x_vdd $rail_high_vdd m1 m2
    wire m2 $x_vdd $rail_high_vdd $x_vdd $rail_vdd 0.4
    return [dict replace $at rail_high_vdd $rail_high_vdd]
}

# LO terminations and the upper VSS rail
proc ::rocsize::layout::lo_terminations {sizing at} {
    dict with sizing {}
    dict with at {}
    set y [expr {$row1 - 0.45 + $rt_l / 2.0 + 2.02}]
    foreach s {1 -1} {
        set x [expr {$s * $x_lo}]
        lassign [resistor res_high_po_5p73 $rt_l $x $y] low top_end
        stack $x $drop_high m1 m2
    }
    set rail_high_vss [expr {max($top_end, $rail_high_vdd + 1.5)}]
    foreach s {1 -1} {
        wire m1 [expr {$s * $x_lo}] $top_end [expr {$s * $x_lo}] $rail_high_vss
    }
    wire m1 $x_lo $rail_high_vss [expr {-$x_lo}] $rail_high_vss
    lassign [dict get $buf bus VSS] x0 - x1 vss_top
    wire m2 0 $vss_top 0 $rail_high_vss [expr {min(0.4, $x1 - $x0)}]
    stack 0 $rail_high_vss m1 m2
}

proc ::rocsize::layout::ports {sizing at} {
    dict with sizing {}
    dict with at {}
    port VDD m1 0 $rail_high_vdd
    port VSS m3 0 -0.5
    port LO_P m3 [expr {$ci_x1 - $cin_w / 2.0}] [expr {$row1 + $cin_l / 2.0}]
    port LO_N m3 [expr {-$ci_x1 + $cin_w / 2.0}] [expr {$row1 + $cin_l / 2.0}]
    port IF_P m4 [expr {$bank_x0 / 2.0}] [expr {$bank_y0 / 2.0}]
    port IF_N m4 [expr {-$bank_x0 / 2.0}] [expr {$bank_y0 / 2.0}]
    port RF m2 0 [expr {[dict get $sw bottom] + 1.0}]
}

# Inner nets are labelled so that extraction keeps the schematic's names,
# which the resistor check matches by and benches probe. The left half
# carries G1, VB1, GB_P and BUF_N, the right half their twins.
proc ::rocsize::layout::labels {at} {
    dict with at {}
    foreach s {1 -1} gate {G1 G2} buffer_gate {GB_P GB_N} drain {BUF_N BUF_P} {
        label $gate m1 [expr {$s * ($x_g1 + $x_rb) / 2.0}] $island
        label $buffer_gate m1 [expr {$s * $x_gb}] [expr {($island + $gate_track) / 2.0}]
        lassign [dict get $buf bus $drain] x0 - x1 -
        label $drain m2 [expr {($x0 + $x1) / 2.0}] $drop_high
    }
    label VB1 m1 $x_rb $rail_vb
    label VB2 m1 [expr {-$x_rb}] $rail_vb
    label VBBUF m1 $x_gb $rail_vbbuf
}

# One switch device of the given number of fingers in its own ring, drain
# and source strips alternating, for checking extracted widths.
proc ::rocsize::layout::switch_device {sizing fingers {cell switch}} {
    ::rocsize::sizing::check $sizing
    dict with sizing {}
    load $cell
    units internal
    set nets {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend nets [expr {$k % 2 ? "RF" : "IF_P"}]
    }
    set row [fingers $nets [lrepeat $fingers G1] $sw_w $sw_l G1]
    row_ring $row $sw_w {}
}
