if {![info exists ::rocsize::layout::ring_width]} {
    source [file join [file dirname [file normalize [info script]]] layout.tcl]
}

namespace eval ::rocsize::guard {
    namespace export check survey line failures

    # pairs by their gate nets
    variable pairs {M1/M2 {G1 G2} M3/M4 {GB_P GB_N} MB1/MB2 {VB1 VB2}}
    variable supply VSS

    # search margin, um
    variable reach 3.0

    variable devices {allnactivenontap pdiff pdc allpfets}
    variable taps {allpactivetap}
    variable flat guard_flat
    variable sides {left right bottom top}
}

# Mute stdout around the saves and the extraction: Magic prints through it,
# and calls a selection saved within a second of the last one "Magic error:
# writing out-of-date timestamp".
namespace eval ::rocsize::guard::mute {
    proc initialize {channel mode} {
        return {initialize finalize write}
    }

    proc finalize {channel} {}

    proc write {channel data} {
        return ""
    }

    namespace export *
    namespace ensemble create
}

proc ::rocsize::guard::quietly {body} {
    flush stdout
    chan push stdout ::rocsize::guard::mute
    try {
        uplevel 1 $body
    } finally {
        chan pop stdout
    }
}

proc ::rocsize::guard::check {{cell mixer}} {
    set found [survey $cell]
    set failures [failures $found]
    if {[llength $failures]} {
        return -code error -errorcode {ROCSIZE GUARD} [join $failures \n]
    }
    return [lmap entry $found {line $entry}]
}

proc ::rocsize::guard::failures {found} {
    set lines {}
    foreach entry $found {
        if {[dict get $entry reason] ne ""} {
            lappend lines "guard: [dict get $entry pair]: [dict get $entry reason]"
        }
    }
    return $lines
}

proc ::rocsize::guard::line {entry} {
    dict with entry {}
    set text "$pair ([join $gates { }]):"
    if {$ring eq ""} {
        return "$text no closed ring"
    }
    return "$text ring [join [lmap value $ring {um $value}] { }] um, [um $width] um wide, net $net"
}

proc ::rocsize::guard::um {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return [expr {$text eq "-0" ? "0" : $text}]
}

proc ::rocsize::guard::refuse {reason} {
    return -code error -errorcode {ROCSIZE GUARD REFUSED} $reason
}

# pair, gates, ring, width, net and reason per pair
proc ::rocsize::guard::survey {{cell mixer}} {
    variable pairs
    variable flat
    if {![present $cell]} {
        error "guard: no cell $cell is loaded"
    }
    set units [units]
    set folder [scratch_folder]
    try {
        load $cell
        units internal
        if {[present $flat]} {
            cellname delete $flat -noprompt
        }
        flatten $flat
        load $flat
        select top cell

        # Erase the p-well so that nets follow the metal: Magic reads one in
        # from GDS around the taps, and through it every ring reaches VSS.
        erase pwell,isosub
        set ported [expr {[port first] >= 0}]
        set fets [transistors $folder]

        set found {}
        foreach {pair gates} $pairs {
            set entry [dict create pair $pair gates $gates ring {} width {} net {} reason {}]
            try {
                set entry [dict merge $entry [ring $fets $gates $folder $ported]]
            } trap {ROCSIZE GUARD REFUSED} {reason} {
                dict set entry reason $reason
            }
            lappend found $entry
        }
    } finally {
        select clear
        load $cell
        if {[present $flat]} {
            cellname delete $flat -noprompt
        }
        units $units
        file delete -force $folder
    }
    return $found
}

# cellname list exists gives the name, or 0 for a cell it does not know
proc ::rocsize::guard::present {cell} {
    return [expr {[cellname list exists $cell] ne "0"}]
}

proc ::rocsize::guard::scratch_folder {} {
    close [file tempfile path guard]
    file delete $path
    file mkdir $path
    return $path
}

proc ::rocsize::guard::unit {} {
    return [expr {round([cif scale out] * 10000) / 10000.0}]
}

proc ::rocsize::guard::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# transistor gates and corners
proc ::rocsize::guard::transistors {folder} {
    select top cell
    set path [file join $folder flat]
    quietly {extract cell $path}
    set fets {}
    foreach row [split [read_file $path.ext] \n] {
        if {[catch {lindex $row 0} kind]} continue
        if {$kind eq "fet"} {
            lappend fets [lindex $row 9] [lindex $row 2] [lindex $row 3]
        } elseif {$kind eq "device" && [lindex $row 1] in {mosfet msubckt}} {
            set k 7
            while {[string first = [lindex $row $k]] >= 0} {
                incr k
            }
            lappend fets [lindex $row $k+1] [lindex $row 3] [lindex $row 4]
        }
    }
    return $fets
}

# Paint of the given layers under box as {type x0 y0 x1 y1}, in internal
# units. A saved selection is written in lambda unless a magscale line says
# otherwise, and it carries contacts on other planes too, which are dropped.
proc ::rocsize::guard::grab {box layers folder} {
    set wanted {}
    foreach layer $layers {
        lappend wanted {*}[tech layers $layer]
    }
    select clear
    box values {*}$box
    select area [join $layers ,]
    set path [file join $folder grab]
    quietly {select save $path}
    select clear

    lassign [tech lambda] a b
    set factor [expr {double($b) / $a}]
    set rects {}
    set type ""
    foreach row [split [read_file $path.mag] \n] {
        if {[lindex $row 0] eq "magscale"} {
            lassign [lrange $row 1 2] c d
            set factor [expr {double($b) * $c / ($a * $d)}]
        } elseif {[regexp {^<< (\S+) >>$} $row - name]} {
            set type ""
            if {$name ni {checkpaint labels properties end} && [tech layers $name] in $wanted} {
                set type $name
            }
        } elseif {$type ne "" && [lindex $row 0] eq "rect"} {
            lappend rects [list $type {*}[lmap value [lrange $row 1 4] {expr {round($value * $factor)}}]]
        }
    }
    return $rects
}

proc ::rocsize::guard::grow {box by} {
    lassign $box x0 y0 x1 y1
    return [list [expr {$x0 - $by}] [expr {$y0 - $by}] [expr {$x1 + $by}] [expr {$y1 + $by}]]
}

proc ::rocsize::guard::bounds {boxes} {
    set xs {}
    set ys {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] \
        [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc ::rocsize::guard::inside {x y box} {
    lassign $box x0 y0 x1 y1
    return [expr {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1}]
}

proc ::rocsize::guard::holds {boxes points} {
    foreach box $boxes {
        foreach {x y} $points {
            if {[inside $x $y $box]} {
                return 1
            }
        }
    }
    return 0
}

# touching boxes as index groups
proc ::rocsize::guard::groups {boxes} {
    set count [llength $boxes]
    set wide 0
    set tall 0
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        incr wide [expr {$x1 - $x0}]
        incr tall [expr {$y1 - $y0}]
    }
    set parent {}
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $boxes $i] x0 y0 x1 y1
        lappend parent $i
        if {$wide > $tall} {
            lappend order [list $i $y0 $x0 $y1 $x1]
        } else {
            lappend order [list $i $x0 $y0 $x1 $y1]
        }
    }
    set order [lsort -integer -index 1 $order]

    for {set k 0} {$k < $count} {incr k} {
        lassign [lindex $order $k] i a0 b0 a1 b1
        for {set m [expr {$k + 1}]} {$m < $count} {incr m} {
            lassign [lindex $order $m] j c0 d0 c1 d1
            if {$c0 > $a1} break
            set along [expr {min($a1, $c1) - $c0}]
            set across [expr {min($b1, $d1) - max($b0, $d0)}]
            if {$across < 0 || $along + $across == 0} continue
            set a [root $parent $i]
            set b [root $parent $j]
            if {$a != $b} {
                lset parent $a $b
            }
        }
    }

    set members [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend members [root $parent $i] $i
    }
    return [dict values $members]
}

proc ::rocsize::guard::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

# diffusion under the gates, dummies included
proc ::rocsize::guard::diffusion {points folder} {
    variable devices
    variable reach
    set margin [expr {round($reach / [unit])}]
    set window [grow [bounds [lmap {x y} $points {list $x $y $x $y}]] $margin]
    for {set tries 0} {$tries < 8} {incr tries} {
        set boxes [lmap rect [grab $window $devices $folder] {lrange $rect 1 4}]
        set rows {}
        foreach group [groups $boxes] {
            set members [lmap i $group {lindex $boxes $i}]
            if {[holds $members $points]} {
                lappend rows {*}$members
            }
        }
        if {![llength $rows]} {
            return {}
        }
        set extent [bounds $rows]
        lassign $extent x0 y0 x1 y1
        lassign $window wx0 wy0 wx1 wy1
        if {$x0 > $wx0 && $y0 > $wy0 && $x1 < $wx1 && $y1 < $wy1} {
            return $extent
        }
        set window [grow $extent $margin]
    }

    # a diffusion still growing past the window is undecided, never a pass
    refuse "the diffusion under the gates still reaches past [um [expr {$margin * [unit]}]] um of margin after $tries windows"
}

# cells between edges, flagged where covered
proc ::rocsize::guard::lattice {boxes window {marks {}}} {
    lassign $window wx0 wy0 wx1 wy1
    set xs [list $wx0 $wx1]
    set ys [list $wy0 $wy1]
    foreach mark $marks {
        lassign $mark x0 y0 x1 y1
        lappend xs {*}[lmap x [list $x0 $x1] {expr {min(max($x, $wx0), $wx1)}}]
        lappend ys {*}[lmap y [list $y0 $y1] {expr {min(max($y, $wy0), $wy1)}}]
    }
    set clipped {}
    foreach box $boxes {
        lassign $box x0 y0 x1 y1
        set x0 [expr {max($x0, $wx0)}]
        set y0 [expr {max($y0, $wy0)}]
        set x1 [expr {min($x1, $wx1)}]
        set y1 [expr {min($y1, $wy1)}]
        if {$x0 >= $x1 || $y0 >= $y1} continue
        lappend xs $x0 $x1
        lappend ys $y0 $y1
        lappend clipped [list $x0 $y0 $x1 $y1]
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set ny [expr {[llength $ys] - 1}]
    set cover [lrepeat [expr {([llength $xs] - 1) * $ny}] 0]
    foreach box $clipped {
        lassign $box x0 y0 x1 y1
        set i0 [lsearch -sorted -integer $xs $x0]
        set i1 [lsearch -sorted -integer $xs $x1]
        set j0 [lsearch -sorted -integer $ys $y0]
        set j1 [lsearch -sorted -integer $ys $y1]
        for {set i $i0} {$i < $i1} {incr i} {
            for {set j $j0} {$j < $j1} {incr j} {
                lset cover [expr {$i * $ny + $j}] 1
            }
        }
    }
    return [dict create xs $xs ys $ys cover $cover]
}

# fill outward from box
proc ::rocsize::guard::flood {lattice box} {
    dict with lattice {}
    lassign $box bx0 by0 bx1 by1
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]

    # seeds
    set queue {}
    for {set i 0} {$i < $nx} {incr i} {
        set x [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
        if {$x < $bx0 || $x > $bx1} continue
        for {set j 0} {$j < $ny} {incr j} {
            set y [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            if {$y < $by0 || $y > $by1} continue
            if {![lindex $cover [expr {$i * $ny + $j}]]} {
                lappend queue $i $j
            }
        }
    }
    array set seen {}
    foreach {i j} $queue {
        set seen($i,$j) 1
    }

    set escaped 0
    set filled {}
    while {[llength $queue]} {
        set queue [lassign $queue i j]
        lappend filled $i $j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} {
            set escaped 1
        }
        foreach {di dj} {-1 0 1 0 0 -1 0 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[info exists seen($a,$b)] || [lindex $cover [expr {$a * $ny + $b}]]} continue
            set seen($a,$b) 1
            lappend queue $a $b
        }
    }
    return [list $escaped $filled]
}

# A side is open when the fill still gets out with the window beyond the
# other three sides filled in.
proc ::rocsize::guard::gaps {boxes core window} {
    variable sides
    lassign $window wx0 wy0 wx1 wy1
    lassign $core x0 y0 x1 y1
    set bands [dict create left [list $wx0 $wy0 $x0 $wy1] right [list $x1 $wy0 $wx1 $wy1] \
        bottom [list $wx0 $wy0 $wx1 $y0] top [list $wx0 $y1 $wx1 $wy1]]
    set open {}
    foreach side $sides {
        set patches [dict values [dict remove $bands $side]]
        lassign [flood [lattice [concat $boxes $patches] $window [list $core]] $core] escaped
        if {$escaped} {
            lappend open $side
        }
    }
    return $open
}

# narrowest crossing out of the fill
proc ::rocsize::guard::thinnest {lattice filled} {
    dict with lattice {}
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set least {}
    set clipped {}
    foreach {i j} $filled {
        foreach {di dj} {-1 0 1 0 0 -1 0 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            set run 0
            while {$a >= 0 && $b >= 0 && $a < $nx && $b < $ny &&
                    [lindex $cover [expr {$a * $ny + $b}]]} {
                if {$di} {
                    incr run [expr {[lindex $xs $a+1] - [lindex $xs $a]}]
                } else {
                    incr run [expr {[lindex $ys $b+1] - [lindex $ys $b]}]
                }
                incr a $di
                incr b $dj
            }
            if {$run == 0} continue
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} {
                if {$clipped eq "" || $run < $clipped} {
                    set clipped $run
                }
            } elseif {$least eq "" || $run < $least} {
                set least $run
            }
        }
    }
    return [expr {$least eq "" ? $clipped : $least}]
}

# closed ring around one pair
proc ::rocsize::guard::ring {fets gates folder ported} {
    variable taps
    variable reach
    variable supply

    # gates and diffusion
    set points {}
    foreach gate $gates {
        set count 0
        foreach {net x y} $fets {
            if {$net eq $gate} {
                lappend points $x $y
                incr count
            }
        }
        if {$count == 0} {
            refuse "no transistor has its gate on $gate"
        }
    }
    set core [diffusion $points $folder]
    if {$core eq ""} {
        refuse "no diffusion under the gates"
    }

    # closure
    set unit [unit]
    set window [grow $core [expr {round($reach / $unit)}]]
    set rects [grab $window $taps $folder]
    set boxes [lmap rect $rects {lrange $rect 1 4}]
    if {![llength $boxes]} {
        refuse "no p+ tap ring around it"
    }
    set lattice [lattice $boxes $window [list $core]]
    lassign [flood $lattice $core] escaped filled
    if {$escaped} {
        set open [gaps $boxes $core $window]
        if {[llength $open] == 4} {
            refuse "no p+ tap ring around it"
        } elseif {[llength $open] > 1} {
            refuse "tap ring is open on the [join [lrange $open 0 end-1] {, }] and [lindex $open end] sides"
        } elseif {[llength $open] == 1} {
            refuse "tap ring is open on the $open side"
        }
        refuse "tap ring is open at a corner"
    }

    # taps bounding the fill
    dict with lattice {}
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set edge {}
    foreach {i j} $filled {
        foreach {di dj} {-1 0 1 0 0 -1 0 1} {
            set a [expr {$i + $di}]
            set b [expr {$j + $dj}]
            if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} continue
            if {[lindex $cover [expr {$a * $ny + $b}]]} {
                lappend edge [expr {([lindex $xs $a] + [lindex $xs $a+1]) / 2.0}] \
                    [expr {([lindex $ys $b] + [lindex $ys $b+1]) / 2.0}]
            }
        }
    }
    set members {}
    foreach group [groups $boxes] {
        if {[holds [lmap i $group {lindex $boxes $i}] $edge]} {
            lappend members {*}$group
        }
    }
    set outer [bounds [lmap i $members {lindex $boxes $i}]]
    set width [thinnest $lattice $filled]

    # net of the ring
    set best [lindex $members 0]
    foreach i $members {
        lassign [lindex $boxes $i] x0 y0 x1 y1
        lassign [lindex $boxes $best] a b c d
        if {($x1 - $x0) * ($y1 - $y0) > ($c - $a) * ($d - $b)} {
            set best $i
        }
    }
    lassign [lindex $rects $best] type x0 y0 x1 y1
    set net [net $type [expr {($x0 + $x1) / 2}] [expr {($y0 + $y1) / 2}] $folder $ported]

    # verdict
    set drawn $::rocsize::layout::ring_width
    set problems {}
    if {$width < round($drawn / $unit)} {
        lappend problems "tap ring is [um [expr {$width * $unit}]] um wide, under [um $drawn] um"
    }
    if {$net ne $supply} {
        lappend problems "tap ring is on $net, not $supply"
    }
    return [dict create ring [lmap value $outer {expr {$value * $unit}}] \
        width [expr {$width * $unit}] net $net reason [join $problems {; }]]
}

# The supply when the net through the tap at x y holds its port (or, in a
# cell without ports, its label); otherwise the names the net does hold.
proc ::rocsize::guard::net {type x y folder ported} {
    variable supply
    select clear
    box values $x $y $x $y
    select net $type
    set path [file join $folder net]
    quietly {select save $path}
    select clear

    set ports {}
    set labels {}
    set last ""
    foreach row [split [read_file $path.mag] \n] {
        set word [lindex $row 0]
        if {$word in {rlabel flabel}} {
            set last [lindex $row end]
            lappend labels $last
        } elseif {$word eq "port" && $last ne ""} {
            lappend ports $last
        } else {
            set last ""
        }
    }
    if {$supply in [expr {$ported ? $ports : $labels}]} {
        return $supply
    }
    set names [lsort -unique [concat $ports $labels]]
    if {![llength $names]} {
        return "an unlabelled net"
    }
    return [join $names ,]
}
