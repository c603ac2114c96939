namespace eval ::rocsize::resistors {
    namespace export parse chains compare check

    variable kind {sky130_fd_pr__res_*}
    variable tolerance 0.01

    # nets per element letter
    variable terminals {c 2 d 2 l 2 v 2 i 2 m 4 q 3 j 3}

    # Net matching stops branching after this many trials, so that a badly
    # broken layout cannot hang the build; it then follows its best guess.
    variable budget 20000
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
    return [expr {[near [dict get $chain length] [dict get $resistor length]]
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

# Within each pair of nets, fitting resistors of one type pair first,
# nearest in length, and the rest in length order, so that the order of
# the lines never matters. A chain with a net not yet in map is left open.
proc ::rocsize::resistors::pair {resistors chains map} {
    set groups [dict create]
    set index 0
    foreach resistor $resistors {
        dict lappend groups [lsort [dict get $resistor nets]] [list s $index]
        incr index
    }
    set open 0
    set index 0
    foreach chain $chains {
        set nets {}
        foreach net [dict get $chain nets] {
            if {[dict exists $map $net]} {
                lappend nets [dict get $map $net]
            }
        }
        if {[llength $nets] == 2} {
            dict lappend groups [lsort $nets] [list e $index]
        } else {
            incr open
        }
        incr index
    }

    set pairs {}
    set missing {}
    set extra {}
    set same 0
    dict for {nets members} $groups {
        set ss {}
        set es {}
        foreach member $members {
            lassign $member side i
            lappend [expr {$side eq "s" ? "ss" : "es"}] $i
        }
        set ss [by_length $ss $resistors]
        set es [by_length $es $chains]

        # fitting, nearest first
        foreach s $ss {
            set resistor [lindex $resistors $s]
            set best ""
            foreach e $es {
                set chain [lindex $chains $e]
                if {[dict get $chain type] ne [dict get $resistor type] || ![fits $resistor $chain]} continue
                set gap [expr {abs([dict get $chain length] - [dict get $resistor length])}]
                if {$best eq "" || $gap < $nearest} {
                    set best $e
                    set nearest $gap
                }
            }
            if {$best ne ""} {
                lappend pairs [list $s $best]
                set ss [lsearch -all -inline -not -exact $ss $s]
                set es [lsearch -all -inline -not -exact $es $best]
                incr same
            }
        }

        # same type, then any type
        foreach typed {1 0} {
            foreach s $ss {
                set type [dict get [lindex $resistors $s] type]
                foreach e $es {
                    if {$typed && [dict get [lindex $chains $e] type] ne $type} continue
                    lappend pairs [list $s $e]
                    set ss [lsearch -all -inline -not -exact $ss $s]
                    set es [lsearch -all -inline -not -exact $es $e]
                    incr same $typed
                    break
                }
            }
        }
        lappend missing {*}$ss
        lappend extra {*}$es
    }

    # spread of drawn over schematic sizes, in nepers
    set spread 0.0
    foreach pair $pairs {
        lassign $pair s e
        set resistor [lindex $resistors $s]
        set chain [lindex $chains $e]
        set spread [expr {$spread + abs(log([dict get $chain length] / [dict get $resistor length]))}]
        set width [dict get $resistor width]
        set drawn [dict get $chain width]
        if {$width ne "" && $drawn ne ""} {
            set spread [expr {$spread + abs(log($drawn / $width))}]
        }
    }

    set count [llength $pairs]
    return [dict create pairs $pairs missing $missing extra $extra open $open \
        score [list $count $same [expr {-$spread}]] \
        bound [list [expr {$count + $open}] [expr {$same + $open}] [expr {-$spread}]]]
}

# more pairs, then more of one type, then less spread
proc ::rocsize::resistors::rank {a b} {
    lassign $a pairs same spread
    lassign $b other_pairs other_same other_spread
    if {$pairs != $other_pairs} {
        return [expr {$pairs > $other_pairs ? 1 : -1}]
    }
    if {$same != $other_same} {
        return [expr {$same > $other_same ? 1 : -1}]
    }
    if {abs($spread - $other_spread) < 1e-9} {
        return 0
    }
    return [expr {$spread > $other_spread ? 1 : -1}]
}

# ext2spice names unlabelled nets after their place, so those nets take
# the schematic names that pair the resistors around them best
proc ::rocsize::resistors::match {schematic resistors extracted chains} {
    set known [dict get $schematic names]
    set map [dict create]
    set loose {}
    foreach chain $chains {
        foreach net [dict get $chain nets] {
            if {[dict exists $known $net]} {
                dict set map $net $net
            } elseif {$net ni $loose} {
                lappend loose $net
            }
        }
    }
    set free {}
    foreach resistor $resistors {
        foreach net [dict get $resistor nets] {
            if {![dict exists [dict get $extracted names] $net] && $net ni $free} {
                lappend free $net
            }
        }
    }

    set state [dict create best $map score {-1 -1 0} trials 0 cut 0]
    search $resistors $chains $map $loose $free state
    set map [dict get $state best]
    foreach net $loose {
        if {![dict exists $map $net]} {
            dict set map $net $net
        }
    }
    return [list $map [dict get $state cut]]
}

proc ::rocsize::resistors::search {resistors chains map loose free name} {
    variable budget
    upvar 1 $name state

    # the loose net with most ends already placed goes first
    set next ""
    set most -1
    foreach net $loose {
        if {[dict exists $map $net]} continue
        set placed 0
        foreach chain $chains {
            lassign [dict get $chain nets] a b
            if {($a eq $net && [dict exists $map $b]) || ($b eq $net && [dict exists $map $a])} {
                incr placed
            }
        }
        if {$placed > $most} {
            set next $net
            set most $placed
        }
    }
    if {$next eq ""} {
        set result [pair $resistors $chains $map]
        if {[rank [dict get $result score] [dict get $state score]] > 0} {
            dict set state score [dict get $result score]
            dict set state best $map
        }
        return
    }

    # candidates best first, the drawn name last
    set tries {}
    foreach target [list {*}$free $next] {
        if {$target ne $next && $target in [dict values $map]} continue
        set trial [dict replace $map $next $target]
        dict incr state trials
        set result [pair $resistors $chains $trial]
        lappend tries [list $trial [dict get $result score] [dict get $result bound]]
    }
    foreach try [lsort -decreasing -command rank -index 1 $tries] {
        lassign $try trial - bound
        if {[rank $bound [dict get $state score]] <= 0} continue
        search $resistors $chains $trial $loose $free state
        if {[dict get $state trials] >= $budget} {
            dict set state cut 1
            break
        }
    }
}

proc ::rocsize::resistors::number {value} {
    return [format %g $value]
}

proc ::rocsize::resistors::compare {schematic extracted} {
    set resistors [dict get $schematic resistors]
    if {![llength $resistors]} {
        error "resistors: no resistor in [dict get $schematic path]"
    }
    set chains [chains $extracted]
    lassign [match $schematic $resistors $extracted $chains] map cut
    set result [pair $resistors $chains $map]
    set spell [dict get $schematic names]
    set drawn [dict get $extracted names]

    set partner [dict create]
    foreach pair [dict get $result pairs] {
        dict set partner {*}$pair
    }
    set rows {}
    set errors {}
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
    foreach e [dict get $result extra] {
        set chain [lindex $chains $e]
        lassign [dict get $chain nets] p q
        lappend errors "resistors: drawn [dict get $chain name] [dict get $chain type]\
            L=[number [dict get $chain length]] between [dict get $drawn $p] and [dict get $drawn $q]\
            is not in the schematic"
    }
    if {$cut && [llength $errors]} {
        lappend errors "resistors: net matching stopped after its trial budget, so the pairs above may be off"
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
