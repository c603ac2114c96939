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

test deck-1.1a {temperature and supply follow the bench's own parameters, just before the control section} -body {
    set folder [scratch deck settings]
    ::rocsize::deck::fill $conv $ideal $slow $folder
    set lines [deck_lines $folder]
    set open [lsearch -exact $lines .control]
    list [lrange $lines [expr {$open - 2}] $open] \
        [expr {[lsearch -exact $lines ".param vdd=1.8"] < $open - 2}]
} -result {{{.temp 125} {.param vdd=1.62} .control} 1}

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

test deck-2.1 {one point without overrides runs in the folder with the bench's own control} -body {
    set folder [scratch deck one]
    set places [::rocsize::deck::fill $conv $ideal $typical $folder]
    set lines [deck_lines $folder]
    list [expr {$places eq [list [file normalize $folder]]}] \
        [llength [lsearch -all -exact $lines .control]] \
        [lsearch -all -regexp $lines {^(cd|alterparam|reset)\M}]
} -result {1 1 {}}

test deck-2.2 {points run in numbered folders, each set by alterparam and reset} -body {
    set folder [scratch deck two]
    set places [::rocsize::deck::fill $conv $ideal $typical $folder {{pif_dbm -20} {pif_dbm -10}}]
    set lines [deck_lines $folder]
    set first [lsearch -exact $lines .control]
    set second [lsearch -start [expr {$first + 1}] -exact $lines .control]
    list [lmap place $places {file tail $place}] \
        [lrange $lines $first [expr {$first + 3}]] \
        [lrange $lines $second [expr {$second + 4}]]
} -result [list {1 2} \
    [list .control "cd [file normalize [file join $root build tests deck two 1]]" "alterparam pif_dbm = -20" reset] \
    [list .control "destroy all" "cd [file normalize [file join $root build tests deck two 2]]" "alterparam pif_dbm = -10" reset]]

test deck-2.3 {points that set different parameters fail} -body {
    ::rocsize::deck::fill $conv $ideal $typical [scratch deck mixed] {{pif_dbm -20} {lif 1e-9}}
} -returnCodes error -match glob -result {deck: the points of *conv.sp set different parameters}

test deck-2.4 {a point value that is not a number fails} -body {
    ::rocsize::deck::fill $conv $ideal $typical [scratch deck word] {{pif_dbm low}}
} -returnCodes error -result {deck: pif_dbm is not a number: low}

test deck-2.5 {a bench that alters its own parameters takes no points} -body {
    ::rocsize::deck::fill $p1db $ideal $typical [scratch deck p1db] {{pif_dbm -20} {pif_dbm -10}}
} -returnCodes error -match glob -result {deck: *p1db.sp alters its own parameters, so it runs one point without overrides}

test deck-2.6 {an empty point list fails} -body {
    ::rocsize::deck::fill $conv $ideal $typical [scratch deck none] {}
} -returnCodes error -match glob -result {deck: *conv.sp has no points to run}

# bench text

test deck-3.1 {an included bench brings its control section} -body {
    set folder [scratch deck choke]
    ::rocsize::deck::fill $choke $ideal $typical $folder
    set lines [deck_lines $folder]
    list [lsearch -all -regexp $lines {^\.include}] [llength [lsearch -all -exact $lines .control]] \
        [lindex $lines [expr {[lsearch -exact $lines .control] - 3}]] \
        [expr {[lsearch -exact $lines "tran 50p 300n 99n 50p"] > 0}]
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

test deck-4.2 {a failed run names the bench and the condition} -body {
    ::rocsize::deck::run $conv [file join $cases unknown_cell.spice] $typical [scratch deck failed]
} -returnCodes error -match glob -result {ngspice: conv at tt_27_1.8 failed: Error: unknown subckt*, see *run.log}

cleanupTests
