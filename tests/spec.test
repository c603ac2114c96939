source [file join [file dirname [file normalize [info script]]] support.tcl]

set locked [file join $root signoff mixer.limits.toml]

# a kit and one corner; rows written after it start on line 10
set head {kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

}

proc where {name} {
    return [file join $::root build tests spec $name limits.toml]
}

# the head and the given lines, loaded from build
proc sample {name text} {
    scratch spec $name
    write_file [where $name] "$::head$text\n"
    return [::rocsize::spec::load [where $name]]
}

proc case {name} {
    return [file join $::cases $name]
}

proc brief {condition} {
    return [dict values $condition]
}

test spec-1.1 {the locked file loads with its corners and rows} -body {
    set spec [::rocsize::spec::load $locked]
    list [dict get $spec kind] [dict get $spec kit] \
        [dict keys [dict get $spec corners]] [dict keys [dict get $spec rows]]
} -result {analog sky130 {tt ss ff} {gain op1db ifbw isolation isolation_mc idd area nf lo2}}

test spec-1.2 {the typical corner leaves res and cap empty} -body {
    dict get [::rocsize::spec::load $locked] corners tt
} -result {process tt vdd 1.8 temp 27 res {} cap {}}

test spec-1.3 {the extreme corners take res and cap low} -body {
    set corners [dict get [::rocsize::spec::load $locked] corners]
    list [dict get $corners ss] [dict get $corners ff]
} -result {{process ss vdd 1.62 temp 125 res low cap low} {process ff vdd 1.98 temp -40 res low cap low}}

test spec-1.4 {the gain row} -body {
    dict get [::rocsize::spec::load $locked] rows gain
} -result {figure conv.gain_db min -10 unit dB about {conversion gain, IF available power to the 925 MHz sideband in 50 ohm} stretch 0 at {temp {-40 125} vdd {1.62 1.98}} corners {} samples 0 reason {}}

test spec-1.5 {the mismatch row holds at tt with 40 samples} -body {
    set row [dict get [::rocsize::spec::load $locked] rows isolation_mc]
    list [dict get $row min] [dict get $row samples] [dict get $row corners] \
        [dict get $row at] [dict get $row reason]
} -result {25 40 tt {} {the statement of work asks for the worst of 40 fixed-seed Monte Carlo runs, at the typical corner}}

test spec-1.6 {the area row has a max and no conditions} -body {
    set row [dict get [::rocsize::spec::load $locked] rows area]
    list [dict get $row max] [dict exists $row min] [dict get $row unit] [dict get $row at]
} -result {12000 0 um2 {}}

test spec-1.7 {the stretch rows read true as 1, the others 0} -body {
    set stretched {}
    dict for {name row} [dict get [::rocsize::spec::load $locked] rows] {
        lappend stretched $name [dict get $row stretch]
    }
    set stretched
} -result {gain 0 op1db 0 ifbw 0 isolation 0 isolation_mc 0 idd 0 area 0 nf 1 lo2 1}

test spec-1.8 {limits below zero keep their sign} -body {
    set rows [dict get [::rocsize::spec::load $locked] rows]
    list [dict get $rows lo2 max] [dict get $rows op1db min] [dict get $rows idd max]
} -result {-30 -8 4}

# conditions of the locked rows
test spec-2.1 {gain is held at 12 conditions} -body {
    llength [::rocsize::spec::conditions [::rocsize::spec::load $locked] gain]
} -result 12

test spec-2.2 {gain runs corner by corner, then temp, then vdd} -body {
    lmap condition [::rocsize::spec::conditions [::rocsize::spec::load $locked] gain] {
        join [lmap key {corner temp vdd} {dict get $condition $key}] /
    }
} -result {tt/-40/1.62 tt/-40/1.98 tt/125/1.62 tt/125/1.98 ss/-40/1.62 ss/-40/1.98 ss/125/1.62 ss/125/1.98 ff/-40/1.62 ff/-40/1.98 ff/125/1.62 ff/125/1.98}

test spec-2.3 {each gain condition carries its corner's process and passives} -body {
    set conditions [::rocsize::spec::conditions [::rocsize::spec::load $locked] gain]
    list [lindex $conditions 0] [lindex $conditions 5]
} -result {{corner tt process tt temp -40 vdd 1.62 res {} cap {}} {corner ss process ss temp -40 vdd 1.98 res low cap low}}

test spec-2.4 {the mismatch row is held once, at tt} -body {
    ::rocsize::spec::conditions [::rocsize::spec::load $locked] isolation_mc
} -result {{corner tt process tt temp 27 vdd 1.8 res {} cap {}}}

test spec-2.5 {area is held at each corner's own temp and vdd} -body {
    lmap condition [::rocsize::spec::conditions [::rocsize::spec::load $locked] area] {
        brief $condition
    }
} -result {{tt tt 27 1.8 {} {}} {ss ss 125 1.62 low low} {ff ff -40 1.98 low low}}

test spec-2.6 {a row with only a temp list keeps the corner's vdd} -body {
    set spec [sample temp_only {[[spec]]
name = "gain"
min = -10
at = {temp = [0, 85]}}]
    lmap condition [::rocsize::spec::conditions $spec gain] {brief $condition}
} -result {{tt tt 0 1.8 {} {}} {tt tt 85 1.8 {} {}}}

test spec-2.6a {a mismatch row without corners is held at the typical corner only} -body {
    set spec [sample samples_only {[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "isolation_mc"
min = 25
samples = 40

[[spec]]
name = "isolation"
min = 25}]
    list [lmap condition [::rocsize::spec::conditions $spec isolation_mc] {brief $condition}] \
        [llength [::rocsize::spec::conditions $spec isolation]]
} -result {{{tt tt 27 1.8 {} {}}} 2}

test spec-2.7 {a corner named in a row may come after it} -body {
    set spec [sample corner_after {[[spec]]
name = "gain"
min = -10
corners = ["ss"]

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "low"
cap = "low"}]
    lmap condition [::rocsize::spec::conditions $spec gain] {brief $condition}
} -result {{ss ss 125 1.62 low low}}

test spec-2.8 {conditions of a row naming an unknown corner fail} -body {
    set spec [::rocsize::spec::load $locked]
    dict set spec rows gain corners {tt xx}
    ::rocsize::spec::conditions $spec gain
} -returnCodes error -result {spec: row gain names an unknown corner xx}

test spec-2.9 {conditions of an unknown row fail} -body {
    ::rocsize::spec::conditions [::rocsize::spec::load $locked] noise
} -returnCodes error -result {spec: no row noise}

# the failures named with their file and line
test spec-3.1 {a garbled line fails} -body {
    ::rocsize::spec::load [case spec_garbled.toml]
} -returnCodes error -result "spec: [case spec_garbled.toml]:13: expected key = value or a table header: min -10"

test spec-3.2 {an unknown key fails} -body {
    ::rocsize::spec::load [case spec_unknown_key.toml]
} -returnCodes error -result "spec: [case spec_unknown_key.toml]:13: unknown key limit in \[\[spec\]\]"

test spec-3.3 {a row with neither min nor max fails} -body {
    ::rocsize::spec::load [case spec_no_limit.toml]
} -returnCodes error -result "spec: [case spec_no_limit.toml]:10: row gain has neither min nor max"

test spec-3.4 {a row name given twice fails} -body {
    ::rocsize::spec::load [case spec_twice.toml]
} -returnCodes error -result "spec: [case spec_twice.toml]:16: row gain is given twice"

test spec-3.5 {a kit not on this machine fails} -body {
    ::rocsize::spec::load [case spec_nokit.toml]
} -returnCodes error -result "spec: [case spec_nokit.toml]:2: kit nokit is not under $env(PDK_ROOT)"

test spec-3.6 {an unterminated string fails} -body {
    ::rocsize::spec::load [case spec_unterminated.toml]
} -returnCodes error -match glob \
    -result "spec: [case spec_unterminated.toml]:14: unterminated string: *"

test spec-3.7 {an unknown table header fails} -body {
    ::rocsize::spec::load [case spec_header.toml]
} -returnCodes error -result "spec: [case spec_header.toml]:10: unknown table \[\[row\]\]"

test spec-3.8 {a min given as a string fails} -body {
    ::rocsize::spec::load [case spec_min_string.toml]
} -returnCodes error -result "spec: [case spec_min_string.toml]:13: min must be a number, not a string"

test spec-3.9 {a missing file fails} -body {
    ::rocsize::spec::load [case spec_no_such.toml]
} -returnCodes error -result "spec: cannot read [case spec_no_such.toml]"

# further failures, written to build
test spec-4.1 {a key given twice in one table fails} -body {
    sample key_twice {[[spec]]
name = "gain"
min = -10
min = -9}
} -returnCodes error -result "spec: [where key_twice]:13: min is given twice in this table"

test spec-4.2 {a corner name given twice fails} -body {
    sample corner_twice {[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 85}
} -returnCodes error -result "spec: [where corner_twice]:11: corner tt is given twice"

test spec-4.3 {a corner without temp fails at its header} -body {
    sample no_temp {[[corner]]
name = "hot"
process = "ss"
vdd = 1.62}
} -returnCodes error -result "spec: [where no_temp]:10: corner hot lacks temp"

test spec-4.4 {a corner without a name fails} -body {
    sample no_name {[[corner]]
process = "ss"
vdd = 1.62
temp = 125}
} -returnCodes error -result "spec: [where no_name]:10: a corner lacks name"

test spec-4.5 {res other than low or high fails} -body {
    sample res_typ {[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
res = "typ"}
} -returnCodes error -result "spec: [where res_typ]:15: res must be \"low\" or \"high\""

test spec-4.6 {cap given as a number fails} -body {
    sample cap_number {[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = 125
cap = 1}
} -returnCodes error -result "spec: [where cap_number]:15: cap must be \"low\" or \"high\""

test spec-4.7 {a vdd given as a string fails} -body {
    sample vdd_string {[[corner]]
name = "ss"
process = "ss"
vdd = "1.62"
temp = 125}
} -returnCodes error -result "spec: [where vdd_string]:13: vdd must be a number, not a string"

test spec-4.8 {a stretch given as a string fails} -body {
    sample stretch_string {[[spec]]
name = "nf"
max = 12
stretch = "true"}
} -returnCodes error -result "spec: [where stretch_string]:13: stretch must be a boolean, not a string"

test spec-4.9 {a fractional sample count fails} -body {
    sample samples_fraction {[[spec]]
name = "isolation_mc"
min = 25
samples = 40.5}
} -returnCodes error -result "spec: [where samples_fraction]:13: samples must be a whole number"

test spec-4.10 {corners given as a string fails} -body {
    sample corners_string {[[spec]]
name = "gain"
min = -10
corners = "tt"}
} -returnCodes error -result "spec: [where corners_string]:13: corners must be an array of one or more strings"

test spec-4.11 {a row naming an unknown corner fails at its corners line} -body {
    sample unknown_corner {[[spec]]
name = "gain"
min = -10
corners = ["tt", "sf"]}
} -returnCodes error -result "spec: [where unknown_corner]:13: row gain names an unknown corner sf"

test spec-4.12 {a condition other than temp and vdd fails} -body {
    sample at_other {[[spec]]
name = "gain"
min = -10
at = {temp = [-40], vbias = [0.9]}}
} -returnCodes error -result "spec: [where at_other]:13: at takes temp and vdd, not vbias"

test spec-4.13 {a key given twice in an inline table fails} -body {
    sample at_twice {[[spec]]
name = "gain"
min = -10
at = {temp = [-40], temp = [125]}}
} -returnCodes error -result "spec: [where at_twice]:13: temp is given twice in an inline table"

test spec-4.14 {an array of temps given as strings fails} -body {
    sample at_strings {[[spec]]
name = "gain"
min = -10
at = {temp = ["-40"]}}
} -returnCodes error -result "spec: [where at_strings]:13: at temp must be a number or an array of numbers"

test spec-4.15 {an unclosed array fails} -body {
    sample open_array {[[spec]]
name = "gain"
min = -10
at = {temp = [-40, 125}}
} -returnCodes error -match glob -result "spec: [where open_array]:13: expected , or * in an array: *"

test spec-4.16 {a number with two points fails} -body {
    sample two_points {[[spec]]
name = "gain"
min = 1.2.3}
} -returnCodes error -result "spec: [where two_points]:12: not a value: 1.2.3"

test spec-4.17 {nan is no number here} -body {
    sample nan {[[spec]]
name = "gain"
min = nan}
} -returnCodes error -result "spec: [where nan]:12: not a value: nan"

test spec-4.18 {text after a value fails} -body {
    sample trailing {[[spec]]
name = "gain"
min = -10 dB}
} -returnCodes error -result "spec: [where trailing]:12: unexpected text after the value of min: dB"

test spec-4.19 {an escape other than quote and backslash fails} -body {
    sample escape {[[spec]]
name = "gain"
min = -10
about = "gain\tin dB"}
} -returnCodes error -result "spec: [where escape]:13: unknown escape \\t in a string"

test spec-4.20 {a single-bracket table fails} -body {
    sample single {[spec]
name = "gain"
min = -10}
} -returnCodes error -result "spec: [where single]:10: unknown table \[spec\]"

test spec-4.21 {min above max fails} -body {
    sample crossed {[[spec]]
name = "gain"
min = -8
max = -10}
} -returnCodes error -result "spec: [where crossed]:13: row gain has min above max"

test spec-4.22 {a top-level key after a table is taken as the table's} -body {
    sample kit_late {[[spec]]
name = "gain"
min = -10
kit = "sky130"}
} -returnCodes error -result "spec: [where kit_late]:13: unknown key kit in \[\[spec\]\]"

test spec-4.23 {a row without a name fails} -body {
    sample unnamed {[[spec]]
figure = "conv.gain_db"
min = -10}
} -returnCodes error -result "spec: [where unnamed]:10: a row lacks name"

test spec-4.24 {a kit is needed} -body {
    scratch spec no_kit
    write_file [where no_kit] [string map {{kit = "sky130"} {}} $head]
    ::rocsize::spec::load [where no_kit]
} -returnCodes error -result "spec: [where no_kit]: no kit is named"

test spec-4.25 {PDK_ROOT must be set to find the kit} -setup {
    set saved $env(PDK_ROOT)
    unset env(PDK_ROOT)
} -body {
    ::rocsize::spec::load $locked
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -result "spec: $locked:4: PDK_ROOT is not set, so kit sky130 cannot be found"

test spec-4.26 {a kit named with its variant letter is found} -body {
    scratch spec variant
    write_file [where variant] [string map {sky130 sky130A} $head]
    dict get [::rocsize::spec::load [where variant]] kit
} -result sky130A

# what the subset reads
test spec-5.1 {comments, escapes and a hash inside a string} -body {
    set spec [sample reading {# the row below
[[spec]]   # a comment after a header
name = "gain"  # and after a value
min = -10
about = "say \"gain\" \\ # not a comment"
stretch = false
out_of_reach = ["one", "two",]
statistic = "worst"}]
    set row [dict get $spec rows gain]
    list [dict get $row about] [dict get $row stretch] [dict get $row out_of_reach] \
        [dict get $row statistic]
} -result {{say "gain" \ # not a comment} 0 {one two} worst}

test spec-5.2 {a corner's params are kept} -body {
    set spec [sample params {[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
params = {vbias = 0.9, model = "mc"}}]
    dict get $spec corners slow
} -result {process ss vdd 1.62 temp 125 res high cap high params {vbias 0.9 model mc}}

test spec-5.3 {a single temp may be given without brackets} -body {
    set spec [sample scalar_at {[[spec]]
name = "gain"
min = -10
at = {temp = 85, vdd = [1.62, 1.98]}}]
    dict get $spec rows gain at
} -result {temp 85 vdd {1.62 1.98}}

test spec-5.4 {numbers keep their written form} -body {
    set spec [sample numbers {[[spec]]
name = "gain"
min = -1.5e-1
max = +3}]
    list [dict get $spec rows gain min] [dict get $spec rows gain max]
} -result {-1.5e-1 +3}

cleanupTests
