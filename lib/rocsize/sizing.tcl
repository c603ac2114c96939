namespace eval ::rocsize::sizing {
    namespace export parse load check order write fill_row square_side compare

    # Every key a sizing must hold, with its lower bound. Resistors stop at
    # 1 um because the kit's generator draws a 0.5 um xhigh_po body that
    # fails Magic's poly.1a rule.
    variable bounds {
        sw_w 0.42 sw_l 0.15 sw_nf 2
        rb_l 1.0 bsw_w 0.42 bsw_nf 2 rbsw_l 1.0
        cc_w 2 cc_l 2 cbp_w 2 cbp_l 2 cs_w 2 cs_l 2 cs_n 1
        buf_w 0.42 buf_l 0.15 buf_nf 2 rl_l 1.0
        ref_w 0.42 ref_nf 1 rref_l 1.0 rbb_l 1.0
        cin_w 2 cin_l 2 rt_l 1.0
    }
    variable upper {sw_l 0.5 cc_w 30 cc_l 30 cbp_w 30 cbp_l 30 cs_w 30 cs_l 30 cin_w 30 cin_l 30}
    variable counts {sw_nf bsw_nf buf_nf cs_n ref_nf}

    # the RF short must return the RF current by itself
    variable short_frequency 925e6
    variable short_reactance 50.0

    # cap_mim_m3_1 at its nominal corner, per um2 of plate
    variable mim_density 2e-15

    # groups of the sizing file
    variable groups {
        "switch pair M1 M2" {sw_w sw_l sw_nf}
        "switch gate bias, per side" {rb_l bsw_w bsw_nf rbsw_l}
        "MIM capacitors, side in um" {cc_w cc_l cbp_w cbp_l cs_w cs_l cs_n}
        "LO buffer M3 M4 and mirror M6" {buf_w buf_l buf_nf rl_l ref_w ref_nf rref_l rbb_l cin_w cin_l rt_l}
    }
}

# cap_mim_m3_1 at its nominal corner: 2 fF/um^2 over the drawn sides plus 0.15 um
proc ::rocsize::sizing::mim_capacitance {width length} {
    variable mim_density
    return [expr {$mim_density * ($width + 0.15) * ($length + 0.15)}]
}

# Side of the square MIM plate of the same capacitance as width x length.
proc ::rocsize::sizing::square_side {width length} {
    return [expr {sqrt(($width + 0.15) * ($length + 0.15)) - 0.15}]
}

# The layout draws each side's coupling cap, bypass cap and LO input cap in
# one row above the RF-short bank, with a 0.8 um half gap at x = 0 and 1.6 um
# between plates. This floorplan rule gives the caps of a side the same
# height and shapes them so that the row ends where the bank's plates end,
# keeping each capacitance at least that of the caps given. A coupling or
# input cap narrower than 5 um would put the bias resistors under it on top
# of each other, so it stays 5 um wide and leaves the rest of the row to the
# others. Where the row would stand taller than the bound of one plate, it
# stops at that bound and grows wider instead. Sides are on the 10 nm grid;
# a row already filled is returned as it is. A sizing without bypass caps
# fills its row with the other two.
proc ::rocsize::sizing::fill_row {sizing} {
    variable upper
    set plates {cc 5.0 cin 5.0}
    if {[dict exists $sizing cbp_w] || [dict exists $sizing cbp_l]} {
        set plates {cc 5.0 cbp 2.0 cin 5.0}
    }
    foreach name [list {*}[lmap {plate least} $plates {list ${plate}_w ${plate}_l}] cs_w] {
        foreach key $name {
            if {![dict exists $sizing $key] || ![::rocsize::finite [dict get $sizing $key]]
                    || [dict get $sizing $key] <= 0} {
                error "sizing: fill_row needs a positive $key"
            }
        }
    }
    set count [expr {[llength $plates] / 2}]
    set tallest [dict get $upper cc_l]
    set row [expr {[dict get $sizing cs_w] + 0.42 - 0.8 - 1.6 * ($count - 1)}]

    # filled already
    set end 0.0
    set filled 1
    foreach {plate least} $plates {
        set width [dict get $sizing ${plate}_w]
        set end [expr {$end + $width}]
        if {[dict get $sizing ${plate}_l] != [dict get $sizing cc_l] || $width < $least} {
            set filled 0
        }
    }
    if {$filled && $end >= $row - 0.06 && $end <= $row + 0.02 + 1e-9} {
        return $sizing
    }

    # common height, with the caps that would fall under their least width held there
    set areas [dict create]
    foreach {plate least} $plates {
        dict set areas $plate [expr {([dict get $sizing ${plate}_w] + 0.15) * ([dict get $sizing ${plate}_l] + 0.15)}]
    }
    set held {}
    for {set pass 0} {$pass < $count} {incr pass} {
        set free 0.0
        set room $row
        set shaped 0
        foreach {plate least} $plates {
            if {$plate in $held} {
                set room [expr {$room - $least}]
            } else {
                set free [expr {$free + [dict get $areas $plate]}]
                incr shaped
            }
        }
        if {$shaped == 0} break
        set high [expr {$free / (max($room, 5.0 * $shaped) + 0.15 * $shaped)}]
        set more {}
        foreach {plate least} $plates {
            if {$plate ni $held && [dict get $areas $plate] / $high - 0.15 < $least} {
                lappend more $plate
            }
        }
        if {![llength $more]} break
        lappend held {*}$more
    }
    set height [expr {min($tallest, max(2.0, $high - 0.15))}]

    # the least 10 nm height whose widths keep the row within 20 nm of the bank
    set height [expr {floor($height * 100 + 1e-6) / 100.0}]
    for {set step 0} {$step < 20} {incr step} {
        set widths [lmap {plate least} $plates {
            expr {max($least, ceil(([dict get $areas $plate] / ($height + 0.15) - 0.15) * 100 - 1e-6) / 100.0)}
        }]
        if {[tcl::mathop::+ {*}$widths] <= $row + 0.02 + 1e-9 || $height >= $tallest} {
            set fits 1
            foreach {plate least} $plates width $widths {
                if {($width + 0.15) * ($height + 0.15) < [dict get $areas $plate]} {
                    set fits 0
                }
            }
            if {$fits} break
        }
        set height [expr {min($tallest, round($height * 100 + 1) / 100.0)}]
    }
    foreach {plate least} $plates width $widths {
        dict set sizing ${plate}_w $width
        dict set sizing ${plate}_l $height
        if {($width + 0.15) * ($height + 0.15) < [dict get $areas $plate]} {
            error "sizing: fill_row lost capacitance at height $height"
        }
    }
    return $sizing
}

proc ::rocsize::sizing::short_reactance {sizing} {
    variable short_frequency
    set capacitance [expr {[dict get $sizing cs_n]
        * [mim_capacitance [dict get $sizing cs_w] [dict get $sizing cs_l]]}]
    return [expr {1.0 / (2.0 * acos(-1) * $short_frequency * $capacitance)}]
}

# Names and values of a sizing file, unchecked.
proc ::rocsize::sizing::parse {path} {
    if {[catch {open $path r} channel]} {
        error "sizing: cannot read $path"
    }
    set text [read $channel]
    close $channel

    set words {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2} {
            error "sizing: $path:$number: expected a name and a value: $line"
        }
        lappend words {*}$fields
    }
    set sizing [dict create]
    foreach {name value} $words {
        if {[dict exists $sizing $name]} {
            error "sizing: $path: $name is given twice"
        }
        dict set sizing $name $value
    }
    return $sizing
}

proc ::rocsize::sizing::load {path} {
    return [check [parse $path]]
}

proc ::rocsize::sizing::check {sizing} {
    variable bounds
    variable upper
    variable counts
    foreach name [dict keys $sizing] {
        if {![dict exists $bounds $name]} {
            error "sizing: unknown key $name"
        }
    }
    dict for {name least} $bounds {
        if {![dict exists $sizing $name]} {
            error "sizing: $name is missing"
        }
        set value [dict get $sizing $name]
        if {![string is double -strict $value] || !($value > -Inf && $value < Inf)} {
            error "sizing: $name is not a number: $value"
        }
        if {$value < $least} {
            error "sizing: $name = $value is below its bound $least"
        }
        if {[dict exists $upper $name] && $value > [dict get $upper $name]} {
            error "sizing: $name = $value is above its bound [dict get $upper $name]"
        }
        if {$name in $counts && ![string is integer -strict $value]} {
            error "sizing: $name must be a whole number: $value"
        }
    }
    foreach name {sw_nf bsw_nf buf_nf} {
        if {[dict get $sizing $name] % 2} {
            error "sizing: $name must be even for the common-centroid order"
        }
    }

    variable short_reactance
    set reactance [short_reactance $sizing]
    if {$reactance >= $short_reactance} {
        error [format "sizing: the RF short has %.2f ohm at 925 MHz, not under %g ohm" \
            $reactance $short_reactance]
    }
    return $sizing
}

proc ::rocsize::sizing::order {sizing} {
    variable groups
    set ordered [dict create]
    foreach {label keys} $groups {
        foreach key $keys {
            if {[dict exists $sizing $key]} {
                dict set ordered $key [dict get $sizing $key]
            }
        }
    }
    return [dict merge $ordered $sizing]
}

# A sizing file whose first line names the command that wrote it.
proc ::rocsize::sizing::write {sizing path command} {
    variable groups
    ::rocsize::sizing::check $sizing
    set lines [list "# written by $command; do not edit" "# lengths and widths in um, finger counts per device"]
    foreach {label keys} $groups {
        lappend lines "" "# $label"
        foreach key $keys {
            lappend lines [format "%-9s %s" $key [dict get $sizing $key]]
        }
    }

    return [::rocsize::replace $path [join $lines \n]\n sizing]
}

# One line per key of two checked sizings in file order: both values and
# the second over the first.
proc ::rocsize::sizing::compare {first second} {
    variable groups
    check $first
    check $second
    set lines [list [format "%-9s %10s %10s %7s" key first second ratio]]
    foreach {label keys} $groups {
        foreach key $keys {
            set a [dict get $first $key]
            set b [dict get $second $key]
            lappend lines [format "%-9s %10s %10s %7.3f" $key $a $b [expr {double($b) / $a}]]
        }
    }
    return [join $lines \n]
}
