source [file join [file dirname [file normalize [info script]]] support.tcl]

set conv [file join $root benches conv.sp]
set choke [file join $root benches conv_choke.sp]
set p1db [file join $root benches p1db.sp]
set ideal [file join $cases ideal_mixer.spice]
set combined [file join $env(PDK_ROOT) sky130A libs.tech combined]
set typical [dict create process tt temp 27 vdd 1.8]
set slow [dict create process ss temp 125 vdd 1.62 res low cap low]

proc deck_lines {folder} {
    split [string trim [contents [file join $folder run.sp]]] \n
}

# header

test deck-1.1 {the condition's model lines follow the title} -body {
    set folder [scratch deck header]
    ::rocsize::deck::fill $conv $ideal $slow $folder
    lrange [deck_lines $folder] 0 4
} -result [list [lindex [split [contents $conv] \n] 0] \
    ".lib [file join $combined sky130.lib.spice] ss" \
    ".include [file join $combined continuous parameters_res_low.spice]" \
    ".include [file join $combined continuous parameters_cap_low.spice]" \
    ".include $ideal"]

test deck-1.1a {supply and temperature follow the bench's own parameters, just before the control section} -body {
    set folder [scratch deck settings]
    ::rocsize::deck::fill $conv $ideal $slow $folder
    set lines [deck_lines $folder]
    set open [lsearch -exact $lines .control]
    list [lrange $lines [expr {$open - 3}] $open] \
        [expr {[lsearch -exact $lines ".param vdd=1.8"] < $open - 3}]
} -result {{{.param vdd=1.62} {.param temperature=125} {.options temp={temperature}} .control} 1}

test deck-1.2 {a typical condition has no resistor or capacitor lines} -body {
    set folder [scratch deck typical]
    ::rocsize::deck::fill $conv $ideal $typical $folder
    lrange [deck_lines $folder] 1 2
} -result [list ".lib [file join $combined sky130.lib.spice] tt" ".include $ideal"]

test deck-1.3 {a condition without a supply fails} -body {
    ::rocsize::deck::fill $conv $ideal {process tt temp 27} [scratch deck novdd]
} -returnCodes error -result {deck: the condition lacks vdd}

test deck-1.4 {a temperature that is not a number fails} -body {
    ::rocsize::deck::fill $conv $ideal {process tt temp hot vdd 1.8} [scratch deck hot]
} -returnCodes error -result {deck: temp is not a number: hot}

test deck-1.5 {no netlist means no include} -body {
    set folder [scratch deck nonetlist]
    ::rocsize::deck::fill $conv "" $typical $folder
    lsearch -all -regexp [deck_lines $folder] {^\.include}
} -result {}

test deck-1.6 {labels name the process, corners set apart, temperature and supply} -body {
    list [::rocsize::deck::label $slow] [::rocsize::deck::label $typical] \
        [::rocsize::deck::label {process ff temp -40 vdd 1.98 res "" cap high}]
} -result {ss_reslow_caplow_125_1.62 tt_27_1.8 ff_caphigh_-40_1.98}

# points

test deck-2.1 {one point without overrides runs in the folder, after a seed and a reset} -body {
    set folder [scratch deck one]
    set places [::rocsize::deck::fill $conv $ideal $typical $folder]
    set lines [deck_lines $folder]
    set open [lsearch -exact $lines .control]
    list [expr {$places eq [list [file normalize $folder]]}] \
        [llength [lsearch -all -exact $lines .control]] \
        [lsearch -all -regexp $lines {^(cd|alterparam)\M}] [lrange $lines $open [expr {$open + 2}]]
} -result {1 1 {} {.control {setseed 1} reset}}

test deck-2.2 {points run in numbered folders, each set by alterparam and reset} -body {
    set folder [scratch deck two]
    set places [::rocsize::deck::fill $conv $ideal $typical $folder {{pif_dbm -20} {pif_dbm -10}}]
    set lines [deck_lines $folder]
    set first [lsearch -exact $lines .control]
    set second [lsearch -start [expr {$first + 1}] -exact $lines .control]
    list [lmap place $places {file tail $place}] \
        [lrange $lines $first [expr {$first + 4}]] \
        [lrange $lines $second [expr {$second + 5}]]
} -result [list {1 2} \
    [list .control "cd [file normalize [file join $root build tests deck two 1]]" "alterparam pif_dbm = -20" "setseed 1" reset] \
    [list .control "destroy all" "cd [file normalize [file join $root build tests deck two 2]]" "alterparam pif_dbm = -10" "setseed 1" reset]]

test deck-2.3 {points that set different parameters fail} -body {
    ::rocsize::deck::fill $conv $ideal $typical [scratch deck mixed] {{pif_dbm -20} {lif 1e-9}}
} -returnCodes error -match glob -result {deck: the points of *conv.sp set different parameters}

test deck-2.4 {a point value that is not a number fails} -body {
    ::rocsize::deck::fill $conv $ideal $typical [scratch deck word] {{pif_dbm low}}
} -returnCodes error -result {deck: pif_dbm is not a number: low}

test deck-2.5 {a bench that alters its own parameters takes points, each putting them back first} -body {
    set folder [scratch deck p1db]
    ::rocsize::deck::fill $p1db $ideal $typical $folder {{plo_dbm 0} {plo_dbm 3}}
    set lines [deck_lines $folder]
    set opens [lsearch -all -exact $lines .control]
    lmap open $opens {lrange $lines [expr {$open + 1}] [expr {$open + 4}]}
} -result [list \
    [list "cd [file normalize [file join $root build tests deck p1db 1]]" "alterparam pif_dbm = -20" "alterparam plo_dbm = 0" "setseed 1"] \
    [list "destroy all" "cd [file normalize [file join $root build tests deck p1db 2]]" "alterparam pif_dbm = -20" "alterparam plo_dbm = 3"]]

test deck-2.5a {a point sets its temperature and supply by alterparam} -body {
    set folder [scratch deck condition]
    ::rocsize::deck::fill $conv $ideal {process ss res low cap low} $folder {{temp -40 vdd 1.98} {temp 125 vdd 1.62}}
    set lines [deck_lines $folder]
    list [lsearch -all -inline -regexp $lines {^alterparam}] \
        [lsearch -all -inline -regexp $lines {^\.(param (vdd|temperature)|options)}]
} -result {{{alterparam temperature = -40} {alterparam vdd = 1.98} {alterparam temperature = 125} {alterparam vdd = 1.62}} {{.param vdd=1.8} {.param vdd=1.98} {.param temperature=-40} {.options temp={temperature}}}}

test deck-2.5c {a bench that alters a parameter without a plain default takes no points} -body {
    set folder [scratch deck nodefault]
    set bench [file join $folder bench.sp]
    write_file $bench "* altered\n.param level={2*3}\nR1 a 0 1k\n.control\nalterparam level = 4\nreset\nop\n.endc\n.end\n"
    ::rocsize::deck::fill $bench "" $typical [file join $folder run] {{temp 27} {temp 85}}
} -returnCodes error -match glob -result {deck: *bench.sp alters level, which has no plain number as its default}

test deck-2.5d {every reset, the point's and the bench's own, is followed by the hang guard} -body {
    set folder [scratch deck guard]
    ::rocsize::deck::fill $p1db $ideal $typical $folder {{plo_dbm 0} {plo_dbm 3}}
    set lines [deck_lines $folder]
    set resets [lsearch -all -regexp $lines {^\s*reset$}]
    list [llength $resets] [lsort -unique [lmap index $resets {string trim [lindex $lines [expr {$index + 1}]]}]]
} -result {4 {{stop after 60000}}}

test deck-2.5b {every point restarts the random numbers and marks its end} -body {
    set folder [scratch deck seeds]
    ::rocsize::deck::fill $conv $ideal $typical $folder {{pif_dbm -20} {pif_dbm -10}}
    set lines [deck_lines $folder]
    list [llength [lsearch -all -exact $lines "setseed 1"]] \
        [llength [lsearch -all -exact $lines "echo done > rocsize.done"]] \
        [expr {[lsearch -exact $lines "setseed 1"] + 1 == [lsearch -exact $lines reset]}]
} -result {2 2 1}

test deck-2.6 {an empty point list fails} -body {
    ::rocsize::deck::fill $conv $ideal $typical [scratch deck none] {}
} -returnCodes error -match glob -result {deck: *conv.sp has no points to run}

# bench text

test deck-3.1 {an included bench brings its control section} -body {
    set folder [scratch deck choke]
    ::rocsize::deck::fill $choke $ideal $typical $folder
    set lines [deck_lines $folder]
    list [lsearch -all -regexp $lines {^\.include}] [llength [lsearch -all -exact $lines .control]] \
        [lindex $lines [expr {[lsearch -exact $lines .control] - 4}]] \
        [expr {[lsearch -exact $lines "tran 50p 300n 0 50p"] > 0}]
} -result {2 1 {.param lif=100n} 1}

test deck-3.2 {a bench without a control section fails} -body {
    set folder [scratch deck nocontrol]
    write_file [file join $folder bench.sp] "* bench\nR1 a 0 1\n.end\n"
    ::rocsize::deck::fill [file join $folder bench.sp] "" $typical [file join $folder run]
} -returnCodes error -match glob -result {deck: *bench.sp has no control section}

test deck-3.3 {an open control section fails with the file} -body {
    set folder [scratch deck open]
    write_file [file join $folder bench.sp] "* bench\nR1 a 0 1\n.control\nop\n.end\n"
    ::rocsize::deck::fill [file join $folder bench.sp] "" $typical [file join $folder run]
} -returnCodes error -match glob -result {deck: *bench.sp: .control without .endc}

test deck-3.4 {an include that includes itself stops} -body {
    set folder [scratch deck loop]
    write_file [file join $folder bench.sp] "* bench\n.include bench.sp\n.control\nop\n.endc\n.end\n"
    ::rocsize::deck::fill [file join $folder bench.sp] "" $typical [file join $folder run]
} -returnCodes error -match glob -result {deck: includes nest deeper than 4 at *bench.sp}

test deck-3.4a {a netlist inside the run folder is refused and kept} -body {
    set folder [scratch deck inside]
    set netlist [file join $folder mixer.spice]
    file copy -force $ideal $netlist
    set status [catch {::rocsize::deck::fill $conv $netlist $typical $folder} message]
    list $status [string match "deck: *mixer.spice lies in the run folder *, which the run empties" $message] \
        [file exists $netlist]
} -result {1 1 1}

test deck-3.4b {a run folder's earlier output is cleared} -body {
    set folder [scratch deck stale]
    write_file [file join $folder conv.dat] "old\n"
    ::rocsize::deck::fill $conv $ideal $typical $folder
    file exists [file join $folder conv.dat]
} -result 0

test deck-3.5 {a missing bench or netlist fails} -body {
    list [catch {::rocsize::deck::fill [file join $cases no_such.sp] "" $typical [scratch deck nobench]} first] \
        $first [catch {::rocsize::deck::fill $conv [file join $cases no_such.spice] $typical [scratch deck nonet]} second] \
        $second
} -match glob -result {1 {deck: cannot read */no_such.sp} 1 {deck: cannot read */no_such.spice}}

# runs

test deck-4.1 {two points of conv run in one process, each at its own level} -body {
    set folder [scratch deck run]
    set places [::rocsize::deck::run $conv $ideal $typical $folder {{pif_dbm -20} {pif_dbm -10}}]
    set log [contents [file join $folder run.log]]
    set result {}
    foreach place $places {
        set stimulus [::rocsize::bench::read_stimulus [file join $place conv.stim] pif_dbm]
        set figures [::rocsize::bench::figures conv $place]
        lappend result [dict get $stimulus pif_dbm] [near [dict get $figures gain_db] -6.93 0.1]
    }
    lappend result [regexp -all {Reset re-loads circuit} $log]
} -result {-20 1 -10 1 2}

test deck-4.1a {the condition's supply is the one simulated} -body {
    set place [lindex [::rocsize::deck::run $conv $ideal {process tt temp 27 vdd 0.9} [scratch deck supply]] 0]
    format %.3f [dict get [::rocsize::bench::figures conv $place] idd_ma]
} -result 0.500

test deck-4.3 {figures of a point without a waveform name the bench and condition} -body {
    ::rocsize::deck::figures conv [scratch deck empty_point] $slow
} -returnCodes error -match glob -result {deck: conv at ss_reslow_caplow_125_1.62: dft: no waveform file *}

test deck-4.4 {a figure that is not finite fails, naming it} -setup {
    rename ::rocsize::bench::figures ::rocsize::bench::figures_kept
    proc ::rocsize::bench::figures {name folder} {
        return {gain_db -7.8 iso_db Inf}
    }
} -body {
    ::rocsize::deck::figures conv [scratch deck infinite] $typical
} -cleanup {
    rename ::rocsize::bench::figures {}
    rename ::rocsize::bench::figures_kept ::rocsize::bench::figures
} -returnCodes error -result {deck: conv at tt_27_1.8: iso_db is not a finite number: Inf}

test deck-4.4a {a silent output fails, naming the bench and condition} -body {
    set folder [scratch deck silent]
    write_file [file join $folder conv.dat] " time v(rf) i(vdd)\n"
    for {set index 0} {$index <= 100} {incr index} {
        set time [expr {100e-9 + 2e-9 * $index}]
        append text " $time 0 -1e-3\n"
    }
    write_file [file join $folder conv.dat] " time v(rf) i(vdd)\n$text"
    write_file [file join $folder conv.stim] "pif_dbm -20\nplo_dbm 0\nfif 1E+07\nflo 9.15E+08\n"
    ::rocsize::deck::figures conv $folder $typical
} -returnCodes error -result {deck: conv at tt_27_1.8: dft: no power in a tone of amplitude 0.0}

test deck-4.5 {a sizing's schematic is written into the run folder} -body {
    set folder [scratch deck schematic]
    set sizing [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]
    set path [::rocsize::deck::schematic $sizing $folder]
    list [file tail $path] [expr {[contents $path] eq [::rocsize::netlist::text $sizing]}]
} -result {mixer.spice 1}

test deck-4.6 {random draws repeat from point to point and from run to run} -body {
    set folder [scratch deck random]
    write_file [file join $folder bench.sp] "* random: one resistor drawn from a Gaussian
.param rdraw=agauss(1k, 100, 1) level=1
V1 a 0 {level}
R1 a 0 {rdraw}
.control
op
echo \"current = \$&i(v1)\" > random.out
.endc
.end
"
    set bench [file join $folder bench.sp]
    set places [::rocsize::deck::run $bench "" $typical [file join $folder points] {{level 1} {level 1} {level 1}}]
    set alone {}
    foreach run {first second} {
        set place [lindex [::rocsize::deck::run $bench "" $typical [file join $folder $run]] 0]
        lappend alone [dict get [::rocsize::meas::file [file join $place random.out] current] current]
    }
    set drawn [lmap place $places {
        dict get [::rocsize::meas::file [file join $place random.out] current] current
    }]
    list [llength [lsort -unique $drawn]] [llength [lsort -unique $alone]] \
        [expr {[lindex $drawn 0] == [lindex $alone 0]}] [expr {[lindex $drawn 0] != -0.001}]
} -result {1 1 1 1}

test deck-4.2 {a failed run names the bench and the condition} -body {
    ::rocsize::deck::run $conv [file join $cases unknown_cell.spice] $typical [scratch deck failed]
} -returnCodes error -match glob -result {ngspice: conv at tt_27_1.8 failed: Error: unknown subckt*, see *run.log}

cleanupTests
