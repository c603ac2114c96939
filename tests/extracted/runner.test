source [file join [file dirname [file dirname [file normalize [info script]]]] support.tcl]

# Each figure of a point that follows another in one process must equal, to
# six digits, the figure of a process of its own at that condition. Every
# run below goes into one batch on all cores; the tests then compare.

set folder [scratch extracted runner]
set netlist [file join $folder extracted mixer.spice]
if {[catch {
    exec signoff extract [file join $root signoff mixer.toml] mixer -j 1 \
        --out [file join $folder signoff] --to [file join $folder extracted] \
        >& [file join $folder extract.log]
} message] || ![file readable $netlist]} {
    error "runner: no extracted netlist of build/gds/mixer.gds, see [file join $folder extract.log]"
}

set slow {process ss res low cap low}
set cold {temp -40 vdd 1.98}
set hot {temp 125 vdd 1.62}
set high {temp 125 vdd 1.98}

# bench, folder name, netlist, corner, points; the last point is compared
set runs [list \
    conv conv_temp $netlist $slow [list $cold $hot] \
    conv conv_supply $netlist $slow [list $high $hot] \
    conv conv_own $netlist $slow [list $hot] \
    p1db p1db_temp $netlist $slow [list $cold $hot] \
    p1db p1db_supply $netlist $slow [list $high $hot] \
    p1db p1db_own $netlist $slow [list $hot] \
    search search_after $netlist {process ff res low cap low} [list {temp 125 vdd 1.62 compress 1} {temp -40 vdd 1.98 compress 0}] \
    search search_own $netlist {process ff res low cap low} [list {temp -40 vdd 1.98 compress 0}] \
    ifbw ifbw_temp $netlist $slow [list $cold $hot] \
    ifbw ifbw_own $netlist $slow [list $hot] \
    conv conv_ignored $netlist $slow [list $cold $hot] \
    device device_temp "" $slow [list $cold $hot] \
    device device_own "" $slow [list $hot]]

set places [dict create]
set jobs {}
foreach {bench name circuit corner points} $runs {
    set run [file join $folder $name]
    if {[llength $points] == 1} {
        set rest [dict remove [lindex $points 0] temp vdd]
        set written [::rocsize::deck::fill [file join $root benches $bench.sp] $circuit \
            [::rocsize::deck::condition $corner [lindex $points 0]] $run [list $rest]]
    } else {
        set written [::rocsize::deck::fill [file join $root benches $bench.sp] $circuit $corner $run $points]
    }
    dict set places $name [list $bench [::rocsize::deck::condition $corner [lindex $points end]] [lindex $written end]]
    lappend jobs [list $run "$bench $name"]
}

# A temperature set by the option command before the reset, a form that
# ngspice drops when the reset reads the circuit again, so every point runs
# at the circuit's .temp, here the first point's.
set deck [file join $folder conv_ignored run.sp]
set text [contents $deck]
regsub -all -line {^alterparam temperature = (\S+)$} $text {option temp = \1} text
regsub -line {^\.param temperature=(\S+)$} $text {.temp \1} text
regsub -line {^\.options temp=\{temperature\}$} $text {} text
write_file $deck $text

# the drive sweep, whose bench alters its own IF level
set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
set drive_condition {process ss temp 125 vdd 1.62 res low cap low}
lassign [::rocsize::drive::prepare $sizing $drive_condition [file join $folder drive_sweep] {0.7 0.8}] drive_jobs sweep
lassign [::rocsize::drive::prepare $sizing $drive_condition [file join $folder drive_own] {0.8}] own_jobs own
lappend jobs {*}$drive_jobs {*}$own_jobs

::rocsize::ngspice::batch $jobs [exec nproc]

proc figures {name} {
    lassign [dict get $::places $name] bench condition place
    if {$bench eq "device"} {
        return [::rocsize::firstcut::parameters [file join $place device.meas]]
    }
    return [::rocsize::deck::figures $bench $place $condition]
}

proc compare {first second} {
    ::rocsize::bench::differences [figures $first] [figures $second]
}

test runner-1.1 {conv at ss, 125 C, 1.62 V after -40 C, 1.98 V equals a process of its own} -body {
    compare conv_temp conv_own
} -result {}

test runner-1.2 {conv at ss, 125 C, 1.62 V after a supply change alone equals a process of its own} -body {
    compare conv_supply conv_own
} -result {}

test runner-1.3 {p1db at ss, 125 C, 1.62 V after -40 C, 1.98 V equals a process of its own} -body {
    compare p1db_temp p1db_own
} -result {}

test runner-1.4 {p1db at ss, 125 C, 1.62 V after a supply change alone equals a process of its own} -body {
    compare p1db_supply p1db_own
} -result {}

test runner-1.5 {the search's conv point after its compression point equals a process of its own} -body {
    compare search_after search_own
} -result {}

test runner-1.6 {ifbw at ss, 125 C, 1.62 V after -40 C, 1.98 V equals a process of its own} -body {
    compare ifbw_temp ifbw_own
} -result {}

test runner-1.7 {the device bench at ss, 125 C, 1.62 V after -40 C, 1.98 V equals a process of its own} -body {
    compare device_temp device_own
} -result {}

test runner-1.8 {the drive sweep's second amplitude equals a process of its own} -body {
    ::rocsize::bench::differences [::rocsize::drive::point [lindex $sweep end]] [::rocsize::drive::point [lindex $own end]]
} -result {}

test runner-1.9 {a temperature set by the option command before the reset fails the comparison} -body {
    set found [compare conv_ignored conv_own]
    list [expr {[llength $found] > 0}] [expr {"gain_db" in [lmap entry $found {lindex $entry 0}]}] \
        [regexp -all {TEMP = -40\.0} [contents [file join $folder conv_ignored run.log]]]
} -result {1 1 2}

cleanupTests
