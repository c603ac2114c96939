source [file join [file dirname [file normalize [info script]]] support.tcl]

proc figures {args} {
    return [dict merge {gain -9.0 compression 0.5 idd 2.0 tau 15.0} $args]
}

proc rounded {margins} {
    dict map {row value} $margins {format %.4f $value}
}

test evaluate-1.1 {each margin is in its row's unit, met at zero or more} -body {
    rounded [::rocsize::evaluate::margins [figures]]
} -result {gain 1.0000 op1db 0.5000 idd 0.5000 tau 0.2500}

test evaluate-1.2 {a figure just past each limit gives a negative margin, just inside a positive one} -body {
    set result {}
    foreach {figure row past inside} {gain gain -10.001 -9.999 compression op1db 1.001 0.999
            idd idd 4.001 3.999 tau tau 20.001 19.999} {
        set outside [dict get [::rocsize::evaluate::margins [figures $figure $past]] $row]
        set within [dict get [::rocsize::evaluate::margins [figures $figure $inside]] $row]
        lappend result $row [expr {$outside < 0}] [expr {$within > 0}]
    }
    set result
} -result {gain 1 1 op1db 1 1 idd 1 1 tau 1 1}

test evaluate-1.2a {compression of 0.9999 dB at the point passes, 1.0001 dB fails} -body {
    list [expr {[dict get [::rocsize::evaluate::margins [figures compression 0.9999]] op1db] >= 0}] \
        [expr {[dict get [::rocsize::evaluate::margins [figures compression 1.0001]] op1db] >= 0}]
} -result {1 0}

test evaluate-1.3 {a missing or garbled figure fails} -body {
    list [catch {::rocsize::evaluate::margins [dict remove [figures] idd]} first] $first \
        [catch {::rocsize::evaluate::margins [figures compression nan]} second] $second \
        [catch {::rocsize::evaluate::margins [figures gain low]} third] $third
} -result {1 {evaluate: no idd figure} 1 {evaluate: compression is not a finite number: nan} 1 {evaluate: gain is not a finite number: low}}

test evaluate-2.1 {the worst is the least gain and the greatest compression and current, in either order} -body {
    set one {gain_a -9.2 gain_b -9.4 compression_a 0.7 compression_b 0.9 idd_a 2.0 idd_b 2.5 tau 12.0}
    set two {gain_b -9.4 gain_a -9.2 compression_b 0.9 compression_a 0.7 idd_b 2.5 idd_a 2.0 tau 12.0}
    list [::rocsize::evaluate::worst $one] [::rocsize::evaluate::worst $two]
} -result {{gain -9.4 compression 0.9 idd 2.5 tau 12.0} {gain -9.4 compression 0.9 idd 2.5 tau 12.0}}

test evaluate-2.2 {an unknown figure fails} -body {
    ::rocsize::evaluate::worst {gain_a -9.2 noise_a 3.0}
} -returnCodes error -result {evaluate: unknown figure noise_a}

test evaluate-3.1 {a sizing that fails its check is an error, never a result} -body {
    set sizing [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    dict set sizing sw_nf 3
    set results [::rocsize::evaluate::candidates [list $sizing] [scratch evaluate bad] {}]
    list [llength $results] [dict exists [lindex $results 0] margins] \
        [string match "sizing: sw_nf must be even*" [dict get [lindex $results 0] error]]
} -result {1 0 1}

# one search process on the ideal mixer: a compression point, then a conv point
set search_folder [scratch evaluate points]
set search_places [::rocsize::deck::fill [file join $root benches search.sp] [file join $cases ideal_mixer.spice] \
    {process tt} [file join $search_folder run] {{temp 27 vdd 1.8 compress 1} {temp 27 vdd 1.98 compress 0}}]
::rocsize::ngspice::batch [list [list [file join $search_folder run] search]] 1

proc copied {name index} {
    set place [file join $::search_folder $name]
    file delete -force $place
    file copy [lindex $::search_places $index] $place
    return $place
}

test evaluate-4.1 {a search point gives gain, current and, where it compressed, the compression} -body {
    set first [::rocsize::evaluate::point one [lindex $search_places 0] {process tt temp 27 vdd 1.8} 1]
    set second [::rocsize::evaluate::point two [lindex $search_places 1] {process tt temp 27 vdd 1.98} 0]
    list [lsort [dict keys $first]] [near [dict get $first gain_one] -6.894 0.01] \
        [near [dict get $first compression_one] 0.0 1e-6] [lsort [dict keys $second]] \
        [near [dict get $second idd_two] 1.1 1e-6]
} -result {{compression_one gain_one idd_one} 1 1 {gain_two idd_two} 1}

test evaluate-4.2 {a point that should have compressed but has no step fails with its reason} -body {
    ::rocsize::evaluate::point two [lindex $search_places 1] {process tt temp 27 vdd 1.98} 1
} -returnCodes error -result {evaluate: search at tt_27_1.98: no compression point}

test evaluate-4.3 {a missing step waveform fails the point, naming it} -body {
    set place [copied no_step 0]
    file delete [file join $place p1db_1.dat]
    ::rocsize::evaluate::point one $place {process tt temp 27 vdd 1.8} 1
} -returnCodes error -match glob -result {deck: search at tt_27_1.8: p1db: no step file *no_step/p1db_1.dat}

test evaluate-4.4 {a garbled stimulus line fails the point, naming it} -body {
    set place [copied garbled 0]
    set path [file join $place p1db.stim]
    write_file $path [string map {{pif_dbm_1 } {pif_dbm_1 minus}} [contents $path]]
    ::rocsize::evaluate::point one $place {process tt temp 27 vdd 1.8} 1
} -returnCodes error -match glob -result {deck: search at tt_27_1.8: bench: *garbled/p1db.stim:6: expected a name and a number: pif_dbm_1 minus*}

test evaluate-5.1 {the RF short is not searched: its units stay, its side is the least that meets the rule} -body {
    set start [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
    set point [dict create sw_w 5.0 sw_nf 14 sw_l 0.15 cc_w 20.0 buf_w 5.0 buf_nf 6 rl_l 3.5]
    set sizing [::rocsize::evaluate::legalize [dict merge $start {cs_w 30.0 cs_l 30.0}] $point]
    set rule $::rocsize::sizing::short_reactance
    set less [dict merge $sizing [dict create cs_w [expr {[dict get $sizing cs_w] - 0.01}] \
        cs_l [expr {[dict get $sizing cs_l] - 0.01}]]]
    list [dict get $sizing cs_n] [expr {[dict get $sizing cs_w] == [dict get $sizing cs_l]}] \
        [expr {[::rocsize::sizing::short_reactance $sizing] < $rule}] \
        [expr {[::rocsize::sizing::short_reactance $less] < $rule}] \
        [lsearch -all -inline -regexp [lmap variable $::rocsize::evaluate::variables {lindex $variable 0}] {^cs_}]
} -result {2 1 1 0 {}}

test evaluate-6.1 {a drawing's log gives its area and netlist, or the reason it failed} -body {
    set folder [scratch evaluate built]
    set log [file join $folder build.log]
    write_file $log "area 5067.9604\nnetlist /x/extracted/mixer.spice\n"
    set good [::rocsize::evaluate::built $log {exit 0}]
    write_file $log "rocsize: the layout failed: draw-layout: odd fingers, see /x/draw.log\n"
    set bad [catch {::rocsize::evaluate::built $log {exit 1}} reason]
    list $good $bad $reason
} -result {{5067.9604 /x/extracted/mixer.spice} 1 {the layout failed: draw-layout: odd fingers, see /x/draw.log}}

test evaluate-6.2 {a drawing that exits 0 without its lines, or with a garbled area, fails} -body {
    set folder [scratch evaluate built_garbled]
    set log [file join $folder build.log]
    write_file $log "netlist /x/extracted/mixer.spice\n"
    set first [catch {::rocsize::evaluate::built $log {exit 0}} one]
    write_file $log "area 50x7\nnetlist /x/extracted/mixer.spice\n"
    set second [catch {::rocsize::evaluate::built $log {exit 0}} two]
    set third [catch {::rocsize::evaluate::built [file join $folder none.log] {exit 0}} three]
    list $first [string match "the drawing printed no area or netlist, see *" $one] \
        $second [string match "the drawing printed no area or netlist, see *" $two] $third
} -result {1 1 1 1 1}

test evaluate-6.3 {a drawing that could not start fails with its status} -body {
    set folder [scratch evaluate built_launch]
    catch {::rocsize::evaluate::built [file join $folder none.log] {launch {no such file}}} reason
    set reason
} -result {the drawing ended with launch {no such file}}

# p1db and the search bench on one limiter case at tt, 27 C, 1.8 V
proc limiter_pair {case} {
    set netlist [file join $::cases $case.spice]
    set condition {process tt temp 27 vdd 1.8}
    set folder [scratch evaluate $case]
    set p1db [lindex [::rocsize::deck::run [file join $::root benches p1db.sp] $netlist $condition [file join $folder p1db]] 0]
    set search [lindex [::rocsize::deck::run [file join $::root benches search.sp] $netlist $condition [file join $folder search]] 0]
    return [list [dict get [::rocsize::deck::figures p1db $p1db $condition] op1db_dbm] \
        [dict get [::rocsize::evaluate::point one $search $condition 1] compression_one]]
}

# Both steps sit where the deck's straight-line reading of G puts them,
# 0.06 dB above the cubic reading, so a limiter compressed exactly 1 dB at
# the step reads -7.94 dBm in p1db.
test evaluate-7.1 {a limiter compressed 1 dB at the search step passes, and p1db reads it above -8 dBm} -body {
    lassign [limiter_pair limiter_at] op1db compression
    list [expr {$compression < 1.0}] [expr {$op1db >= -8.0}] [near $op1db -7.94 0.01]
} -result {1 1 1}

# Listed miss: p1db reads this limiter at -7.98 dBm, which sign-off passes,
# but the search step sees 1.007 dB of compression and fails it, so the
# search is stricter than sign-off by up to 0.06 dB of op1db.
test evaluate-7.2 {a limiter that p1db reads at -7.98 dBm passes the search} -constraints knownMiss -body {
    lassign [limiter_pair limiter_edge] op1db compression
    list [expr {$op1db >= -8.0}] [expr {$compression < 1.0}]
} -result {1 1}

test evaluate-8.1 {the margin and op1db + 8 at the least reading agree or differ in sign, in either order} -body {
    list [::rocsize::evaluate::signs 0.0007 {{-7.9379 0} {-7.7657 0}}] \
        [::rocsize::evaluate::signs 0.0007 {{-7.7657 0} {-7.9379 0}}] \
        [lindex [::rocsize::evaluate::signs -0.0046 {{-7.9669 0} {-7.7449 0}}] 0] \
        [lindex [::rocsize::evaluate::signs -0.1281 {{-7.7472 0} {-8.5757 0}}] 0] \
        [lindex [::rocsize::evaluate::signs 0.001 {{-8.0001 0}}] 0] \
        [lindex [::rocsize::evaluate::signs -0.001 {{-7.9999 0}}] 0]
} -match glob -result {{agree 0.0621*} {agree 0.0621*} differ agree differ differ}

test evaluate-8.2 {a lower bound under -8 dBm decides nothing, one above it does} -body {
    list [lindex [::rocsize::evaluate::signs -0.2 {{-8.3 1}}] 0] \
        [lindex [::rocsize::evaluate::signs 0.2 {{-7.5 1}}] 0]
} -result {undecided agree}

test evaluate-8.3 {a missing or garbled reading or margin fails} -body {
    list [catch {::rocsize::evaluate::signs 0.1 {}} one] $one \
        [catch {::rocsize::evaluate::signs 0.1 {{-7.9 maybe}}} two] $two \
        [catch {::rocsize::evaluate::signs nan {{-7.9 0}}} three] $three
} -result {1 {evaluate: no p1db reading} 1 {evaluate: a p1db reading is not {op1db bound}: -7.9 maybe} 1 {evaluate: the compression margin is not a finite number: nan}}

# A search step gives each candidate the references and bypasses that the
# first cut's rules set for its switches and coupling caps. The drawing and
# simulation are replaced here by a stand-in that records what it was given.
set fixed [regsub -all -line {^#.*$} [contents [file join $cases firstcut_parameters.tcl]] ""]
set searchstart [::rocsize::sizing::load [file join $root design firstcut.sizing.tcl]]
set searchdrawn [::rocsize::sizing::fill_row $searchstart]

proc step_with_stand_in {candidates} {
    rename ::rocsize::evaluate::candidates ::rocsize::evaluate::candidates_drawn
    proc ::rocsize::evaluate::candidates {sizings folder parameters workers} {
        set ::given $sizings
        set ::rocsize::evaluate::seconds [dict create build 1.0 simulate 2.0 runs 1 transients 5]
        return [lmap sizing $sizings {dict create area [dict get $sizing cbp_w]}]
    }
    set ::given {}
    set ::rocsize::evaluate::counter 0
    set ::rocsize::evaluate::steps {}
    set ::rocsize::evaluate::evaluated {}
    try {
        set results [::rocsize::evaluate::step [file join $::root build test_step] $::fixed "" "" $candidates]
    } finally {
        rename ::rocsize::evaluate::candidates ""
        rename ::rocsize::evaluate::candidates_drawn ::rocsize::evaluate::candidates
    }
    return $results
}

test evaluate-9.1 {the first cut keeps its own references in a step, its caps drawn to the row} -body {
    step_with_stand_in [list $searchstart]
    set sizing [lindex $::given 0]
    lmap key {bsw_w bsw_nf rbsw_l cbp_w cbp_l cc_w} {dict get $sizing $key}
} -result [lmap key {bsw_w bsw_nf rbsw_l cbp_w cbp_l cc_w} {dict get $searchdrawn $key}]

test evaluate-9.2 {smaller coupling caps get fewer reference fingers, larger ones more} -body {
    step_with_stand_in [list [dict merge $searchstart {cc_w 8.0 cc_l 8.0}] [dict merge $searchstart {cc_w 30.0 cc_l 30.0}]]
    lassign $::given small large
    list [expr {[dict get $small bsw_nf] < [dict get $searchstart bsw_nf]}] \
        [expr {[dict get $large bsw_nf] > [dict get $searchstart bsw_nf]}]
} -result {1 1}

test evaluate-9.3 {a candidate that no reference can bias fails alone, in its place} -body {
    set results [step_with_stand_in [list [dict merge $searchstart {cc_w 30000.0 cc_l 30000.0}] $searchstart]]
    list [llength $::given] [string match "firstcut: no gate bias reference*" [dict get [lindex $results 0] error]] \
        [dict get [lindex $results 1] area] [llength $::rocsize::evaluate::evaluated]
} -result [list 1 1 [dict get $searchdrawn cbp_w] 2]

test evaluate-9.4 {a step where no candidate can be biased draws nothing and records zero time} -body {
    set results [step_with_stand_in [list [dict merge $searchstart {cc_w 30000.0 cc_l 30000.0}]]]
    list [llength $::given] [llength $results] [dict get [lindex $::rocsize::evaluate::steps 0] build]
} -result {0 1 0.0}

test evaluate-9.5 {the winner is the sizing that its step drew, references and row included} -body {
    set ::rocsize::evaluate::drawn_as [dict create]
    step_with_stand_in [list [dict merge $searchstart {cc_w 8.0 cc_l 8.0}] $searchstart]
    set drawn [lindex $::given 0]
    set winner [::rocsize::evaluate::winner [dict merge $searchstart {cc_w 8.0 cc_l 8.0}]]
    list [expr {$winner eq $drawn}] [expr {[dict get $winner bsw_nf] != [dict get $searchstart bsw_nf]}] \
        [expr {[dict get $winner cbp_w] != [dict get $searchstart cbp_w]}]
} -result {1 1 1}

test evaluate-9.6 {a best point that no step drew fails} -body {
    set ::rocsize::evaluate::drawn_as [dict create]
    step_with_stand_in [list $searchstart]
    ::rocsize::evaluate::winner [dict merge $searchstart {sw_w 7.0}]
} -returnCodes error -match glob -result {evaluate: the best point was never drawn by a step: 7.0 *}

cleanupTests
