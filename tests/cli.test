source [file join [file dirname [file normalize [info script]]] support.tcl]

set rocsize [file join $root bin rocsize]

# exit status and the lines on stderr of a command line
proc command_line {args} {
    set status [catch {exec tclsh $::rocsize {*}$args} message options]
    set code [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}]
    return [list $code [split $message \n]]
}

test cli-1.1 {no command gives one usage line and exit 2} -body {
    lassign [command_line] code lines
    list $code [llength $lines] [string match "usage: rocsize netlist|post|tones|sim|firstcut|firstcut-check|size|resistors|build|evaluate|compare|bias|datasheet|datasheet-check|fit|model-check *" [lindex $lines 0]]
} -result {2 1 1}

test cli-1.2 {an unknown command gives the same line} -body {
    lassign [command_line resize] code lines
    list $code [llength $lines] [string match "usage: rocsize netlist|*" [lindex $lines 0]]
} -result {2 1 1}

test cli-1.3 {each command with too few words names its own form} -body {
    set result {}
    foreach command {netlist post tones sim firstcut bias} {
        lassign [command_line $command] code lines
        lappend result $code [llength $lines] [lindex [split [lindex $lines 0]] 2]
    }
    set result
} -result {2 1 netlist 2 1 post 2 1 tones 2 1 sim 2 1 firstcut 2 1 bias}

test cli-1.4 {firstcut-check with two folders gives its usage} -body {
    command_line firstcut-check one two
} -result {2 {{usage: rocsize firstcut-check [FOLDER]}}}

test cli-1.4a {size with a bad option or a count under 1 stops before any run} -body {
    list [command_line size -limit] [command_line size -budget 3] [command_line size -limit 0] \
        [command_line size -workers two]
} -result {{2 {{usage: rocsize size [-limit N] [-workers N] [-start SIZING] [-report PATH] [-winner PATH]}}} {2 {{usage: rocsize size [-limit N] [-workers N] [-start SIZING] [-report PATH] [-winner PATH]}}} {1 {{rocsize: size: -limit must be a whole number from 1: 0}}} {1 {{rocsize: size: -workers must be a whole number from 1: two}}}}

test cli-1.4b {fit without a run folder, or with one that holds no spec folder, stops before any run} -body {
    list [command_line fit] [command_line fit [file join $cases no_such_run]]
} -match glob -result {{2 {{usage: rocsize fit RUNS *}}} {1 {{rocsize: fit: * holds no sign-off spec folder}}}}

test cli-1.4c {model-check on a missing values file fails in one line} -body {
    command_line model-check [file join $cases no_such_values.csv] -workers 1
} -match glob -result {1 {{rocsize: model: no values file *no_such_values.csv}}}

test cli-1.4d {model-check with a bad worker count gives its error} -body {
    list [command_line model-check -workers] [command_line model-check -workers 0]
} -result {{2 {{usage: rocsize model-check [VALUES] [-workers N] [-output PATH]}}} {1 {{rocsize: model-check: -workers must be a whole number from 1: 0}}}}

test cli-1.4e {a model-check that stops early leaves no comparison from the check before} -body {
    set path [file join [scratch cli model] check.csv]
    write_file $path "an older comparison\n"
    list [command_line model-check [file join $cases no_such_values.csv] -workers 1 -output $path] [file exists $path]
} -match glob -result {{1 {{rocsize: model: no values file *no_such_values.csv}}} 0}

test cli-1.4f {datasheet without its model check fails in one line} -body {
    command_line datasheet -model [file join $cases no_such_check.csv] [scratch cli run] label
} -match glob -result {1 {{rocsize: datasheet: no model check *no_such_check.csv}}}

test cli-1.5 {a failure deep in the package prints one line and exits 1} -body {
    command_line sim [file join $root benches conv.sp] [file join $cases no_such.spice]
} -match glob -result {1 {{rocsize: deck: cannot read */no_such.spice}}}

test cli-1.6 {resistors prints one row per matched resistor} -body {
    lassign [command_line resistors [file join $cases res_schematic.spice] [file join $cases res_exact.spice]] code lines
    list $code [llength [lsearch -all -glob $lines XR*]]
} -result {0 5}

test cli-1.7 {resistors on a drawn chain past its length fails with the check's reason} -body {
    lassign [command_line resistors [file join $cases res_schematic.spice] [file join $cases res_over.spice]] code lines
    list $code [string match "rocsize: resistors: *" [lindex $lines 0]]
} -result {1 1}

test cli-1.8 {resistors with a missing netlist or one word too few fails} -body {
    list [lindex [command_line resistors [file join $cases res_schematic.spice] [file join $cases no_such.spice]] 0] \
        [command_line resistors [file join $cases res_schematic.spice]]
} -result {1 {2 {{usage: rocsize resistors SCHEMATIC EXTRACTED}}}}

test cli-1.9 {build and evaluate with too few words or a bad option give their usage} -body {
    list [command_line build one] [command_line evaluate] [command_line evaluate -fast x.tcl] \
        [command_line evaluate -workers]
} -result {{2 {{usage: rocsize build SIZING FOLDER}}} {2 {{usage: rocsize evaluate [-workers N] [-folder PATH] [-p1db] SIZING [SIZING ...]}}} {2 {{usage: rocsize evaluate [-workers N] [-folder PATH] [-p1db] SIZING [SIZING ...]}}} {2 {{usage: rocsize evaluate [-workers N] [-folder PATH] [-p1db] SIZING [SIZING ...]}}}}

test cli-1.10 {evaluate with a worker count under 1, and build of a missing sizing, exit 1 before any run} -body {
    list [command_line evaluate -workers 0 [file join $root design mixer.sizing.tcl]] \
        [lindex [command_line build [file join $cases no_such.sizing.tcl] [scratch cli build]] 0]
} -result {{1 {{rocsize: evaluate: -workers must be a whole number from 1: 0}}} 1}

test cli-1.11 {sim with -set and no value, or a garbled setting, gives its usage} -body {
    list [lindex [command_line sim [file join $root benches settle.sp] x.spice -set] 0] \
        [lindex [command_line sim [file join $root benches settle.sp] x.spice -set pif_dbm] 0] \
        [lindex [command_line sim [file join $root benches settle.sp] x.spice -set 2x=1] 0]
} -result {2 2 2}

test cli-1.12 {bias of a missing sizing exits 1 before any run} -body {
    lindex [command_line bias [file join $cases no_such.sizing.tcl] [file join [scratch cli bias] out.tcl]] 0
} -result 1

test cli-1.13 {datasheet with a run and no label, or an unknown option, gives its usage} -body {
    list [lindex [command_line datasheet build/signoff/mixer] 0] [lindex [command_line datasheet -pages x run label] 0]
} -result {2 2}

test cli-1.14 {datasheet-check of two datasheets whose figures differ prints the line and exits 1} -body {
    set folder [scratch cli datasheet]
    write_file [file join $folder a.rst] "Made from run a.\ngain -9.119\n"
    write_file [file join $folder b.rst] "Made from run b.\ngain -9.2\n"
    set status [catch {exec tclsh $rocsize datasheet-check [file join $folder a.rst] [file join $folder b.rst]} message]
    list $status [lindex [split $message \n] 0] [lindex [split $message \n] end]
} -result {1 {2: gain -9.119 | gain -9.2} {rocsize: datasheet: the figures differ from the committed datasheet on 1 lines}}

cleanupTests
