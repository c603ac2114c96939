source [file join [file dirname [file normalize [info script]]] support.tcl]

set rocsize [file join $root bin rocsize]
set duration 200e-9

# figures of the ports bench on a case netlist, through the sign-off post command
proc run_case {case} {
    set folder [scratch ports $case]
    ::rocsize::ngspice::run [file join $::root benches ports.sp] [file join $::cases $case.spice] $folder
    set figures [dict create]
    foreach line [split [string trim [exec tclsh $::rocsize post ports $folder]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            error "post printed an unparsed line: $line"
        }
        dict set figures $name $value
    }
    return $figures
}

# R and X each within a fraction of the expected values
proc agrees {figures port expected fraction} {
    lassign $expected r x
    set found [list [dict get $figures ${port}_r_ohm] [dict get $figures ${port}_x_ohm]]
    foreach value $found want [list $r $x] {
        if {abs($value - $want) > $fraction * abs($want)} {
            return "$port reads $found, expected $expected"
        }
    }
    return ok
}

proc series {r c frequency} {
    return [list $r [expr {-1.0 / (2 * acos(-1) * $frequency * $c)}]]
}

proc multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc add {args} {
    set sum {0.0 0.0}
    foreach value $args {
        set sum [list [expr {[lindex $sum 0] + [lindex $value 0]}] [expr {[lindex $sum 1] + [lindex $value 1]}]]
    }
    return $sum
}

# waveform table of two phasors behind a resistor, written as ngspice writes it
proc write_port {path frequency source port {names {lo_p_src lo_p}}} {
    set lines [list "time v([lindex $names 0]) v([lindex $names 1])"]
    for {set k 0} {$k <= 6000} {incr k} {
        set time [expr {$k * 50e-12}]
        set phase [expr {2 * acos(-1) * $frequency * ($time - 100e-9)}]
        set row [list $time]
        foreach pair [list $source $port] {
            lassign $pair re im
            lappend row [expr {$re * cos($phase) - $im * sin($phase)}]
        }
        lappend lines [join $row " "]
    }
    write_file $path [join $lines \n]\n
}

# known network

test ports-1.1 {a series RC on each LO side reads its own R and X within 2 percent} -body {
    set figures [run_case ports_rc]
    list [agrees $figures lo_p [series 120 2e-12 915e6] 0.02] [agrees $figures lo_n [series 80 3e-12 915e6] 0.02]
} -result {ok ok}

test ports-1.1a {the small in-phase LO probe reads the same networks within 2 percent} -body {
    set figures [run_case ports_rc]
    list [agrees $figures lo_probe_p [series 120 2e-12 915e6] 0.02] [agrees $figures lo_probe_n [series 80 3e-12 915e6] 0.02]
} -result {ok ok}

test ports-1.2 {the RF port reads the series RC of the case at 925 MHz within 2 percent} -body {
    agrees [run_case ports_rc] rf [series 30 5e-12 925e6] 0.02
} -result ok

test ports-1.3 {the IF pair reads twice its series RC at 10 MHz within 2 percent} -body {
    lassign [series 200 100e-12 10e6] r x
    agrees [run_case ports_rc] if_diff [list [expr {2 * $r}] [expr {2 * $x}]] 0.02
} -result ok

test ports-1.4 {the LO pair of unequal sides reads the differential impedance of the two networks} -body {
    # Zd = 2 (Zp (50 + Zn) + Zn (50 + Zp)) / (100 + Zp + Zn) with antiphase 50 ohm sources
    set zp [series 120 2e-12 915e6]
    set zn [series 80 3e-12 915e6]
    set top [add [multiply $zp [add {50 0} $zn]] [multiply $zn [add {50 0} $zp]]]
    lassign [::rocsize::ports::divide $top [add {100 0} $zp $zn]] r x
    set figures [run_case ports_rc]
    list [agrees $figures lo_diff [list [expr {2 * $r}] [expr {2 * $x}]] 0.02] \
        [agrees $figures lo_probe_diff [list [expr {2 * $r}] [expr {2 * $x}]] 0.02]
} -result {ok ok}

# impedance from phasors

test ports-2.1 {a port of 100 - j50 ohm behind 50 ohm reads its impedance} -body {
    # V = Vs Z / (50 + Z) with Vs = 1
    set port [::rocsize::ports::divide {100 -50} {150 -50}]
    set path [file join [scratch ports phasor] ports.dat]
    write_port $path 915e6 {1 0} $port
    set table [::rocsize::dft::read_table $path]
    lassign [::rocsize::ports::impedance $table lo_p_src lo_p 915e6] r x
    list [near $r 100 1e-3] [near $x -50 1e-3]
} -result {1 1}

test ports-2.2 {source and port swapped give a different, wrong impedance} -body {
    set port [::rocsize::ports::divide {100 -50} {150 -50}]
    set path [file join [scratch ports swapped] ports.dat]
    write_port $path 915e6 $port {1 0}
    set table [::rocsize::dft::read_table $path]
    lassign [::rocsize::ports::impedance $table lo_p_src lo_p 915e6] r x
    expr {abs($r - 100) > 10 || abs($x + 50) > 10}
} -result 1

test ports-2.3 {a port that draws no current at the tone fails} -body {
    set path [file join [scratch ports open] ports.dat]
    write_port $path 915e6 {1 0} {1 0}
    ::rocsize::ports::impedance [::rocsize::dft::read_table $path] lo_p_src lo_p 915e6
} -returnCodes error -result {ports: no current at the probe frequency}

test ports-2.4 {a probe off the coherent grid fails} -body {
    set path [file join [scratch ports grid] ports.dat]
    write_port $path 915e6 {1 0} {0.5 0}
    ::rocsize::ports::impedance [::rocsize::dft::read_table $path] lo_p_src lo_p 917e6
} -returnCodes error -match glob -result {dft: 917e6 Hz does not fit a whole number of periods*}

# post inputs

proc post_case {name edit} {
    set folder [scratch ports post $name]
    foreach file {ports_rf.dat ports_if.dat ports_lo.dat ports.stim} {
        file copy [file join $::root build tests ports ports_rc $file] [file join $folder $file]
    }
    apply [list {folder} $edit] $folder
    return $folder
}

test ports-3.1 {the post fails without the IF waveform} -setup {
    run_case ports_rc
} -body {
    ::rocsize::ports::figures [post_case missing {file delete [file join $folder ports_if.dat]}]
} -returnCodes error -match glob -result {ports: no waveform file */ports_if.dat}

test ports-3.1a {the post fails without the LO probe waveform} -setup {
    run_case ports_rc
} -body {
    ::rocsize::ports::figures [post_case nolo {file delete [file join $folder ports_lo.dat]}]
} -returnCodes error -match glob -result {ports: no waveform file */ports_lo.dat}

test ports-3.1b {an LO probe run the same as the first has no current step and fails} -setup {
    run_case ports_rc
} -body {
    ::rocsize::ports::figures [post_case nostep {file copy -force [file join $folder ports_rf.dat] [file join $folder ports_lo.dat]}]
} -returnCodes error -result {ports: no current at the probe frequency}

test ports-3.2 {the post fails on a garbled stimulus line} -setup {
    run_case ports_rc
} -body {
    ::rocsize::ports::figures [post_case garbled {write_file [file join $folder ports.stim] "flo 915e6\nfrf nine\nfif 10e6\n"}]
} -returnCodes error -match glob -result {bench: *ports.stim:2: expected a name and a number: frf nine}

test ports-3.3 {the post fails when the stimulus lacks the IF probe frequency} -setup {
    run_case ports_rc
} -body {
    ::rocsize::ports::figures [post_case short {write_file [file join $folder ports.stim] "flo 915e6\nfrf 925e6\n"}]
} -returnCodes error -match glob -result {bench: *ports.stim lacks fif}

test ports-3.4 {the post fails when a waveform lacks a port's vector} -setup {
    run_case ports_rc
} -body {
    ::rocsize::ports::figures [post_case vector {
        set path [file join $folder ports_rf.dat]
        set text [contents $path]
        write_file $path [regsub {v\(rf\)} $text {v(rx)}]
    }]
} -returnCodes error -match glob -result {ports: *ports_rf.dat has no vector v(rf)}

# hand value of the LO input

set fixed [regsub -all -line {^#.*$} [contents [file join $cases firstcut_parameters.tcl]] ""]

test ports-4.1 {the LO hand value is Rt across Cin in series with the gate, worked out apart} -body {
    set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    set hand [::rocsize::ports::hand $sizing [dict get $fixed tt]]
    set omega [expr {2 * acos(-1) * 915e6}]
    set gate [list [dict get $hand rbb_ohm] [expr {-1.0 / ($omega * [dict get $hand gate_ff] * 1e-15)}]]
    # admittances add: 1/Rt + 1/(1/(j w Cin) + Rbb || Cg)
    lassign $gate rbb xg
    set size [expr {$rbb ** 2 + $xg ** 2}]
    set branch [list [expr {$rbb * $xg ** 2 / $size}] [expr {$rbb ** 2 * $xg / $size - 1.0 / ($omega * [dict get $hand cin_ff] * 1e-15)}]]
    lassign [::rocsize::ports::divide {1 0} $branch] g b
    set g [expr {$g + 1.0 / [dict get $hand rt_ohm]}]
    lassign [::rocsize::ports::divide {1 0} [list $g $b]] r x
    list [near [dict get $hand r_ohm] $r 1e-6] [near [dict get $hand x_ohm] $x 1e-6] \
        [expr {[dict get $hand r_ohm] > 500 && [dict get $hand x_ohm] < 0}]
} -result {1 1 1}

test ports-4.2 {the schematic LO input at tt lies within 5 percent in R and 15 percent in X of its hand value} -body {
    set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    set hand [::rocsize::ports::hand $sizing [dict get $fixed tt]]
    set folder [scratch ports schematic]
    ::rocsize::deck::run [file join $root benches ports.sp] [file join $root cells mixer.spice] \
        {process tt temp 27 vdd 1.8} $folder
    set figures [::rocsize::ports::figures $folder]
    set found {}
    foreach side {lo_p lo_n} {
        set r [dict get $figures ${side}_r_ohm]
        set x [dict get $figures ${side}_x_ohm]
        if {abs($r / [dict get $hand r_ohm] - 1) > 0.05 || abs($x / [dict get $hand x_ohm] - 1) > 0.15} {
            lappend found "$side $r $x against [dict get $hand r_ohm] [dict get $hand x_ohm]"
        }
    }
    set found
} -result {}

cleanupTests
