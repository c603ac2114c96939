set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]

proc fail {message} {
    puts stderr "check-guard: $message"
    exit 1
}

# Magic hands a script its whole command line, so the layout is whatever
# follows this script there.
proc layout_path {} {
    global argv root env
    set here [file normalize [info script]]
    set words {}
    set seen 0
    foreach word $argv {
        if {$seen} {
            lappend words $word
        } elseif {[file normalize $word] eq $here} {
            set seen 1
        }
    }
    if {[lindex $words 0] eq "--"} {
        set words [lrange $words 1 end]
    }
    if {[llength $words] > 1} {
        fail "one layout at a time, not [llength $words]: [join $words { }]"
    }
    if {[llength $words] == 1} {
        set path [lindex $words 0]
    } elseif {[info exists env(ROCSIZE_LAYOUT)] && $env(ROCSIZE_LAYOUT) ne ""} {
        set path $env(ROCSIZE_LAYOUT)
    } else {
        set path [file join $root build gds mixer.gds]
    }
    if {[string match -* $path]} {
        fail "unknown option $path; give one .gds or .mag file"
    }
    set kind [string tolower [file extension $path]]
    if {$kind ni {.gds .gds2 .mag}} {
        fail "cannot tell what layout '$path' is; give one .gds or .mag file"
    }
    if {![file isfile $path]} {
        fail "no layout file $path"
    }
    return [file normalize $path]
}

# The cell checked is the one named after the file, or else the only top
# cell that the file brought in.
proc read_layout {path} {
    set cell [file rootname [file tail $path]]
    if {[file extension $path] eq ".mag"} {

        # header first, as Magic crashes loading a .mag that is not one
        set channel [open $path r]
        set first [gets $channel]
        close $channel
        if {[string trim $first] ne "magic"} {
            fail "$path is not a Magic layout"
        }
        load $path
    } else {
        set before [cellname list topcells]
        gds read $path
        if {![::rocsize::guard::present $cell]} {
            set new [lmap name [cellname list topcells] {
                if {$name in $before || $name eq "(UNNAMED)"} continue
                set name
            }]
            if {[llength $new] != 1} {
                fail "$path holds no cell $cell and no single top cell"
            }
            set cell [lindex $new 0]
        }
    }
    if {![::rocsize::guard::present $cell]} {
        fail "$path holds no cell $cell"
    }
    load $cell
    select top cell
    lassign [box values] x0 y0 x1 y1
    select clear
    if {$x0 == $x1 || $y0 == $y1} {
        fail "$path holds no layout in cell $cell"
    }
    return $cell
}

set path [layout_path]
if {[catch {
    package require rocsize
    source [file join $root lib rocsize guard.tcl]
    set cell [read_layout $path]
    set found [::rocsize::guard::survey $cell]
} message]} {
    fail $message
}
foreach entry $found {
    puts [::rocsize::guard::line $entry]
}
set failures [::rocsize::guard::failures $found]
if {[llength $failures]} {
    flush stdout
    puts stderr [join $failures \n]
    exit 1
}
quit -noprompt
