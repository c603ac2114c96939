namespace eval ::rocsize::resistors {
    namespace export parse chains compare check

    variable kind {sky130_fd_pr__res_*}
    variable tolerance 0.01

    # nets per element letter
    variable terminals {c 2 d 2 l 2 v 2 i 2 m 4 q 3 j 3}
}

# numbered lines, continuations joined
proc ::rocsize::resistors::lines {path} {
    if {[catch {
        set channel [open $path r]
        try {
            ::read $channel
        } finally {
            close $channel
        }
    } text]} {
        error "resistors: cannot read $path: $text"
    }
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                error "resistors: $path line $number: continuation of nothing"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# um, bare or with a u suffix
proc ::rocsize::resistors::micron {value} {
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)u?$} $value -> number]} {
        return ""
    }
    return [expr {double($number)}]
}

# flat netlist to ports, nets and kit resistors
proc ::rocsize::resistors::parse {path} {
    variable kind
    variable terminals
    set ports {}
    set names [dict create]
    set touches [dict create]
    set resistors {}
    set devices 0
    set subcircuits 0
    set inside 0

    foreach entry [lines $path] {
        lassign $entry number line
        set where "$path line $number"
        regsub -all {\s*=\s*} $line = flat
        set tokens [regexp -all -inline {\S+} $flat]
        set first [string tolower [lindex $tokens 0]]

        # control lines
        if {[string index $first 0] eq "."} {
            switch -- $first {
                .subckt {
                    if {$subcircuits || $devices} {
                        error "resistors: $where: more than one level, the netlist is not flat"
                    }
                    incr subcircuits
                    set inside 1
                    foreach token [lrange $tokens 2 end] {
                        if {[string first = $token] >= 0} break
                        set net [string tolower $token]
                        lappend ports $net
                        if {![dict exists $names $net]} {
                            dict set names $net $token
                        }
                    }
                }
                .ends {
                    set inside 0
                }
                .include - .inc - .lib {
                    error "resistors: $where: an include, the netlist is not flat"
                }
            }
            continue
        }
        if {$subcircuits && !$inside} {
            error "resistors: $where: device outside the subcircuit: $line"
        }

        # words and parameters
        set words {}
        set parameters [dict create]
        foreach token [lrange $tokens 1 end] {
            if {[regexp {^([^=]+)=(.*)$} $token -> name value]} {
                dict set parameters [string tolower $name] $value
            } else {
                lappend words $token
            }
        }
        set letter [string index $first 0]
        set model ""
        if {$letter eq "x"} {
            set nets [lrange $words 0 end-1]
            set model [string tolower [lindex $words end]]
        } elseif {$letter eq "r"} {
            set nets [lrange $words 0 1]
            foreach word [lrange $words 2 end] {
                if {[string match -nocase $kind $word]} {
                    set model [string tolower $word]
                }
            }
            if {$model eq ""} {
                error "resistors: $where: not a kit resistor: $line"
            }
        } elseif {[dict exists $terminals $letter]} {
            set nets [lrange $words 0 [dict get $terminals $letter]-1]
        } else {
            error "resistors: $where: unknown element: $line"
        }
        if {$model ne "" && ![string match $kind $model]} {
            foreach word $words {
                if {[string match -nocase $kind $word]} {
                    error "resistors: $where: cannot read the resistor: $line"
                }
            }
        }
        incr devices
        set keys {}
        foreach net $nets {
            set key [string tolower $net]
            lappend keys $key
            dict incr touches $key
            if {![dict exists $names $key]} {
                dict set names $key $net
            }
        }
        if {![string match $kind $model]} continue

        # kit resistor
        if {[llength $nets] < 2 || [llength $nets] > 3} {
            error "resistors: $where: resistor with [llength $nets] terminals: $line"
        }
        if {![dict exists $parameters l]} {
            error "resistors: $where: no length: $line"
        }
        set length [micron [dict get $parameters l]]
        if {$length eq "" || $length <= 0} {
            error "resistors: $where: length [dict get $parameters l] is not a length in um: $line"
        }
        set width ""
        if {[dict exists $parameters w]} {
            set width [micron [dict get $parameters w]]
            if {$width eq "" || $width <= 0} {
                error "resistors: $where: width [dict get $parameters w] is not a width in um: $line"
            }
        }
        foreach name {m mult} {
            if {[dict exists $parameters $name] && [dict get $parameters $name] ne "1"} {
                error "resistors: $where: multiplier $name=[dict get $parameters $name] is not handled: $line"
            }
        }
        lappend resistors [dict create name [lindex $tokens 0] type $model \
            nets [lrange $keys 0 1] length $length width $width]
    }

    if {$devices == 0} {
        error "resistors: no devices in $path"
    }
    return [dict create path $path ports $ports names $names touches $touches resistors $resistors]
}

# A net is inside a series chain when it is not a port and its only two
# terminals are ends of two resistors of one type.
proc ::rocsize::resistors::chains {netlist} {
    set resistors [dict get $netlist resistors]
    set ports [dict get $netlist ports]
    set touches [dict get $netlist touches]

    # resistor ends on each net
    set ends [dict create]
    set index 0
    foreach resistor $resistors {
        foreach net [dict get $resistor nets] {
            dict lappend ends $net $index
        }
        incr index
    }
    set inner [dict create]
    dict for {net list} $ends {
        if {$net in $ports || [dict get $touches $net] != 2 || [llength $list] != 2} continue
        lassign $list i j
        if {$i == $j} continue
        if {[dict get [lindex $resistors $i] type] ne [dict get [lindex $resistors $j] type]} continue
        dict set inner $net $list
    }

    # walk each chain from an outer end
    set used [dict create]
    set chains {}
    for {set i 0} {$i < [llength $resistors]} {incr i} {
        if {[dict exists $used $i]} continue
        lassign [dict get [lindex $resistors $i] nets] a b
        if {[dict exists $inner $a]} {
            if {[dict exists $inner $b]} continue
            lassign [list $b $a] a b
        }
        set pieces [list $i]
        set net $b
        while {[dict exists $inner $net]} {
            lassign [dict get $inner $net] p q
            set j [expr {$p == [lindex $pieces end] ? $q : $p}]
            lappend pieces $j
            lassign [dict get [lindex $resistors $j] nets] p q
            set net [expr {$p eq $net ? $q : $p}]
        }

        set names {}
        set length 0.0
        set widths {}
        foreach j $pieces {
            dict set used $j 1
            set piece [lindex $resistors $j]
            lappend names [dict get $piece name]
            set length [expr {$length + [dict get $piece length]}]
            lappend widths [dict get $piece width]
        }
        if {[llength [lsort -unique $widths]] > 1} {
            error "resistors: [dict get $netlist path]: pieces [join $names +] differ in width: [join $widths {, }]"
        }
        lappend chains [dict create name [join $names +] type [dict get [lindex $resistors $i] type] \
            nets [list $a $net] length $length width [lindex $widths 0]]
    }

    # a closed ring has no outer end
    set left {}
    for {set i 0} {$i < [llength $resistors]} {incr i} {
        if {![dict exists $used $i]} {
            lappend left [dict get [lindex $resistors $i] name]
        }
    }
    if {[llength $left]} {
        error "resistors: [dict get $netlist path]: [join $left {, }] close a ring"
    }
    return $chains
}

proc ::rocsize::resistors::near {value wanted} {
    variable tolerance
    return [expr {abs($value - $wanted) <= $tolerance * $wanted}]
}

proc ::rocsize::resistors::fits {resistor chain} {
    set width [dict get $resistor width]
    set drawn [dict get $chain width]
    return [expr {[dict get $chain type] eq [dict get $resistor type]
        && [near [dict get $chain length] [dict get $resistor length]]
        && ($width eq "" || $drawn eq "" || [near $drawn $width])}]
}

proc ::rocsize::resistors::by_length {list items} {
    set order {}
    foreach i $list {
        lappend order [list $i [dict get [lindex $items $i] length] [dict get [lindex $items $i] name]]
    }
    set result {}
    foreach entry [lsort -real -index 1 [lsort -index 2 $order]] {
        lappend result [lindex $entry 0]
    }
    return $result
}

# Pair schematic resistors with drawn chains between the same two nets,
# fitting ones first and nearest in length, then the rest in length order,
# so that the order of the lines never matters.
proc ::rocsize::resistors::pair {resistors chains} {
    set groups [dict create]
    foreach side {s e} list [list $resistors $chains] {
        set index 0
        foreach item $list {
            dict lappend groups [lsort [dict get $item nets]] [list $side $index]
            incr index
        }
    }

    set pairs [dict create]
    set extra {}
    dict for {nets members} $groups {
        set ss {}
        set es {}
        foreach member $members {
            lassign $member side i
            lappend [expr {$side eq "s" ? "ss" : "es"}] $i
        }
        set ss [by_length $ss $resistors]
        set es [by_length $es $chains]

        foreach s $ss {
            set resistor [lindex $resistors $s]
            set best ""
            foreach e $es {
                set chain [lindex $chains $e]
                if {![fits $resistor $chain]} continue
                set gap [expr {abs([dict get $chain length] - [dict get $resistor length])}]
                if {$best eq "" || $gap < $nearest} {
                    set best $e
                    set nearest $gap
                }
            }
            if {$best ne ""} {
                dict set pairs $s $best
                set ss [lsearch -all -inline -not -exact $ss $s]
                set es [lsearch -all -inline -not -exact $es $best]
            }
        }
        foreach s $ss e $es {
            if {$s ne "" && $e ne ""} {
                dict set pairs $s $e
            } elseif {$e ne ""} {
                lappend extra $e
            }
        }
    }
    return [list $pairs $extra]
}

proc ::rocsize::resistors::number {value} {
    return [format %g $value]
}

# Every chain must end on nets that the schematic names, which in the layout
# means a port or a label in the top cell.
proc ::rocsize::resistors::unlabelled {schematic extracted chains} {
    set known [dict get $schematic names]
    set drawn [dict get $extracted names]
    set errors {}
    foreach chain $chains {
        set loose {}
        foreach net [dict get $chain nets] {
            if {![dict exists $known $net]} {
                lappend loose [dict get $drawn $net]
            }
        }
        if {[llength $loose]} {
            lassign [dict get $chain nets] p q
            lappend errors "resistors: drawn [dict get $chain name] [dict get $chain type]\
                L=[number [dict get $chain length]] between [dict get $drawn $p] and [dict get $drawn $q]:\
                [join $loose { and }] [expr {[llength $loose] > 1 ? "are not nets" : "is not a net"}]\
                of the schematic, so the layout must label [expr {[llength $loose] > 1 ? "them" : "it"}]"
        }
    }
    return $errors
}

proc ::rocsize::resistors::compare {schematic extracted} {
    set resistors [dict get $schematic resistors]
    if {![llength $resistors]} {
        error "resistors: no resistor in [dict get $schematic path]"
    }
    set chains [chains $extracted]
    set errors [unlabelled $schematic $extracted $chains]
    if {[llength $errors]} {
        return [list {} $errors]
    }
    lassign [pair $resistors $chains] partner extra
    set spell [dict get $schematic names]
    set drawn [dict get $extracted names]

    set rows {}
    set index 0
    foreach resistor $resistors {
        set name [dict get $resistor name]
        set type [dict get $resistor type]
        lassign [dict get $resistor nets] a b
        set nets "[dict get $spell $a] [dict get $spell $b]"
        set between "between [dict get $spell $a] and [dict get $spell $b]"
        set length [number [dict get $resistor length]]
        set width [dict get $resistor width]
        set row [format "%-6s %-32s %-11s L %-5s" $name $type $nets $length]
        if {![dict exists $partner $index]} {
            lappend errors "resistors: $name $type L=$length $between has no drawn partner"
            lappend rows "$row  no drawn partner"
            incr index
            continue
        }

        set chain [lindex $chains [dict get $partner $index]]
        lassign [dict get $chain nets] p q
        set as "[dict get $chain name] between [dict get $drawn $p] and [dict get $drawn $q]"
        set other [dict get $chain type]
        set long [number [dict get $chain length]]
        set wide [dict get $chain width]
        if {$other ne $type} {
            lappend errors "resistors: $name $between: type $type in the schematic, $other drawn as $as"
        }
        if {![near [dict get $chain length] [dict get $resistor length]]} {
            lappend errors "resistors: $name $between: length $length um in the schematic, $long um drawn as $as"
        }
        if {$width ne "" && $wide ne "" && ![near $wide $width]} {
            lappend errors "resistors: $name $between: width [number $width] um in the schematic, [number $wide] um drawn as $as"
        }
        append row [format " drawn %-5s" $long]
        if {$width ne "" || $wide ne ""} {
            append row [format " W %s drawn %s" \
                [expr {$width eq "" ? "-" : [number $width]}] [expr {$wide eq "" ? "-" : [number $wide]}]]
        }
        lappend rows "$row  $as"
        incr index
    }
    foreach e $extra {
        set chain [lindex $chains $e]
        lassign [dict get $chain nets] p q
        lappend errors "resistors: drawn [dict get $chain name] [dict get $chain type]\
            L=[number [dict get $chain length]] between [dict get $drawn $p] and [dict get $drawn $q]\
            is not in the schematic"
    }
    return [list $rows $errors]
}

proc ::rocsize::resistors::check {schematic extracted} {
    set schematic [parse $schematic]
    set extracted [parse $extracted]
    lassign [compare $schematic $extracted] rows errors
    if {[llength $errors]} {
        error [join $errors \n]
    }
    return $rows
}
