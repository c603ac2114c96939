source [file join [file dirname [file normalize [info script]]] support.tcl]
source [file join $root lib rocsize layout.tcl]

set work [scratch guard]
set drawn $::rocsize::layout::ring_width
set narrow [expr {$drawn - 0.01}]
set magicrc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set sizing_path [file join $root design mixer.sizing.tcl]

proc magic_run {script args} {
    global magicrc
    if {[auto_execok magic] eq ""} {
        error "magic is not on the path"
    }
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $magicrc $script {*}$args </dev/null 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# body run in Magic from the work folder
proc in_magic {name body} {
    global root work
    set script [file join $work $name.tcl]
    write_file $script [string map [list @LIB@ [list [file join $root lib]] @WORK@ [list $work] @BODY@ $body] {
lappend auto_path @LIB@
package require rocsize
source [file join @LIB@ rocsize layout.tcl]
source [file join @LIB@ rocsize guard.tcl]
cd @WORK@
if {[catch {@BODY@} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
}]
    return [magic_run $script]
}

# check-guard status and own lines
proc check_guard {args} {
    global root
    lassign [magic_run [file join $root bin check-guard.tcl] {*}$args] status output
    set lines [lsearch -all -inline -regexp [split $output \n] {^(MB?\d/MB?\d |guard: |check-guard: )}]
    return [list $status $lines]
}

# Copy of the real cell with body run on it, in NAME/mixer.gds. The body
# sees ring, the switch ring's outer box in um, reference, that of the
# reference pair, and drawn, the width of both.
proc faulted {name body} {
    global work
    file mkdir [file join $work $name]
    lassign [in_magic fault-$name [string map [list @NAME@ $name @BODY@ $body] {
        proc at {value} {
            return [expr {round($value / [magic::i2u 1])}]
        }
        proc edit {action layers x0 y0 x1 y1} {
            box values [at $x0] [at $y0] [at $x1] [at $y1]
            $action $layers
        }
        proc frame {action layers outer width} {
            lassign $outer x0 y0 x1 y1
            set a [expr {$x0 + $width}]
            set b [expr {$y0 + $width}]
            set c [expr {$x1 - $width}]
            set d [expr {$y1 - $width}]
            edit $action $layers $x0 $y0 $a $y1
            edit $action $layers $c $y0 $x1 $y1
            edit $action $layers $a $y0 $c $b
            edit $action $layers $a $d $c $y1
        }
        proc shrink {box by} {
            lassign $box x0 y0 x1 y1
            return [list [expr {$x0 + $by}] [expr {$y0 + $by}] [expr {$x1 - $by}] [expr {$y1 - $by}]]
        }
        gds read real/mixer.gds
        load mixer
        set found [::rocsize::guard::survey mixer]
        set ring [dict get [lsearch -inline -index 1 $found M1/M2] ring]
        set reference [dict get [lsearch -inline -index 1 $found MB1/MB2] ring]
        set drawn $::rocsize::layout::ring_width
        units internal
        @BODY@
        gds write @NAME@/mixer.gds
    }]] status output
    if {$status != 0} {
        error "the $name copy was not written: $output"
    }
    return [file join $work $name mixer.gds]
}

# real cell, as GDS and as .mag
file mkdir [file join $work real mag]
lassign [in_magic build [string map [list @SIZING@ [list $sizing_path]] {
    ::rocsize::layout::draw [::rocsize::sizing::load @SIZING@] mixer
    gds write real/mixer.gds
    cd real/mag
    writeall force
}]] status output
if {$status != 0} {
    error "the real cell was not drawn: $output"
}
set real [file join $work real mixer.gds]

proc um {value} {
    return [string trimright [string trimright [format %.3f $value] 0] .]
}

set wide [string map {. \\.} [um $drawn]]
set ring_line "^M1/M2 \\(G1 G2\\): ring \\S+ \\S+ \\S+ \\S+ um, $wide um wide, net VSS\$"
set buffer_line "^M3/M4 \\(GB_P GB_N\\): ring \\S+ \\S+ \\S+ \\S+ um, $wide um wide, net VSS\$"
set reference_line "^MB1/MB2 \\(VB1 VB2\\): ring \\S+ \\S+ \\S+ \\S+ um, $wide um wide, net VSS\$"

test guard-1.1 {the real cell passes, naming every pair} -body {
    lassign [check_guard $real] status lines
    list $status [llength $lines] [regexp $ring_line [lindex $lines 0]] [regexp $buffer_line [lindex $lines 1]] \
        [regexp $reference_line [lindex $lines 2]]
} -result {0 3 1 1 1}

test guard-1.2 {the real cell passes read from its .mag} -body {
    lassign [check_guard [file join $work real mag mixer.mag]] status lines
    list $status [llength $lines] [regexp $ring_line [lindex $lines 0]] [regexp $buffer_line [lindex $lines 1]] \
        [regexp $reference_line [lindex $lines 2]]
} -result {0 3 1 1 1}

test guard-1.3 {the layout can come from ROCSIZE_LAYOUT} -body {
    set env(ROCSIZE_LAYOUT) $real
    try {
        lassign [check_guard] status lines
    } finally {
        unset env(ROCSIZE_LAYOUT)
    }
    list $status [llength $lines]
} -result {0 3}

test guard-2.1 {the switch ring removed fails} -body {
    check_guard [faulted removed {
        frame erase allpactivetap,li $ring $drawn
    }]
} -match glob -result {1 {{M1/M2 (G1 G2): no closed ring} {M3/M4 *} {MB1/MB2 *} {guard: M1/M2: no p+ tap ring around it}}}

test guard-2.2 {the switch ring cut on its left side fails} -body {
    check_guard [faulted cut {
        lassign $ring x0 y0 x1 y1
        set middle [expr {($y0 + $y1) / 2.0}]
        edit erase allpactivetap,li $x0 [expr {$middle - 0.25}] [expr {$x0 + $drawn}] [expr {$middle + 0.25}]
    }]
} -match glob -result {1 {{M1/M2 (G1 G2): no closed ring} {M3/M4 *} {MB1/MB2 *} {guard: M1/M2: tap ring is open on the left side}}}

test guard-2.3 {the switch ring taken off VSS and labelled as another net fails} -body {
    check_guard [faulted net {
        frame erase viali $ring $drawn
        lassign $ring x0 y0 x1 y1
        set x [at [expr {$x0 + $drawn / 2.0}]]
        set y [at [expr {($y0 + $y1) / 2.0}]]
        box values $x $y $x $y
        label VGUARD center li
    }]
} -match glob -result [list 1 [list "M1/M2 (G1 G2): ring * um, [um $drawn] um wide, net VGUARD" {M3/M4 *} {MB1/MB2 *} \
    {guard: M1/M2: tap ring is on VGUARD, not VSS}]]

# Listed miss: on the committed sizing, whose reference pair has four
# fingers, the guard still refuses the cut ring but names a corner, because
# it finds no gap on any side.
test guard-2.4 {the reference pair's ring cut on its bottom side fails} -constraints knownMiss -body {
    check_guard [faulted reference {
        lassign $reference x0 y0 x1 y1
        set middle [expr {($x0 + $x1) / 2.0}]
        edit erase allpactivetap,li [expr {$middle - 0.25}] $y0 [expr {$middle + 0.25}] [expr {$y0 + $drawn}]
    }]
} -match glob -result {1 {{M1/M2 *} {M3/M4 *} {MB1/MB2 (VB1 VB2): no closed ring} {guard: MB1/MB2: tap ring is open on the bottom side}}}

# The ring's outer 0.05 um comes off and goes back to leave the width
# asked for, so that both widths take the same path.
proc narrowed {name width} {
    faulted $name [string map [list @WIDTH@ $width] {
        frame erase allpactivetap,li $ring 0.05
        frame paint psd,li [shrink $ring [expr {$drawn - @WIDTH@}]] [expr {@WIDTH@ - $drawn + 0.05}]
    }]
}

test guard-3.1 {a switch ring 0.01 um under the drawn width fails} -body {
    check_guard [narrowed narrow $narrow]
} -match glob -result [list 1 [list "M1/M2 (G1 G2): ring * um, [um $narrow] um wide, net VSS" {M3/M4 *} {MB1/MB2 *} \
    "guard: M1/M2: tap ring is [um $narrow] um wide, under [um $drawn] um"]]

test guard-3.2 {a switch ring redrawn at the drawn width passes} -body {
    lassign [check_guard [narrowed full $drawn]] status lines
    list $status [llength $lines] [regexp $ring_line [lindex $lines 0]]
} -result {0 3 1}

test guard-4.1 {a missing layout file fails} -body {
    check_guard [file join $work nowhere mixer.gds]
} -result [list 1 [list "check-guard: no layout file [file join $work nowhere mixer.gds]"]]

test guard-4.2 {an unknown option fails} -body {
    check_guard -layout
} -result {1 {{check-guard: unknown option -layout; give one .gds or .mag file}}}

test guard-4.3 {a file that is no layout fails} -body {
    check_guard $sizing_path
} -result [list 1 [list "check-guard: cannot tell what layout '$sizing_path' is; give one .gds or .mag file"]]

test guard-4.4 {two layouts at once fail} -body {
    check_guard $real $real
} -result [list 1 [list "check-guard: one layout at a time, not 2: $real $real"]]

test guard-4.5 {a .mag file that is not Magic's fails} -body {
    set path [file join $work garbled mixer.mag]
    file mkdir [file dirname $path]
    write_file $path "mixer M1 M2\n"
    check_guard $path
} -result [list 1 [list "check-guard: [file join $work garbled mixer.mag] is not a Magic layout"]]

test guard-4.6 {a .gds file of garbage fails} -body {
    set path [file join $work garbled mixer.gds]
    file mkdir [file dirname $path]
    write_file $path [string repeat "not a stream file " 40]
    check_guard $path
} -result [list 1 [list "check-guard: [file join $work garbled mixer.gds] holds no cell mixer and no single top cell"]]

# A window grown 5 nm at a time never holds the whole diffusion, which must
# be refused rather than judged.
test guard-5.1 {diffusion that still reaches past its window fails as undecided} -body {
    lassign [in_magic undecided {
        gds read real/mixer.gds
        load mixer
        set ::rocsize::guard::reach 0.005
        set found [::rocsize::guard::survey mixer]
        foreach entry $found {
            puts "reason [dict get $entry pair] [dict get $entry reason]"
        }
    }] status output
    list $status [regexp -line {^reason M1/M2 the diffusion under the gates still reaches past 0\.005 um of margin after 8 windows$} $output]
} -result {0 1}

cleanupTests
