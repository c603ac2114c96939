source [file join [file dirname [file normalize [info script]]] support.tcl]

set fixed [regsub -all -line {^#.*$} [contents [file join $cases firstcut_parameters.tcl]] ""]
set committed [::rocsize::sizing::load [file join $root design mixer.sizing.tcl]]

# conductance of one reference at one condition, square law as the first cut takes it
proc review_conductance {values sizing} {
    set current [lindex [::rocsize::firstcut::reference_point $values $sizing] 1]
    set beta [::rocsize::firstcut::reference_beta $values [dict get $sizing bsw_nf] \
        [dict get $sizing bsw_w] [dict get $sizing sw_l]]
    return [expr {sqrt(2.0 * $beta * $current)}]
}

# conditions where a reference falls short of that condition's own recharge current
proc review_short_of_need {sizing} {
    set short {}
    dict for {name values} $::fixed {
        set current [lindex [::rocsize::firstcut::reference_point $values $sizing] 1]
        set need [::rocsize::firstcut::droop_current $values $sizing]
        if {$current < $need} {
            lappend short [format "%s %.2f uA under %.2f uA" $name [expr {1e6 * $current}] [expr {1e6 * $need}]]
        }
    }
    return $short
}

# bypass rule

# The side came from the tt MIM density, but the greatest conductance is at
# ff with the capacitors low, where the plate gives 11 percent less. The
# rule now sizes the side at every condition with its own density.
test review-bias-1.1 {the committed bypass is half the diode's 1/gm at every condition, at that condition's MIM density} -body {
    set short {}
    dict for {name values} $fixed {
        set capacitance [::rocsize::firstcut::mim $values [dict get $committed cbp_w] [dict get $committed cbp_l]]
        set ratio [expr {1.0 / [review_conductance $values $committed]
            / [::rocsize::firstcut::reactance $capacitance 915e6]}]
        if {$ratio < $::rocsize::firstcut::bypass_ratio} {
            lappend short [format "%s %.3f" $name $ratio]
        }
    }
    set short
} -result {}

# the rule at tt's density alone gave the hand cut 1.80 at ff
test review-bias-1.2 {the bypass that the rule gives the hand cut holds its ratio at ff, capacitors low} -body {
    set sizing [::rocsize::firstcut::reference_pair $fixed \
        [::rocsize::sizing::load [file join $cases handcut.sizing.tcl]]]
    set strong [dict get $fixed ff_m40c_1v98]
    set capacitance [::rocsize::firstcut::mim $strong [dict get $sizing cbp_w] [dict get $sizing cbp_l]]
    expr {1.0 / [review_conductance $strong $sizing] / [::rocsize::firstcut::reactance $capacitance 915e6]
        >= $::rocsize::firstcut::bypass_ratio}
} -result 1

# ngspice read gm = 0.641 mS for XMB1 of the per-side sizing committed
# before the full search at the operating point at ff, -40 C, 1.98 V,
# resistors and capacitors low
test review-bias-1.3 {the square-law conductance at ff is within 10 percent of ngspice's 0.641 mS} -body {
    set per_side [::rocsize::sizing::load [file join $cases per_side.sizing.tcl]]
    near [expr {1e3 * [review_conductance [dict get $fixed ff_m40c_1v98] $per_side]}] 0.641 0.064
} -result 1

# recharge rule

test review-bias-2.1 {the committed references meet each condition's own recharge current} -body {
    review_short_of_need $committed
} -result {}

# The need was taken at ss alone, yet tt's nominal MIM density asks 12
# percent more, and a 30.5 um coupling square kept 14 fingers that gave
# 68.07 uA at tt against tt's own 69.64 uA. Each condition now meets its own.
test review-bias-2.2 {a 30.5 um coupling square gets a reference that meets tt's own recharge current} -body {
    set sizing [::rocsize::firstcut::reference_pair $fixed \
        [dict merge $committed {cc_w 30.5 cc_l 30.5}]]
    review_short_of_need $sizing
} -result {}

test review-bias-2.3 {the need at tt is over the need at ss on the committed sizing, so the order of conditions matters} -body {
    expr {[::rocsize::firstcut::droop_current [dict get $fixed tt] $committed]
        > [::rocsize::firstcut::droop_current [dict get $fixed ss_125c_1v62] $committed]}
} -result 1

# DC at the ports

# Each reference sends its current into its IF node, so with no DC return
# at the ports the nodes float up. Listed miss: IF_P sits at 1.39 V at tt.
test review-bias-3.1 {with DC blocks on both IF sides and the RF load the IF and RF nodes stay within 100 mV of ground} -constraints knownMiss -body {
    set log [::rocsize::ngspice::run [file join $cases op_blocked.sp] [file join $root cells mixer.spice] \
        [scratch review bias blocked] [::rocsize::ngspice::library tt]]
    set text [contents $log]
    set far {}
    foreach name {if_p_dc if_n_dc rf_dc} {
        if {![regexp -line "^$name (\\S+)\$" $text -> value] || ![::rocsize::finite $value]} {
            error "no $name in $log"
        }
        if {abs($value) > 0.1} {
            lappend far "$name $value"
        }
    }
    set far
} -result {}

cleanupTests
