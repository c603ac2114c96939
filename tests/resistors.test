source [file join [file dirname [file normalize [info script]]] support.tcl]

proc case {name} {
    return [file join $::cases $name.spice]
}

proc check {schematic drawn} {
    return [::rocsize::resistors::check [case $schematic] [case $drawn]]
}

# name and drawn length of each row
proc drawn {rows} {
    set result {}
    foreach row $rows {
        if {![regexp {^(\S+) .* L \S+ +drawn (\S+)} $row -> name length]} {
            error "unreadable row: $row"
        }
        lappend result $name $length
    }
    return $result
}

# Mixer drawn and extracted as the layout build does it, once per run for
# each variant. A variant's lines run in Magic before the draw.
proc drawn_mixer {{variant plain} {prelude ""}} {
    global root env extracted
    if {[info exists extracted($variant)]} {
        return $extracted($variant)
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on the path"
    }
    set folder [scratch resistors mixer_$variant]
    set netlist [file join $folder mixer.spice]
    set script [file join $folder draw.tcl]
    write_file $script [string map [list @ROOT@ [list $root] @FOLDER@ [list $folder] @PRELUDE@ $prelude] {
        if {[catch {
            lappend auto_path [file join @ROOT@ lib]
            package require rocsize
            source [file join @ROOT@ lib rocsize layout.tcl]
            @PRELUDE@
            ::rocsize::layout::draw [::rocsize::sizing::load [file join @ROOT@ tests cases handcut.sizing.tcl]] mixer
            cd @FOLDER@
            gds write mixer.gds
            extract do local
            extract all
            extract all
            ext2spice lvs
            ext2spice hierarchy off
            ext2spice subcircuit top on
            ext2spice -o mixer.spice
        } message]} {
            puts stderr "error: $message"
            exit 1
        }
        quit -noprompt
    }]
    set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script </dev/null 2>@1} output]} {
        error "magic failed: $output"
    }
    if {![file exists $netlist]} {
        error "magic wrote no netlist: $output"
    }
    set extracted($variant) $netlist
    return $netlist
}

proc schematic {name sizing} {
    set path [file join [scratch resistors $name] mixer.spice]
    ::rocsize::netlist::write $sizing $path
    return $path
}

set sizing [::rocsize::sizing::load [file join $root tests cases handcut.sizing.tcl]]

# reading

test resistors-1.1 {continuations, case and u suffixes read as plain um} -body {
    set result {}
    foreach resistor [dict get [::rocsize::resistors::parse [case res_chain]] resistors] {
        lappend result [dict get $resistor name] [dict get $resistor type] [dict get $resistor length]
    }
    set result
} -result {X0 sky130_fd_pr__res_xhigh_po_0p35 2.5 x1 sky130_fd_pr__res_xhigh_po_0p35 2.5\
    X2 sky130_fd_pr__res_xhigh_po_0p35 10.0 X3 sky130_fd_pr__res_xhigh_po_0p35 10.0\
    X4 sky130_fd_pr__res_xhigh_po_0p35 10.0 X5 sky130_fd_pr__res_high_po_1p41 4.0\
    X6 sky130_fd_pr__res_generic_po 5.0}

test resistors-1.2 {three pieces joined only to each other merge into one chain} -body {
    set result {}
    foreach chain [::rocsize::resistors::chains [::rocsize::resistors::parse [case res_chain]]] {
        lappend result [dict get $chain name] [dict get $chain nets] [dict get $chain length]
    }
    set result
} -result {X0 {g1 vb} 2.5 x1 {vb g2} 2.5 X2+X3+X4 {vb vdd} 30.0 X5 {out vdd} 4.0 X6 {vss in} 5.0}

test resistors-1.3 {the ports come from the subcircuit line} -body {
    dict get [::rocsize::resistors::parse [case res_chain]] ports
} -result {vdd vss in out}

# comparison

test resistors-2.1 {an exact layout matches by net names} -body {
    drawn [check res_schematic res_exact]
} -result {XRB1 2.5 XRB2 2.5 XRBSW 30 XRL 4 XRG 5}

test resistors-2.2 {a chain of three pieces matches by its total length} -body {
    lindex [check res_schematic res_chain] 2
} -match glob -result {XRBSW *L 30 *drawn 30 *X2+X3+X4 between VB and VDD}

test resistors-2.3 {a length 1.05 percent long fails} -body {
    check res_schematic res_over
} -returnCodes error -result {resistors: XRL between VDD and OUT: length 4 um in the schematic, 4.042 um drawn as X3 between OUT and VDD}

test resistors-2.4 {a length 0.95 percent short passes} -body {
    drawn [check res_schematic res_inside]
} -result {XRB1 2.5 XRB2 2.5 XRBSW 30 XRL 3.962 XRG 5}

test resistors-2.5 {a resistor of the wrong type fails} -body {
    check res_schematic res_type
} -returnCodes error -result {resistors: XRL between VDD and OUT: type sky130_fd_pr__res_high_po_1p41 in the schematic, sky130_fd_pr__res_high_po_5p73 drawn as X3 between OUT and VDD}

test resistors-2.6 {a width that differs fails} -body {
    check res_schematic res_width
} -returnCodes error -result {resistors: XRG between IN and VSS: width 1 um in the schematic, 1.2 um drawn as X4 between VSS and IN}

test resistors-2.7 {a schematic resistor with nothing drawn fails} -body {
    check res_schematic res_missing
} -returnCodes error -result {resistors: XRL sky130_fd_pr__res_high_po_1p41 L=4 between VDD and OUT has no drawn partner}

test resistors-2.8 {a drawn resistor that the schematic lacks fails} -body {
    check res_schematic res_extra
} -returnCodes error -result {resistors: drawn X8 sky130_fd_pr__res_high_po_1p41 L=4 between OUT and VSS is not in the schematic}

test resistors-2.9 {two resistors between the same nets match in any order} -body {
    set result {}
    foreach schematic {par_schematic par_schematic_reverse} {
        foreach layout {par_drawn par_drawn_reverse} {
            lappend result [lsort -stride 2 [drawn [check $schematic $layout]]]
        }
    }
    lsort -unique $result
} -result {{XP1 2 XP2 5}}

test resistors-2.10 {the long one of two resistors between the same nets fails in any order} -body {
    set result {}
    foreach schematic {par_schematic par_schematic_reverse} {
        foreach layout {par_long par_long_reverse} {
            catch {check $schematic $layout} message
            lappend result [string match {resistors: XP2 between A and B: length 5 um in the schematic, 5.2 um drawn as X? between * and *} $message]
        }
    }
    set result
} -result {1 1 1 1}

test resistors-2.11 {a wrong length on the G1 resistor alone is reported under G1} -body {
    check res_schematic res_g1_long
} -returnCodes error -result {resistors: XRB1 between G1 and VB: length 2.5 um in the schematic, 2.6 um drawn as X0 between G1 and VB}

test resistors-2.12 {a wrong length on the G2 resistor alone is reported under G2} -body {
    check res_schematic res_g2_long
} -returnCodes error -result {resistors: XRB2 between G2 and VB: length 2.5 um in the schematic, 2.6 um drawn as X1 between VB and G2}

# inputs

test resistors-3.1 {a missing schematic fails} -body {
    check nothere res_exact
} -returnCodes error -match glob -result {resistors: cannot read *nothere.spice: couldn't open *}

test resistors-3.2 {a missing extracted netlist fails} -body {
    check res_schematic nothere
} -returnCodes error -match glob -result {resistors: cannot read *nothere.spice: couldn't open *}

test resistors-3.3 {a resistor length that is no number fails} -body {
    check res_schematic res_garbled
} -returnCodes error -match glob -result {resistors: *res_garbled.spice line 7: length 4.0.1 is not a length in um: X3 *}

test resistors-3.4 {a resistor line with its model among the nets fails} -body {
    check res_schematic res_shuffled
} -returnCodes error -match glob -result {resistors: *res_shuffled.spice line 7: cannot read the resistor: X3 *}

test resistors-3.5 {a resistor without a kit model fails} -body {
    check res_schematic res_ideal
} -returnCodes error -match glob -result {resistors: *res_ideal.spice line 8: not a kit resistor: R4 VSS IN 1k}

test resistors-3.6 {an empty netlist fails} -body {
    check res_schematic res_empty
} -returnCodes error -match glob -result {resistors: no devices in *res_empty.spice}

test resistors-3.7 {a schematic without resistors fails} -body {
    check res_none res_exact
} -returnCodes error -match glob -result {resistors: no resistor in *res_none.spice}

test resistors-3.8 {a resistor between unlabelled nets fails and names them} -body {
    check res_schematic res_unlabelled
} -returnCodes error -result [join {
    {resistors: drawn X0 sky130_fd_pr__res_xhigh_po_0p35 L=2.5 between a_120_400# and a_40_n80#: a_120_400# and a_40_n80# are not nets of the schematic, so the layout must label them}
    {resistors: drawn X1 sky130_fd_pr__res_xhigh_po_0p35 L=2.5 between a_40_n80# and a_300_400#: a_40_n80# and a_300_400# are not nets of the schematic, so the layout must label them}
    {resistors: drawn X2 sky130_fd_pr__res_xhigh_po_0p35 L=30 between a_40_n80# and VDD: a_40_n80# is not a net of the schematic, so the layout must label it}
} \n]

# drawn mixer

test resistors-4.1 {the drawn mixer matches the schematic of its sizing} -body {
    drawn [::rocsize::resistors::check [schematic sized $sizing] [drawn_mixer]]
} -result {XRB1 2.5 XRB2 2.5 XRBS1 30 XRBS2 30 XRT1 10 XRT2 10 XRBB1 3 XRBB2 3 XRL1 4 XRL2 4 XRREF 10}

test resistors-4.2 {the drawn mixer fails a schematic with longer feed resistors} -body {
    ::rocsize::resistors::check [schematic longer [dict replace $sizing rbsw_l 30.6]] [drawn_mixer]
} -returnCodes error -match glob -result [join {
    {resistors: XRBS1 between VDD and VB1: length 30.6 um in the schematic, 30 um drawn as *+*+* between * and *}
    {resistors: XRBS2 between VDD and VB2: length 30.6 um in the schematic, 30 um drawn as *+*+* between * and *}
} \n]

# Each resistor of a mirror-image pair, made long in the schematic alone,
# must be reported under its own nets.
foreach {resistor key nets} {
    XRB1 rb_l {G1 and VB1} XRB2 rb_l {G2 and VB2}
    XRBS1 rbsw_l {VDD and VB1} XRBS2 rbsw_l {VDD and VB2}
    XRBB1 rbb_l {GB_P and VBBUF} XRBB2 rbb_l {GB_N and VBBUF}
    XRL1 rl_l {VDD and BUF_P} XRL2 rl_l {VDD and BUF_N}
} {
    test resistors-4.3-$resistor "a long $resistor alone is reported between $nets" -body {
        set path [schematic $resistor $sizing]
        set text [contents $path]
        set length [dict get $sizing $key]
        set longer [expr {$length * 1.04}]
        if {![regsub -line "^($resistor \\S+ \\S+ \\S+ \\S+ L=)$length\$" $text "\\1$longer" text]} {
            error "no $resistor line with L=$length"
        }
        write_file $path $text
        catch {::rocsize::resistors::check $path [drawn_mixer]} message
        set message
    } -match glob -result "resistors: $resistor between $nets: length * um in the schematic, * um drawn as * between *"
}

# The two sides' bias rails labelled each with the other's name, so that
# each Rb runs from its gate to the other side's net. The feed resistors
# both come from VDD and pair either way.
test resistors-4.4 {the drawn mixer with its VB1 and VB2 labels crossed fails} -body {
    set crossed [drawn_mixer crossed {
        rename ::rocsize::layout::label ::rocsize::layout::label_as_drawn
        proc ::rocsize::layout::label {name type x y} {
            ::rocsize::layout::label_as_drawn [string map {VB1 VB2 VB2 VB1} $name] $type $x $y
        }
    }]
    ::rocsize::resistors::check [schematic crossed $sizing] $crossed
} -returnCodes error -match glob -result [join {
    {resistors: XRB1 sky130_fd_pr__res_xhigh_po_0p35 L=2.5 between G1 and VB1 has no drawn partner}
    {resistors: XRB2 sky130_fd_pr__res_xhigh_po_0p35 L=2.5 between G2 and VB2 has no drawn partner}
    {resistors: drawn X* sky130_fd_pr__res_xhigh_po_0p35 L=2.5 between G1 and VB2 is not in the schematic}
    {resistors: drawn X* sky130_fd_pr__res_xhigh_po_0p35 L=2.5 between G2 and VB1 is not in the schematic}
} \n]

# Transistors, capacitors and resistor chains on a net, each as model, the
# net's roles and the other nets, for telling whether a label sits on its
# schematic net. Names are compared in upper case.
proc neighbours {path net} {
    set found {}
    foreach line [split [string toupper [contents $path]] \n] {
        if {![regexp {^X\S*\s+(.*)$} $line -> rest]} continue
        set words {}
        foreach word [regexp -all -inline {\S+} $rest] {
            if {[string first = $word] < 0} {
                lappend words $word
            }
        }
        set model [lindex $words end]
        set nets [lrange $words 0 end-1]
        if {[string match *NFET* $model]} {
            lassign $nets drain gate source
            set nets [list $gate [lsort [list $drain $source]]]
        } elseif {![string match *CAP_MIM* $model]} {
            continue
        }
        if {$net in [concat {*}$nets]} {
            lappend found [list $model $nets]
        }
    }
    foreach chain [::rocsize::resistors::chains [::rocsize::resistors::parse $path]] {
        set nets [lsort [string toupper [dict get $chain nets]]]
        if {$net in $nets} {
            lappend found [list [string toupper [dict get $chain type]] $nets]
        }
    }
    return [lsort -unique $found]
}

test resistors-5.1 {every inner label of the drawn mixer sits on its schematic net} -body {
    set path [schematic labels $sizing]
    set result {}
    foreach net {G1 G2 VB1 VB2 GB_P GB_N BUF_P BUF_N VBBUF} {
        set wanted [neighbours $path $net]
        set drawn [neighbours [drawn_mixer] $net]
        if {![llength $wanted] || $drawn ne $wanted} {
            lappend result "$net: drawn $drawn, schematic $wanted"
        }
    }
    set result
} -result {}

test resistors-5.2 {twin labels swapped in the drawn netlist are told apart} -body {
    set path [schematic labels $sizing]
    set result {}
    foreach {a b} {G1 G2 VB1 VB2 GB_P GB_N BUF_P BUF_N} {
        set swapped [file join [scratch resistors swap_$a] mixer.spice]
        write_file $swapped [string map [list " $a " " $b " " $b " " $a "] [contents [drawn_mixer]]]
        lappend result $a [expr {[neighbours $swapped $a] ne [neighbours $path $a]}]
    }
    set result
} -result {G1 1 VB1 1 GB_P 1 BUF_P 1}

cleanupTests
