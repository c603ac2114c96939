namespace eval ::rocsize::ports {
    namespace export figures impedance
    variable resistance 50.0
}

# Complex ratio of two phasors.
proc ::rocsize::ports::divide {numerator denominator} {
    lassign $numerator a b
    lassign $denominator c d
    set size [expr {double($c * $c + $d * $d)}]
    if {!($size > 0)} {
        error "ports: no current at the probe frequency"
    }
    return [list [expr {($a * $c + $b * $d) / $size}] [expr {($b * $c - $a * $d) / $size}]]
}

proc ::rocsize::ports::subtract {first second} {
    return [list [expr {[lindex $first 0] - [lindex $second 0]}] [expr {[lindex $first 1] - [lindex $second 1]}]]
}

proc ::rocsize::ports::tone {table name frequency} {
    set duration [expr {$::rocsize::bench::window_stop - $::rocsize::bench::window_start}]
    return [::rocsize::dft::phasor [::rocsize::bench::window $table $name] $frequency $duration]
}

# Impedance into a port at one frequency, as {R X}, from the voltages on
# both ends of the series source resistance.
proc ::rocsize::ports::impedance {table source port frequency} {
    return [ratio [pair $table $source $port $frequency]]
}

# Differential impedance of a port pair at one frequency.
proc ::rocsize::ports::differential {table sources ports frequency} {
    lassign $sources source_p source_n
    lassign $ports port_p port_n
    return [across [pair $table $source_p $port_p $frequency] [pair $table $source_n $port_n $frequency]]
}

# Phasors of a source and its port at one frequency, each the difference
# between two runs where a second table is given.
proc ::rocsize::ports::pair {table source port frequency {base ""}} {
    set ends [list [tone $table v($source) $frequency] [tone $table v($port) $frequency]]
    if {$base ne ""} {
        set ends [lmap end $ends start [list [tone $base v($source) $frequency] [tone $base v($port) $frequency]] {
            subtract $end $start
        }]
    }
    return $ends
}

# Impedance from the phasors at both ends of the series source
# resistance, as {R X}.
proc ::rocsize::ports::ratio {ends} {
    variable resistance
    lassign $ends far near
    lassign [divide $near [subtract $far $near]] r x
    return [list [expr {$r * $resistance}] [expr {$x * $resistance}]]
}

# Differential impedance from the ends of both sides: the voltage across
# the pair over the half-difference of the currents into its two sides.
proc ::rocsize::ports::across {ends_p ends_n} {
    variable resistance
    lassign $ends_p far_p near_p
    lassign $ends_n far_n near_n
    set current [lmap p [subtract $far_p $near_p] n [subtract $far_n $near_n] {expr {($p - $n) / 2.0}}]
    lassign [divide [subtract $near_p $near_n] $current] r x
    return [list [expr {$r * $resistance}] [expr {$x * $resistance}]]
}

# Figures of the ports bench from its three waveforms. The LO port is read
# twice: at the LO's own tone, which is what the LO source sees, and from
# the small in-phase step of the third run against the first.
proc ::rocsize::ports::figures {folder} {
    set stimulus [::rocsize::bench::read_stimulus [file join $folder ports.stim] {flo frf fif lo_step}]
    set figures [dict create]
    foreach {run names} {
        rf {lo_p_src lo_p lo_n_src lo_n rf_src rf}
        if {if_p_src if_p if_n_src if_n}
        lo {lo_p_src lo_p lo_n_src lo_n}
    } {
        set path [file join $folder ports_$run.dat]
        if {![file exists $path]} {
            error "ports: no waveform file $path"
        }
        set table [::rocsize::dft::read_table $path]
        foreach name $names {
            if {![dict exists $table v($name)]} {
                error "ports: $path has no vector v($name)"
            }
        }
        set tables($run) $table
    }

    set flo [dict get $stimulus flo]
    set results [dict create]
    dict set results lo_p [impedance $tables(rf) lo_p_src lo_p $flo]
    dict set results lo_n [impedance $tables(rf) lo_n_src lo_n $flo]
    dict set results lo_diff [differential $tables(rf) {lo_p_src lo_n_src} {lo_p lo_n} $flo]
    set probe_p [pair $tables(lo) lo_p_src lo_p $flo $tables(rf)]
    set probe_n [pair $tables(lo) lo_n_src lo_n $flo $tables(rf)]
    dict set results lo_probe_p [ratio $probe_p]
    dict set results lo_probe_n [ratio $probe_n]
    dict set results lo_probe_diff [across $probe_p $probe_n]
    dict set results rf [impedance $tables(rf) rf_src rf [dict get $stimulus frf]]
    dict set results if_diff [differential $tables(if) {if_p_src if_n_src} {if_p if_n} [dict get $stimulus fif]]
    dict for {name pair} $results {
        lassign $pair r x
        dict set figures ${name}_r_ohm $r
        dict set figures ${name}_x_ohm $x
    }
    return $figures
}

# Hand value of one LO input side at the LO frequency, as {R X}: Rt in
# parallel with Cin in series with the buffer gate, which carries its
# overlap times the buffer gain as the first cut counts it, and the bias
# resistor Rbb across it.
proc ::rocsize::ports::hand {sizing parameters {frequency 915e6}} {
    dict with sizing {}
    set omega [expr {2.0 * acos(-1) * $frequency}]
    set rt [::rocsize::firstcut::resistance $parameters term $rt_l]
    set rbb [::rocsize::firstcut::resistance $parameters xhigh $rbb_l]
    set cin [::rocsize::firstcut::mim $parameters $cin_w $cin_l]
    set width [expr {$buf_w * $buf_nf}]
    set predicted [::rocsize::firstcut::predict $sizing $parameters]
    set gain [expr {[dict get $predicted buffer_swing_v] / [dict get $predicted buffer_gate_v]}]
    set gate [expr {[::rocsize::firstcut::gate_capacitance $parameters $width $buf_l]
        + [dict get $parameters cov] * $width * (1.0 + $gain)}]

    # gate node: Rbb across the gate capacitance, then Cin in series
    lassign [divide [list $rbb 0.0] [list 1.0 [expr {$omega * $gate * $rbb}]]] r x
    set x [expr {$x - 1.0 / ($omega * $cin)}]

    # Rt across the gate branch
    set sum [list [expr {$rt + $r}] $x]
    lassign [divide [list [expr {$rt * $r}] [expr {$rt * $x}]] $sum] r x
    return [dict create r_ohm $r x_ohm $x rt_ohm $rt cin_ff [expr {1e15 * $cin}] \
        gate_ff [expr {1e15 * $gate}] rbb_ohm $rbb buffer_gain $gain]
}
