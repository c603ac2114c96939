source [file join [file dirname [file normalize [info script]]] support.tcl]

set rocsize [file join $root bin rocsize]
set committed [file join $root design mixer.sizing.tcl]
set sizing [::rocsize::sizing::load $committed]
set handcut [file join $cases handcut.sizing.tcl]

# W and nf of one device line
proc device {text name} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq $name} {
            if {![regexp {\mW=(\S+)} $line -> width] || ![regexp {\mnf=(\S+)} $line -> fingers]} {
                error "$name has no W or nf: $line"
            }
            return [list $width $fingers]
        }
    }
    error "no device $name"
}

proc leftovers {folder} {
    return [lsort [glob -nocomplain -tails -directory $folder *]]
}

test netlist-1.1 {M1 and M2 get the total width of all fingers} -body {
    set text [::rocsize::netlist::text $sizing]
    set expected [expr {[dict get $sizing sw_w] * [dict get $sizing sw_nf]}]
    set result {}
    foreach name {XM1 XM2} {
        lassign [device $text $name] width fingers
        lappend result [near $width $expected 1e-9] [expr {$fingers == [dict get $sizing sw_nf]}]
    }
    set result
} -result {1 1 1 1}

test netlist-1.2 {ten micron fingers times six read 60 um with nf = 6} -body {
    set text [::rocsize::netlist::text [::rocsize::sizing::check \
        [dict merge $sizing {sw_w 10 sw_nf 6}]]]
    device $text XM2
} -result {60 6}

test netlist-1.3 {a finger width on the 5 nm grid keeps every digit of the total} -body {
    set text [::rocsize::netlist::text [::rocsize::sizing::check \
        [dict merge $sizing {sw_w 10.005 sw_nf 12}]]]
    device $text XM1
} -result {120.06 12}

test netlist-1.4 {the subcircuit ports are VDD VSS LO_P LO_N IF_P IF_N RF} -body {
    set text [::rocsize::netlist::text $sizing]
    regexp -line {^\.subckt mixer (.*)$} $text -> ports
    set ports
} -result {VDD VSS LO_P LO_N IF_P IF_N RF}

test netlist-1.5 {cells/mixer.spice is the netlist of the committed sizing} -body {
    set command "bin/rocsize netlist design/mixer.sizing.tcl cells/mixer.spice"
    expr {[contents [file join $root cells mixer.spice]] eq [::rocsize::netlist::text $sizing $command]}
} -result 1

# command line

test netlist-2.1 {rocsize netlist writes the netlist and no temporary file} -body {
    set folder [scratch netlist written]
    set output [file join $folder mixer.spice]
    exec tclsh $rocsize netlist $committed $output
    list [leftovers $folder] \
        [expr {[contents $output] eq [::rocsize::netlist::text $sizing "bin/rocsize netlist $committed $output"]}]
} -result {mixer.spice 1}

test netlist-2.2 {a target in a missing folder exits non-zero and writes nothing} -body {
    set folder [scratch netlist missing]
    set status [catch {exec tclsh $rocsize netlist $committed [file join $folder absent mixer.spice]}]
    list $status [leftovers $folder]
} -result {1 {}}

test netlist-2.3 {a target that is a folder exits non-zero and is left as it was} -body {
    set folder [scratch netlist folder]
    file mkdir [file join $folder mixer.spice]
    write_file [file join $folder mixer.spice keep] kept
    set status [catch {exec tclsh $rocsize netlist $committed [file join $folder mixer.spice]}]
    list $status [leftovers $folder] [leftovers [file join $folder mixer.spice]]
} -result {1 mixer.spice keep}

test netlist-2.4 {a failed sizing leaves the old netlist and no temporary file} -body {
    set folder [scratch netlist old]
    set output [file join $folder mixer.spice]
    write_file $output "old netlist\n"
    set bad [file join $folder bad.sizing.tcl]
    write_file $bad [string map {"sw_nf     12" "sw_nf     11"} [contents $handcut]]
    set status [catch {exec tclsh $rocsize netlist $bad $output}]
    list $status [leftovers $folder] [contents $output]
} -result {1 {bad.sizing.tcl mixer.spice} {old netlist
}}

test netlist-3.1 {the switch core of the ideal-drive case is the hand cut's netlist's} -body {
    set core [split [string trim [contents [file join $cases switch_core.spice]]] \n]
    set lines [lrange $core 2 end-1]
    set netlist [split [::rocsize::netlist::text [::rocsize::sizing::load $handcut]] \n]
    set missing {}
    foreach line $lines {
        if {$line ni $netlist} {
            lappend missing $line
        }
    }
    set switch_lines [lsearch -all -inline -regexp $netlist {^X(M1|M2|MD1|MD2|RB1|RB2|RBS1|RBS2|MB1|MB2|MDB\d+|CBP1|CBP2|CC1|CC2|CSP\d+|CSN\d+) }]
    list [llength $lines] [llength $switch_lines] $missing
} -result {26 26 {}}

# switch core

proc core_lines {text} {
    return [lsearch -all -inline -not -regexp [split [string trimright $text \n] \n] {^\*}]
}

test netlist-4.1 {the switch core of the hand cut is the ideal-drive case's, line for line} -body {
    set core [core_lines [::rocsize::netlist::core [::rocsize::sizing::load $handcut]]]
    set case [core_lines [contents [file join $cases switch_core.spice]]]
    set netlist [split [::rocsize::netlist::text [::rocsize::sizing::load $handcut]] \n]
    set missing {}
    foreach line [lrange $core 1 end-1] {
        if {$line ni $netlist} {
            lappend missing $line
        }
    }
    list [expr {$core eq $case}] [llength $core] $missing
} -result {1 28 {}}

test netlist-4.2 {the switch core takes the mixer's ports with the buffer outputs for the LO} -body {
    lindex [split [::rocsize::netlist::core $sizing] \n] 0
} -result {.subckt switch_core VDD VSS BUF_P BUF_N IF_P IF_N RF}

test netlist-4.3 {three Cs units a side and a new switch width reach the core, and no buffer device does} -body {
    set other [::rocsize::sizing::check [dict merge $sizing {sw_w 7.5 sw_nf 10 cs_n 3}]]
    set core [lrange [core_lines [::rocsize::netlist::core $other]] 1 end-1]
    set mixer [split [::rocsize::netlist::text $other] \n]
    set names {}
    set missing 0
    foreach line $core {
        lappend names [lindex $line 0]
        if {$line ni $mixer} {
            incr missing
        }
    }
    list $names [device [join $core \n] XM2] $missing
} -result {{XM1 XM2 XMD1 XMD2 XRB1 XRB2 XRBS1 XRBS2 XMB1 XMB2 XMDB1 XMDB2 XMDB3 XMDB4 XMDB5 XMDB6 XMDB7 XMDB8 XCBP1 XCBP2 XCC1 XCC2 XCSP1 XCSN1 XCSP2 XCSN2 XCSP3 XCSN3} {75 10} 0}

test netlist-4.4 {a command puts its note above the switch core} -body {
    lrange [split [::rocsize::netlist::core $sizing "bin/rocsize test"] \n] 0 1
} -result {{* switch core of mixer, written by bin/rocsize test; do not edit} {.subckt switch_core VDD VSS BUF_P BUF_N IF_P IF_N RF}}

cleanupTests
