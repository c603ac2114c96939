source [file join [file dirname [file normalize [info script]]] support.tcl]

set views [file join $root views]

# ports of instance x1 in the netlist xschem writes for the testbench of a
# views folder
proc instance_ports {folder} {
    set output [scratch views netlist [file tail $folder]]
    set here [pwd]
    cd $folder
    try {
        exec env HOME=$output xschem -n -q -x -o $output --netlist_filename mixer_tb.spice mixer_tb.sch
    } finally {
        cd $here
    }
    set lines [split [contents [file join $output mixer_tb.spice]] \n]
    set found [lsearch -all -inline -regexp $lines {^x1 }]
    if {[llength $found] != 1} {
        error "views: the testbench netlist holds [llength $found] lines of x1"
    }
    set words [lindex $found 0]
    if {[lindex $words end] ne "mixer"} {
        error "views: x1 is not an instance of mixer: [lindex $found 0]"
    }
    return [string toupper [lrange $words 1 end-1]]
}

proc subcircuit_ports {} {
    set lines [split [contents [file join $::root cells mixer.spice]] \n]
    return [lrange [lindex [lsearch -all -inline -regexp $lines {^\.subckt mixer }] 0] 2 end]
}

test views-1.1 {the symbol's testbench instance lists the subcircuit's ports in order} -body {
    list [instance_ports $views] [subcircuit_ports]
} -result [list {VDD VSS LO_P LO_N IF_P IF_N RF} {VDD VSS LO_P LO_N IF_P IF_N RF}]

test views-1.2 {a symbol with LO_P and LO_N swapped netlists in another order} -body {
    set copy [scratch views swapped]
    foreach name {mixer.sym mixer_tb.sch xschemrc} {
        file copy [file join $views $name] $copy
    }
    set path [file join $copy mixer.sym]
    set text [contents $path]
    set text [string map {"name=LO_P dir=inout sim_pinnumber=3" "name=LO_P dir=inout sim_pinnumber=4"
        "name=LO_N dir=inout sim_pinnumber=4" "name=LO_N dir=inout sim_pinnumber=3"} $text]
    write_file $path $text
    expr {[instance_ports $copy] eq [subcircuit_ports]}
} -result 0

test views-1.3 {a testbench without the symbol fails} -body {
    set copy [scratch views missing]
    foreach name {mixer_tb.sch xschemrc} {
        file copy [file join $views $name] $copy
    }
    instance_ports $copy
} -returnCodes error -result {child process exited abnormally}

cleanupTests
