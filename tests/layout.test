package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require rocsize

set scratch [file join $root build test layout]
file mkdir $scratch

# Run a Tcl script in Magic with the kit's technology, in the scratch folder;
# returns the exit status and everything Magic printed.
proc in_magic {name body} {
    global root scratch env
    if {[auto_execok magic] eq ""} {
        error "magic is not on the path"
    }
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set script [file join $scratch $name.tcl]
    set channel [open $script w]
    puts $channel "lappend auto_path [list [file join $root lib]]"
    puts $channel "package require rocsize"
    puts $channel "source [list [file join $root lib rocsize layout.tcl]]"
    puts $channel "cd [list $scratch]"
    puts $channel "if {\[catch {$body} message\]} {puts stderr \"error: \$message\"; exit 1}"
    puts $channel "quit -noprompt"
    close $channel
    set status 0
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "magic did not run: $output"
        }
        set status [lindex $code 2]
    }
    return [list $status $output]
}

# Sum of the extracted nfet widths in a SPICE file, in um.
proc extracted_width {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        if {![string match -nocase x* $line] || ![string match *nfet_01v8* $line]} continue
        if {![regexp {\mw=([0-9.eE+-]+)} $line - width]} {
            error "no width in: $line"
        }
        set total [expr {$total + $width}]
        incr found
    }
    if {$found == 0} {
        error "no transistor in $path"
    }
    return $total
}

# Width the netlist writer gives the switch of the given finger count.
proc netlist_width {sizing fingers} {
    set text [::rocsize::netlist::text [dict replace $sizing sw_nf $fingers]]
    regexp -line {^XM1 .* W=(\S+) nf=} $text - width
    return $width
}

set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]

foreach fingers {1 6} {
    test layout-width-$fingers "switch with $fingers fingers extracts the netlist's width" -body {
        set cell switch$fingers
        lassign [in_magic $cell [string map [list @SIZING@ [list $sizing] @N@ $fingers @CELL@ $cell] {
            ::rocsize::layout::switch_device @SIZING@ @N@ @CELL@
            extract all
            ext2spice lvs
            ext2spice -o @CELL@.spice
        }]] status output
        if {$status != 0} {
            error "magic exited with $status: $output"
        }
        set drawn [extracted_width [file join $scratch $cell.spice]]
        set wanted [netlist_width $sizing $fingers]
        expr {abs($drawn - $wanted) <= 0.01 * $wanted ? "ok" : "extracted $drawn, netlist $wanted"}
    } -result ok
}

test layout-missing-key "a sizing without a key fails the draw by name" -body {
    set partial [dict remove $sizing sw_w]
    lassign [in_magic missing [string map [list @SIZING@ [list $partial]] {
        ::rocsize::layout::draw @SIZING@ missing
    }]] status output
    list $status [string match "*sizing: sw_w is missing*" $output]
} -result {1 1}

# Narrow fingers once put the gate stack's third metal on the IF stack's.
foreach width {2.0 2.66 3.93} {
    test layout-narrow-$width "switch fingers of $width um draw without a DRC error" -body {
        lassign [in_magic narrow [string map [list @SIZING@ [list [dict replace $sizing sw_w $width]]] {
            ::rocsize::layout::draw @SIZING@ narrow
            select top cell
            drc euclidean on
            drc style drc(full)
            drc check
            drc catchup
            puts "errors [drc list count total]"
        }]] status output
        if {$status != 0} {
            error "magic exited with $status: $output"
        }
        regexp -line {^errors (\d+)} $output - count
        set count
    } -result 0
}

test layout-parts "the drawing lists its plates, ringed devices and resistors" -body {
    lassign [in_magic parts [string map [list @SIZING@ [list $sizing]] {
        set drawn [::rocsize::layout::draw @SIZING@ parts]
        foreach kind {mim device resistor} {
            puts "$kind [llength [lsearch -all -index 0 [dict get $drawn parts] $kind]]"
        }
    }]] status output
    # the bias field splits each long resistor into an odd count of pieces
    set pieces 8
    foreach key {rbsw_l rbsw_l rref_l} {
        set count [expr {int(ceil([dict get $sizing $key] / 12.0))}]
        incr pieces [expr {$count % 2 ? $count : $count + 1}]
    }
    set wanted [list "mim [expr {2 * [dict get $sizing cs_n] + 6}]" "device 4" "resistor $pieces"]
    expr {[regexp -inline -all -line {^(?:mim|device|resistor) \d+$} $output] eq $wanted ? "ok" : $output}
} -result ok

# Transistor fingers of a SPICE file as sorted {drain-source gate w l},
# one entry per finger, with widths and lengths in um.
proc fingers_of {text} {
    set found {}
    foreach line [split $text \n] {
        if {![string match -nocase x* $line] || ![string match *nfet_01v8* $line]} continue
        set words {}
        set values [dict create nf 1]
        foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
            if {[regexp {^(\w+)=(\S+)$} $word - name value]} {
                dict set values [string tolower $name] $value
            } else {
                lappend words [string toupper $word]
            }
        }
        lassign $words drain gate source
        set count [dict get $values nf]
        set width [format %.3f [expr {double([dict get $values w]) / $count}]]
        set length [format %.3f [dict get $values l]]
        for {set k 0} {$k < $count} {incr k} {
            lappend found [list [lsort [list $drain $source]] $gate $width $length]
        }
    }
    return [lsort $found]
}

# The reference rows hold half the fingers of a device each, so a half of
# odd count ends on a drain beside its dummy.
foreach fingers {8 6} {
    test layout-references-$fingers "with $fingers reference fingers every drawn finger is one the netlist writes" -body {
        set other [dict replace $sizing bsw_nf $fingers]
        set cell references$fingers
        lassign [in_magic $cell [string map [list @SIZING@ [list $other] @CELL@ $cell] {
            ::rocsize::layout::draw @SIZING@ @CELL@
            extract all
            ext2spice lvs
            ext2spice hierarchy off
            ext2spice -o @CELL@.spice
        }]] status output
        if {$status != 0} {
            error "magic exited with $status: $output"
        }
        set channel [open [file join $scratch $cell.spice] r]
        set drawn [fingers_of [read $channel]]
        close $channel
        set wanted [fingers_of [::rocsize::netlist::text $other]]
        expr {$drawn eq $wanted ? "same" : "drawn $drawn\nnetlist $wanted"}
    } -result same
}

cleanupTests
