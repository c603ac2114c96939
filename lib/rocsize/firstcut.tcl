namespace eval ::rocsize::firstcut {
    namespace export parameters measure size write report

    variable bench [file join $::rocsize::root benches device.sp]

    # figures that benches/device.sp writes into device.meas
    variable names {
        vdd l sw_w sw_nf vds vg_low vg_high bsw_w ref_w ref_nf buf_w buf_nf
        vdiode_low vdiode_high vbuf_low vbuf_high vbuf_drain
        vr r_short r_long rt_short rt_long
        id_low id_high id_bsw_low id_bsw_high id_ref_low id_ref_high
        id_buf_low id_buf_high id_buf_drain
        cgg_on cgg_off cgdo cdb vth_model
        r_xhigh_short r_xhigh_long r_high_short r_high_long r_term_short r_term_long
        mim_small mim_large c_mim_small c_mim_large
    }

    # conditions the first cut is measured at
    variable conditions {
        tt          {process tt temp 27 vdd 1.8 res "" cap ""}
        ss_125c_1v62 {process ss temp 125 vdd 1.62 res low cap low}
        ff_m40c_1v98 {process ff temp -40 vdd 1.98 res low cap low}
    }
    variable required {tt ss_125c_1v62 ff_m40c_1v98}
    variable swing_condition ss_125c_1v62
    variable current_condition ff_m40c_1v98

    # stimulus and load of the benches
    variable flo 915e6
    variable frf 925e6
    variable port 50.0
    variable lo_dbm 0.0
    variable op1db_dbm -8.0

    # Peak switch overdrive that op1db needs, as a multiple of the RF
    # amplitude at op1db. Calibrated once on the ideal-drive bench
    # (benches/p1db_drive.sp) at ss, 125 C, 1.62 V, resistors and capacitors
    # low, with the hand sizing and its per-side gate bias: op1db reached
    # -8 dBm at 0.5645 V of gate amplitude, and the ss parameters of
    # tests/cases/firstcut_parameters.tcl give Vth 0.5605 V and a reference
    # voltage of 0.8158 V there.
    variable overdrive_ratio 6.51

    # sizing rules
    variable finger 5.0
    variable length 0.15
    variable grid 0.5
    variable divider_ratio 0.92
    variable gain_target_db -9.0
    variable tau_limit 20e-9
    variable current_limit 4e-3
    variable short_unit 30.0
    variable termination 640.0
    variable most_fingers 40
    variable resistor_lengths {1.0 100.0}
    variable load_lengths {1.0 12.0}

    # held from the hand cut
    variable held {ref_w 1.0 ref_nf 2}

    # Gate bias references, one per switch on its IF node. They run at the
    # current density of the hand cut's shared reference (one 0.42 um finger
    # on 30 um of xhigh_po), so their bias voltage stays where it was. Each
    # has at least reference_area times the least gate area, because their
    # threshold mismatch is a bias offset between the switches. The diode
    # follows a falling IF at once, but only its current lifts the gate node
    # (Cc and the switch gate) as the IF rises, so the current must match
    # the IF slope at the 1 dB point, or the reference holds the negative
    # peaks and its mean bias sinks. The bypass must short the LO that leaks
    # through Rb, with bypass_ratio times less reactance than the diode's
    # small-signal resistance.
    variable hand_reference {bsw_w 0.42 rbsw_l 30.0}

    # The references' fingers are wider than the least 0.42 um, because
    # ngspice divides the total width by nf and can land just under the
    # kit's 0.42 um bin (10 x 0.42 um reads "could not find a valid
    # modelname").
    variable reference_finger 0.5
    variable reference_area 4.0
    variable least_gate {0.42 0.15}
    variable fif 10e6
    variable bypass_ratio 2.0

    # agreement with ngspice, as a factor either way: Ron and gain as the
    # statement of work asks, the swing for compression and the driven current
    variable bounds {ron 1.5 gain 1.5 swing 1.1 idd 1.5}

    # mirror reference, lengthened only for the current limit
    variable rref_lengths {10.0 60.0 5.0}
}

# device parameters

# Straight line through two points, as {slope intercept}.
proc ::rocsize::firstcut::line {x1 y1 x2 y2 what} {
    if {$x1 == $x2} {
        error "firstcut: $what is read twice at the same point"
    }
    set slope [expr {double($y2 - $y1) / ($x2 - $x1)}]
    return [list $slope [expr {$y1 - $slope * $x1}]]
}

# Square law through two diode points, sqrt(Id) = a (Vgs - Vth), as {beta vth}.
proc ::rocsize::firstcut::diode_fit {v1 i1 v2 i2 what} {
    if {$i1 <= 0 || $i2 <= 0} {
        error "firstcut: $what draws no current"
    }
    lassign [line $v1 [expr {sqrt($i1)}] $v2 [expr {sqrt($i2)}] $what] slope intercept
    if {$slope <= 0} {
        error "firstcut: $what does not conduct more at the higher gate voltage"
    }
    return [list [expr {2.0 * $slope ** 2}] [expr {-$intercept / $slope}]]
}

# Square law with a threshold that falls by dibl per volt of drain, fitted
# through two diode points and one point at a higher drain voltage.
proc ::rocsize::firstcut::buffer_fit {v1 i1 v2 i2 vg3 vd3 i3} {
    foreach current [list $i1 $i2 $i3] {
        if {$current <= 0} {
            error "firstcut: the buffer device draws no current"
        }
    }
    lassign [line $v1 [expr {sqrt($i1)}] $v2 [expr {sqrt($i2)}] "the buffer device"] rise offset
    set offset [expr {-$offset}]
    if {$vg3 == $vd3} {
        error "firstcut: the buffer's drain point is a diode point"
    }
    set root [expr {(sqrt($i3) - $rise * $vd3 + $offset) / ($vg3 - $vd3)}]
    if {$root <= 0} {
        error "firstcut: the buffer fit has no positive gain factor"
    }
    return [list [expr {2.0 * $root ** 2}] [expr {$offset / $root}] [expr {$rise / $root - 1.0}]]
}

proc ::rocsize::firstcut::parameters {path} {
    variable names
    set meas [::rocsize::meas::file $path $names]
    dict with meas {}

    set result [dict create vdd $vdd vth_model $vth_model]

    # switch in triode, 1/Ron = unCox (W/L) (Vgs - Vth)
    set width [expr {$sw_w * $sw_nf}]
    lassign [line $vg_low [expr {$id_low / $vds}] $vg_high [expr {$id_high / $vds}] "the switch"] \
        slope intercept
    if {$slope <= 0} {
        error "firstcut: the switch does not conduct more at the higher gate voltage"
    }
    dict set result vth [expr {-$intercept / $slope}]
    dict set result uncox [expr {$slope * $l / $width}]

    # capacitance per area and per width
    dict set result cox [expr {$cgg_on / ($width * $l)}]
    dict set result cgb [expr {$cgg_off / ($width * $l)}]
    dict set result cov [expr {$cgdo / $width}]
    dict set result cdb [expr {$cdb / $width}]

    # diode references and buffer, per finger
    lassign [diode_fit $vdiode_low $id_bsw_low $vdiode_high $id_bsw_high "the switch bias device"] \
        beta threshold
    dict set result bsw_w $bsw_w
    dict set result bsw_beta $beta
    dict set result bsw_vth $threshold
    lassign [diode_fit $vdiode_low $id_ref_low $vdiode_high $id_ref_high "the mirror reference"] \
        beta threshold
    dict set result ref_w $ref_w
    dict set result ref_beta [expr {$beta / $ref_nf}]
    dict set result ref_vth $threshold
    lassign [buffer_fit $vbuf_low $id_buf_low $vbuf_high $id_buf_high \
        $vbuf_low $vbuf_drain $id_buf_drain] beta threshold dibl
    dict set result buf_w $buf_w
    dict set result buf_beta [expr {$beta / $buf_nf}]
    dict set result buf_vth $threshold
    dict set result buf_dibl $dibl

    # MIM, C = area (w + edge)(l + edge), fitted on the square roots
    if {$c_mim_small <= 0 || $c_mim_large <= 0} {
        error "firstcut: a MIM capacitance is not positive"
    }
    lassign [line $mim_small [expr {sqrt($c_mim_small)}] $mim_large [expr {sqrt($c_mim_large)}] \
        "the MIM capacitor"] root offset
    dict set result mim_area [expr {$root ** 2}]
    dict set result mim_edge [expr {$offset / $root}]

    # resistors, R = head + per_um L
    foreach {kind short long} [list xhigh $r_short $r_long high $r_short $r_long term $rt_short $rt_long] {
        lassign [line $short [set r_${kind}_short] $long [set r_${kind}_long] "the $kind resistor"] \
            slope intercept
        dict set result ${kind}_head $intercept
        dict set result ${kind}_per_um $slope
    }
    return $result
}

proc ::rocsize::firstcut::measure {condition folder} {
    variable bench
    set places [::rocsize::deck::run $bench "" $condition $folder]
    return [parameters [file join [lindex $places 0] device.meas]]
}

# Parameters at every condition of the first cut, as a dict of condition
# name to parameters.
proc ::rocsize::firstcut::measure_all {folder {count ""}} {
    variable bench
    variable conditions
    set jobs {}
    set places {}
    dict for {name condition} $conditions {
        set place [file join $folder $name]
        lappend places $name [lindex [::rocsize::deck::fill $bench "" $condition $place] 0]
        lappend jobs [list $place "device at [::rocsize::deck::label $condition]"]
    }
    ::rocsize::ngspice::batch $jobs $count
    set result [dict create]
    foreach {name place} $places {
        dict set result $name [parameters [file join $place device.meas]]
    }
    return $result
}

# equations

proc ::rocsize::firstcut::ron {length width uncox overdrive} {
    if {$overdrive <= 0} {
        error "firstcut: the switch has no overdrive ($overdrive V)"
    }
    return [expr {$length / ($uncox * $width * $overdrive)}]
}

proc ::rocsize::firstcut::ron_peak {length width uncox vth vbsw swing} {
    return [ron $length $width $uncox [expr {$vbsw + $swing - $vth}]]
}

# The gate averages VBSW + (2/pi) Ag over the half period in which the
# switch conducts.
proc ::rocsize::firstcut::ron_effective {length width uncox vth vbsw swing} {
    return [ron $length $width $uncox [expr {$vbsw + 2.0 * $swing / acos(-1) - $vth}]]
}

# Commutating pair between a 50 ohm source per IF side and a 50 ohm load.
proc ::rocsize::firstcut::gain_db {ron} {
    variable port
    set loop [expr {2.0 * $port}]
    set pi [expr {acos(-1)}]
    return [expr {10.0 * log10(2.0 / $pi ** 2 * ($loop / ($loop + $ron)) ** 2)}]
}

proc ::rocsize::firstcut::divider {swing cc cg} {
    return [expr {$swing * $cc / ($cc + $cg)}]
}

# Diode-connected device fed from vdd through a resistor, square law:
# (vdd - V) / R = (beta / 2) (V - vth)^2.
proc ::rocsize::firstcut::bias_point {vdd resistance beta vth} {
    if {$resistance <= 0 || $beta <= 0} {
        error "firstcut: the bias needs a positive resistance and gain factor"
    }
    if {$vdd <= $vth} {
        return $vdd
    }
    set half [expr {$beta / 2.0}]
    set inverse [expr {1.0 / $resistance}]
    set overdrive [expr {(-$inverse + sqrt($inverse ** 2 + 4.0 * $half * ($vdd - $vth) * $inverse))
        / (2.0 * $half)}]
    return [expr {$vth + $overdrive}]
}

proc ::rocsize::firstcut::reference_current {vdd resistance voltage} {
    return [expr {($vdd - $voltage) / $resistance}]
}

# Square law with the threshold lowered by dibl times the drain voltage,
# triode below saturation and no current under threshold.
proc ::rocsize::firstcut::drain_current {beta vth dibl vgs vds} {
    set overdrive [expr {$vgs - $vth + $dibl * $vds}]
    if {$overdrive <= 0} {
        return 0.0
    }
    if {$vds >= $overdrive} {
        return [expr {$beta / 2.0 * $overdrive ** 2}]
    }
    return [expr {$beta * ($overdrive * $vds - $vds ** 2 / 2.0)}]
}

# One common-source half with a resistor load, stepped through an LO period
# with the gate at bias + swing cos(theta). The drain follows the channel
# current at each step, so the mean is the driven supply current, and the
# capacitive currents that are left out average to zero over the period.
# Returns the mean current, the mean drain voltage and the drain amplitude
# at the LO frequency. The waveform is even in theta, so only the steps from
# 0 to pi are solved.
proc ::rocsize::firstcut::buffer_drive {beta vth dibl vdd load bias swing {steps 32}} {
    if {$steps < 2 || $steps % 2} {
        error "firstcut: the LO period needs an even number of steps: $steps"
    }
    set pi [expr {acos(-1)}]
    set drain_sum 0.0
    set real 0.0
    for {set step 0} {$step <= $steps / 2} {incr step} {
        set angle [expr {2.0 * $pi * $step / $steps}]
        set gate [expr {$bias + $swing * cos($angle)}]

        # the drain lies where vdd - load Id(drain) meets it
        set low 0.0
        set high $vdd
        for {set halving 0} {$halving < 30} {incr halving} {
            set drain [expr {($low + $high) / 2.0}]
            if {$drain + $load * [drain_current $beta $vth $dibl $gate $drain] > $vdd} {
                set high $drain
            } else {
                set low $drain
            }
        }
        set drain [expr {($low + $high) / 2.0}]
        set weight [expr {$step == 0 || $step == $steps / 2 ? 1.0 : 2.0}]
        set drain_sum [expr {$drain_sum + $weight * $drain}]
        set real [expr {$real + $weight * $drain * cos($angle)}]
    }
    set drain [expr {$drain_sum / $steps}]
    return [dict create current [expr {($vdd - $drain) / $load}] drain $drain \
        amplitude [expr {2.0 * abs($real) / $steps}]]
}

proc ::rocsize::firstcut::reactance {capacitance frequency} {
    return [expr {1.0 / (2.0 * acos(-1) * $frequency * $capacitance)}]
}

proc ::rocsize::firstcut::if_corner {capacitance {source 50.0}} {
    return [expr {1.0 / (2.0 * acos(-1) * $source * $capacitance)}]
}

proc ::rocsize::firstcut::noise_corner {rb cc cg} {
    return [expr {1.0 / (2.0 * acos(-1) * $rb * ($cc + $cg))}]
}

# One gate's LO through its gate-drain capacitance into the load in parallel
# with the source behind the other switch, as the available LO power over the
# power at RF, in dB.
proc ::rocsize::firstcut::isolation_db {swing cgd} {
    variable flo
    variable port
    variable lo_dbm
    set leak [expr {$swing * 2.0 * acos(-1) * $flo * $cgd * $port / 2.0}]
    return [expr {$lo_dbm - 10.0 * log10($leak ** 2 / (2.0 * $port) / 1e-3)}]
}

# Gate swing that op1db needs: the peak overdrive must reach overdrive_ratio
# times the RF amplitude at op1db.
proc ::rocsize::firstcut::swing_need {vth vbsw} {
    variable overdrive_ratio
    variable op1db_dbm
    variable port
    set amplitude [expr {sqrt(2.0 * $port * 1e-3 * 10 ** ($op1db_dbm / 10.0))}]
    return [expr {$vth - $vbsw + $overdrive_ratio * $amplitude}]
}

# devices from the parameters

proc ::rocsize::firstcut::mim {parameters width length} {
    set edge [dict get $parameters mim_edge]
    return [expr {[dict get $parameters mim_area] * ($width + $edge) * ($length + $edge)}]
}

proc ::rocsize::firstcut::resistance {parameters kind length} {
    return [expr {[dict get $parameters ${kind}_head] + [dict get $parameters ${kind}_per_um] * $length}]
}

# Gate capacitance of a device of total width and length, inverted, off, or
# their mean over an LO period in which it conducts half the time.
proc ::rocsize::firstcut::gate_capacitance {parameters width length {state mean}} {
    set overlap [expr {2.0 * [dict get $parameters cov] * $width}]
    set on [expr {[dict get $parameters cox] * $width * $length + $overlap}]
    set off [expr {[dict get $parameters cgb] * $width * $length + $overlap}]
    switch -- $state {
        on {return $on}
        off {return $off}
        mean {return [expr {($on + $off) / 2.0}]}
        default {error "firstcut: no gate state $state"}
    }
}

# Gate-drain capacitance over an LO period, half the channel while on plus
# the overlap throughout.
proc ::rocsize::firstcut::gate_drain_capacitance {parameters width length} {
    return [expr {[dict get $parameters cox] * $width * $length / 4.0
        + [dict get $parameters cov] * $width}]
}

# Smallest side on the grid whose MIM square holds at least the capacitance.
proc ::rocsize::firstcut::mim_side {parameters capacitance} {
    variable grid
    set side [expr {sqrt($capacitance / [dict get $parameters mim_area]) - [dict get $parameters mim_edge]}]
    set side [expr {$grid * ceil($side / $grid - 1e-9)}]
    return [expr {max($side, 2.0)}]
}

# The entry of a dict with the least or greatest value, the first on a tie.
proc ::rocsize::firstcut::worst {values sense} {
    if {[dict size $values] == 0} {
        error "firstcut: no values to pick from"
    }
    if {$sense ni {least greatest}} {
        error "firstcut: sense must be least or greatest: $sense"
    }
    set best ""
    dict for {name value} $values {
        if {$best eq ""
                || ($sense eq "least" && $value < $bestvalue)
                || ($sense eq "greatest" && $value > $bestvalue)} {
            set best $name
            set bestvalue $value
        }
    }
    return [list $best $bestvalue]
}

# figures of a sizing at one condition

proc ::rocsize::firstcut::predict {sizing parameters} {
    variable flo
    variable frf
    variable port
    variable lo_dbm
    dict with sizing {}
    set vdd [dict get $parameters vdd]
    set figures [dict create]

    # bias references
    lassign [reference_point $parameters $sizing] vbsw bias_current
    set rref [resistance $parameters xhigh $rref_l]
    set beta [expr {[dict get $parameters ref_beta] * $ref_nf * $ref_w / [dict get $parameters ref_w]}]
    set vbbuf [bias_point $vdd $rref $beta [dict get $parameters ref_vth]]
    set references [expr {2.0 * $bias_current + [reference_current $vdd $rref $vbbuf]}]

    # switch and buffer capacitances
    set switch_width [expr {$sw_w * $sw_nf}]
    set cg [gate_capacitance $parameters $switch_width $sw_l]
    set cc [mim $parameters $cc_w $cc_l]
    set buffer_width [expr {$buf_w * $buf_nf}]
    set cg_buffer [gate_capacitance $parameters $buffer_width $buf_l]
    set overlap_buffer [expr {[dict get $parameters cov] * $buffer_width}]
    set cin [mim $parameters $cin_w $cin_l]
    set load [expr {$cc * $cg / ($cc + $cg) + $overlap_buffer + [dict get $parameters cdb] * $buffer_width}]

    # buffer, with its gate-drain overlap multiplied by its own gain and the
    # LO open-circuit amplitude per side of a 2 x 50 ohm source
    set rt [resistance $parameters term $rt_l]
    set rl [resistance $parameters high $rl_l]
    set lo [expr {sqrt(4.0 * $port * 1e-3 * 10 ** ($lo_dbm / 10.0)) * $rt / ($rt + $port)}]
    set beta [expr {[dict get $parameters buf_beta] * $buf_nf * $buf_w / [dict get $parameters buf_w]}]
    set pole [expr {sqrt(1.0 + (2.0 * acos(-1) * $flo * $rl * $load) ** 2)}]
    set gain 0.0
    for {set pass 0} {$pass < 3} {incr pass} {
        set gate [divider $lo $cin [expr {$cg_buffer + $overlap_buffer * (1.0 + $gain)}]]
        set drive [buffer_drive $beta [dict get $parameters buf_vth] [dict get $parameters buf_dibl] \
            $vdd $rl $vbbuf $gate]
        set output [expr {[dict get $drive amplitude] / $pole}]
        set gain [expr {$output / $gate}]
    }
    set quiescent [buffer_drive $beta [dict get $parameters buf_vth] [dict get $parameters buf_dibl] \
        $vdd $rl $vbbuf 0.0 2]

    # switch
    set swing [divider $output $cc $cg]
    set vth [dict get $parameters vth]
    set uncox [dict get $parameters uncox]
    set peak [ron_peak $sw_l $switch_width $uncox $vth $vbsw $swing]
    set effective [ron_effective $sw_l $switch_width $uncox $vth $vbsw $swing]

    # bias resistors and RF short
    set rb [resistance $parameters xhigh $rb_l]
    set rbb [resistance $parameters xhigh $rbb_l]
    set cs [expr {$cs_n * [mim $parameters $cs_w $cs_l]}]

    dict set figures vbsw_v $vbsw
    dict set figures bias_current_ua [expr {1e6 * $bias_current}]
    dict set figures droop_current_ua [expr {1e6 * [droop_current $parameters $sizing]}]
    dict set figures xcbp_ohm [reactance [mim $parameters $cbp_w $cbp_l] $flo]
    dict set figures vbbuf_v $vbbuf
    dict set figures buffer_gate_v $gate
    dict set figures buffer_swing_v $output
    dict set figures swing_v $swing
    dict set figures swing_need_v [swing_need $vth $vbsw]
    dict set figures ron_ohm $peak
    dict set figures ron_eff_ohm $effective
    dict set figures gain_db [gain_db $effective]
    dict set figures idd_ma [expr {1e3 * (2.0 * [dict get $drive current] + $references)}]
    dict set figures idd_quiescent_ma [expr {1e3 * (2.0 * [dict get $quiescent current] + $references)}]
    dict set figures cg_ff [expr {1e15 * $cg}]
    dict set figures cc_pf [expr {1e12 * $cc}]
    dict set figures cs_pf [expr {1e12 * $cs}]
    dict set figures xcc_ohm [reactance $cc $flo]
    dict set figures xcs_ohm [reactance $cs $frf]
    dict set figures if_corner_mhz [expr {1e-6 * [if_corner $cs $port]}]
    dict set figures tau_ns [expr {1e9 * $rb * ($cc + $cg)}]
    dict set figures tau_buffer_ns [expr {1e9 * $rbb * ($cin + $cg_buffer)}]
    dict set figures noise_corner_mhz [expr {1e-6 * [noise_corner $rb $cc $cg]}]
    dict set figures iso_one_sided_db [isolation_db $swing \
        [gate_drain_capacitance $parameters $switch_width $sw_l]]
    return $figures
}

proc ::rocsize::firstcut::predict_all {sizing parameters} {
    set result [dict create]
    dict for {name values} $parameters {
        dict set result $name [predict $sizing $values]
    }
    return $result
}

# sizing rules

# Longest resistor on the grid whose bias time constant stays under the
# limit at every condition. capacitances holds the load of the resistor at
# each condition.
proc ::rocsize::firstcut::bias_length {parameters capacitances} {
    variable grid
    variable tau_limit
    variable resistor_lengths
    lassign $resistor_lengths shortest longest
    set chosen ""
    for {set length $shortest} {$length <= $longest} {set length [expr {$length + $grid}]} {
        set taus [dict create]
        dict for {name values} $parameters {
            dict set taus $name [expr {[resistance $values xhigh $length] * [dict get $capacitances $name]}]
        }
        if {[lindex [worst $taus greatest] 1] >= $tau_limit} break
        set chosen $length
    }
    if {$chosen eq ""} {
        error [format "firstcut: a %.1f um bias resistor already reaches %g s" $shortest $tau_limit]
    }
    return $chosen
}

# Fewest units whose RF short stays under the sizing check's reactance.
proc ::rocsize::firstcut::short_units {unit} {
    set limit [set ::rocsize::sizing::short_reactance]
    set frequency [set ::rocsize::sizing::short_frequency]
    for {set count 1} {$count <= 100} {incr count} {
        if {[reactance [expr {$count * $unit}] $frequency] < $limit} {
            return $count
        }
    }
    error "firstcut: 100 MIM units do not hold the RF short under $limit ohm"
}

# Candidate with the greatest swing among those under the current limit,
# or -1 when that swing falls short of the need. The first wins a tie.
proc ::rocsize::firstcut::choose_buffer {candidates need limit} {
    set best -1
    set index 0
    foreach candidate $candidates {
        if {[dict get $candidate current] < $limit && ($best < 0
                || [dict get $candidate swing] > [dict get [lindex $candidates $best] swing])} {
            set best $index
        }
        incr index
    }
    if {$best < 0 || [dict get [lindex $candidates $best] swing] < $need} {
        return -1
    }
    return $best
}

# Length on the grid nearest the resistance wanted at one condition.
proc ::rocsize::firstcut::length_for {parameters kind resistance} {
    variable grid
    variable resistor_lengths
    set length [expr {($resistance - [dict get $parameters ${kind}_head]) / [dict get $parameters ${kind}_per_um]}]
    set length [expr {$grid * round($length / $grid)}]
    return [expr {min(max($length, [lindex $resistor_lengths 0]), [lindex $resistor_lengths 1])}]
}

# Coupling capacitor side and bias resistor length for a gate of the given
# width, or nothing when the side would pass its bound. The capacitor is sized
# at tt for the divider ratio and the resistor for the time constant at every
# condition.
proc ::rocsize::firstcut::coupling {parameters width key} {
    variable length
    variable divider_ratio
    set typical [dict get $parameters tt]
    set cg [gate_capacitance $typical $width $length]
    set side [mim_side $typical [expr {$cg * $divider_ratio / (1.0 - $divider_ratio)}]]
    if {$side > [dict get $::rocsize::sizing::upper $key]} {
        return {}
    }
    set loads [dict create]
    dict for {name values} $parameters {
        dict set loads $name [expr {[mim $values $side $side] + [gate_capacitance $values $width $length]}]
    }
    return [list $side [bias_length $parameters $loads]]
}

# Switch pair, Cc, Rb and the RF short for a finger count.
proc ::rocsize::firstcut::size_switch {parameters fingers} {
    variable finger
    variable length
    variable short_unit
    set sizing [dict create sw_w $finger sw_l $length sw_nf $fingers]

    set chosen [coupling $parameters [expr {$finger * $fingers}] cc_w]
    if {[llength $chosen] == 0} {
        return {}
    }
    lassign $chosen side resistor
    dict set sizing cc_w $side
    dict set sizing cc_l $side
    dict set sizing rb_l $resistor

    dict set sizing cs_w $short_unit
    dict set sizing cs_l $short_unit
    set unit [mim [dict get $parameters tt] $short_unit $short_unit]
    dict set sizing cs_n [short_units $unit]
    return $sizing
}

# Current that recharges the gate node of one switch as fast as the IF falls
# at the 1 dB point, taken at the open-circuit amplitude per side of the IF
# power that reaches op1db at the gain target plus 1 dB of compression.
proc ::rocsize::firstcut::droop_current {parameters sizing} {
    variable fif
    variable op1db_dbm
    variable gain_target_db
    dict with sizing {}
    set level [expr {$op1db_dbm - $gain_target_db + 1.0}]
    set amplitude [expr {sqrt(0.2 * 10 ** ($level / 10.0))}]
    set load [expr {[mim $parameters $cc_w $cc_l] + [gate_capacitance $parameters [expr {$sw_w * $sw_nf}] $sw_l]}]
    return [expr {2.0 * acos(-1) * $fif * $amplitude * $load}]
}

# Gain factor of one reference of the given fingers and length, from the
# single finger that the device bench fits at the first cut's length.
proc ::rocsize::firstcut::reference_beta {parameters fingers width gate_length} {
    variable length
    return [expr {[dict get $parameters bsw_beta] * $fingers * $width / [dict get $parameters bsw_w]
        * $length / $gate_length}]
}

# Bias voltage and current of one reference at one condition.
proc ::rocsize::firstcut::reference_point {parameters sizing} {
    dict with sizing {}
    set resistance [resistance $parameters xhigh $rbsw_l]
    set beta [reference_beta $parameters $bsw_nf $bsw_w $sw_l]
    set vdd [dict get $parameters vdd]
    set voltage [bias_point $vdd $resistance $beta [dict get $parameters bsw_vth]]
    return [list $voltage [reference_current $vdd $resistance $voltage]]
}

# Fewest even fingers whose reference, at the hand cut's current density at
# tt, has the least gate area and gives at least the current need at every
# condition. The need is one current, or a dict of the need at each
# condition. Returns {fingers length}, or nothing past the finger limit.
proc ::rocsize::firstcut::reference_fingers {parameters sizing need} {
    variable hand_reference
    variable reference_finger
    variable reference_area
    variable least_gate
    variable most_fingers
    set typical [dict get $parameters tt]
    set hand [dict merge $sizing $hand_reference [dict create bsw_nf 1]]
    lassign [reference_point $typical $hand] voltage current
    set density [expr {$current / [dict get $hand_reference bsw_w]}]
    set width $reference_finger
    set least [expr {$reference_area * [lindex $least_gate 0] * [lindex $least_gate 1]}]
    for {set fingers 2} {$fingers <= $most_fingers} {incr fingers 2} {
        if {$fingers * $width * [dict get $sizing sw_l] < $least - 1e-12} continue
        set resistance [expr {([dict get $typical vdd] - $voltage) / ($density * $fingers * $width)}]
        dict set sizing bsw_w $width
        dict set sizing bsw_nf $fingers
        dict set sizing rbsw_l [length_for $typical xhigh $resistance]
        set enough 1
        dict for {name values} $parameters {
            set wanted [expr {[llength $need] > 1 ? [dict get $need $name] : $need}]
            if {[lindex [reference_point $values $sizing] 1] < $wanted} {
                set enough 0
            }
        }
        if {$enough} {
            return [list $fingers [dict get $sizing rbsw_l]]
        }
    }
    return {}
}

# Bypass side whose reactance at the LO is bypass_ratio times under the
# diode's small-signal resistance at every condition, each with its own
# MIM density.
proc ::rocsize::firstcut::bypass_side {parameters sizing} {
    variable flo
    variable bypass_ratio
    set sides [dict create]
    dict for {name values} $parameters {
        lassign [reference_point $values $sizing] voltage current
        set beta [reference_beta $values [dict get $sizing bsw_nf] [dict get $sizing bsw_w] [dict get $sizing sw_l]]
        set conductance [expr {sqrt(2.0 * $beta * $current)}]
        set capacitance [expr {$bypass_ratio * $conductance / (2.0 * acos(-1) * $flo)}]
        dict set sides $name [mim_side $values $capacitance]
    }
    return [lindex [worst $sides greatest] 1]
}

# Both gate bias references and their bypasses for a switch sizing with its
# coupling caps. Each condition's reference current must meet the need
# that its own capacitances set.
proc ::rocsize::firstcut::reference_pair {parameters sizing} {
    variable hand_reference
    foreach key {sw_w sw_l sw_nf cc_w cc_l} {
        if {![dict exists $sizing $key] || ![::rocsize::finite [dict get $sizing $key]]
                || [dict get $sizing $key] <= 0} {
            error "firstcut: the gate bias references need a positive $key"
        }
    }
    set need [dict create]
    dict for {name values} $parameters {
        dict set need $name [droop_current $values $sizing]
    }
    set chosen [reference_fingers $parameters $sizing $need]
    if {![llength $chosen]} {
        error [format "firstcut: no gate bias reference gives up to %.3g A at every condition" \
            [tcl::mathfunc::max {*}[dict values $need]]]
    }
    lassign $chosen fingers length
    dict set sizing bsw_w $::rocsize::firstcut::reference_finger
    dict set sizing bsw_nf $fingers
    dict set sizing rbsw_l $length
    set side [bypass_side $parameters $sizing]
    dict set sizing cbp_w $side
    dict set sizing cbp_l $side
    return $sizing
}

# A sizing with its gate bias references and bypasses sized by the rules
# above and its row of caps filled again, the rest as given. The bias keys
# of the shared reference are replaced.
proc ::rocsize::firstcut::rebias {parameters sizing} {
    set sizing [dict remove $sizing bsw_w bsw_nf rbsw_l cbp_w cbp_l]
    return [::rocsize::sizing::check [::rocsize::sizing::fill_row [reference_pair $parameters $sizing]]]
}

# Buffer for a switch sizing. The smallest buffer whose best load gives the
# swing wins, the best load being the one with the most swing at the swing
# condition among those under the current limit at the current condition.
# The reference resistor is lengthened only when no buffer qualifies. Cin and
# Rbb follow the rules of Cc and Rb.
proc ::rocsize::firstcut::size_buffer {parameters sizing} {
    variable finger
    variable length
    variable termination
    variable most_fingers
    variable grid
    variable load_lengths
    variable current_limit
    variable swing_condition
    variable current_condition
    variable held
    variable rref_lengths
    set swing [dict get $parameters $swing_condition]
    set current [dict get $parameters $current_condition]

    set sizing [dict merge $sizing $held]
    dict set sizing buf_w $finger
    dict set sizing buf_l $length
    dict set sizing rt_l [length_for [dict get $parameters tt] term $termination]

    lassign $rref_lengths first last step
    lassign $load_lengths shortest longest
    for {set rref $first} {$rref <= $last} {set rref [expr {$rref + $step}]} {
        dict set sizing rref_l $rref
        for {set fingers 2} {$fingers <= $most_fingers} {incr fingers 2} {
            dict set sizing buf_nf $fingers
            set chosen [coupling $parameters [expr {$finger * $fingers}] cin_w]
            if {[llength $chosen] == 0} break
            lassign $chosen side resistor
            dict set sizing cin_w $side
            dict set sizing cin_l $side
            dict set sizing rbb_l $resistor

            set candidates {}
            set sizings {}
            for {set load $shortest} {$load <= $longest} {set load [expr {$load + $grid}]} {
                dict set sizing rl_l $load
                set at_swing [predict $sizing $swing]
                set at_current [predict $sizing $current]
                lappend candidates [dict create swing [dict get $at_swing swing_v] \
                    current [expr {1e-3 * [dict get $at_current idd_ma]}]]
                lappend sizings $sizing
                set need [dict get $at_swing swing_need_v]
            }
            set index [choose_buffer $candidates $need $current_limit]
            if {$index >= 0} {
                return [lindex $sizings $index]
            }
        }
    }
    return {}
}

# Sizing and predicted figures from device parameters by condition name.
# The names tt (27 C, 1.8 V), ss_125c_1v62 (125 C, 1.62 V, res and cap low)
# and ff_m40c_1v98 (-40 C, 1.98 V, res and cap low) are required. Every
# condition given counts for the bias time constants and the worst gain.
proc ::rocsize::firstcut::size {parameters} {
    variable required
    variable most_fingers
    variable gain_target_db
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "firstcut: no parameters for $name"
        }
    }

    for {set fingers 2} {$fingers <= $most_fingers} {incr fingers 2} {
        set sizing [size_switch $parameters $fingers]
        if {[dict size $sizing] == 0} break
        set sizing [reference_pair $parameters $sizing]
        set sizing [size_buffer $parameters $sizing]
        if {[dict size $sizing] == 0} continue
        set predicted [predict_all $sizing $parameters]
        set gains [dict create]
        dict for {name figures} $predicted {
            dict set gains $name [dict get $figures gain_db]
        }
        lassign [worst $gains least] worst_name worst_gain
        if {$worst_gain >= $gain_target_db} {
            return [dict create sizing [::rocsize::sizing::check [::rocsize::sizing::order $sizing]] \
                figures [summary $predicted $worst_name]]
        }
    }
    error "firstcut: no switch up to $most_fingers fingers reaches $gain_target_db dB at every condition"
}

# Figures by name from the predictions at every condition.
proc ::rocsize::firstcut::summary {predicted worst_name} {
    variable swing_condition
    variable current_condition
    set typical [dict get $predicted tt]
    set swing [dict get $predicted $swing_condition]
    set current [dict get $predicted $current_condition]
    set figures [dict create]
    foreach name {ron_ohm ron_eff_ohm gain_db vbsw_v bias_current_ua xcbp_ohm vbbuf_v buffer_swing_v swing_v idd_ma
            cg_ff cc_pf cs_pf xcc_ohm xcs_ohm if_corner_mhz noise_corner_mhz iso_one_sided_db} {
        dict set figures $name [dict get $typical $name]
    }
    dict for {name values} $predicted {
        dict set figures gain_db_$name [dict get $values gain_db]
    }
    dict set figures gain_worst_db [dict get $predicted $worst_name gain_db]
    dict set figures swing_need_v [dict get $swing swing_need_v]
    dict set figures swing_v_$swing_condition [dict get $swing swing_v]
    dict set figures buffer_swing_v_$swing_condition [dict get $swing buffer_swing_v]
    dict set figures bias_current_ua_$swing_condition [dict get $swing bias_current_ua]
    dict set figures droop_current_ua_$swing_condition [dict get $swing droop_current_ua]
    dict set figures idd_ma_$current_condition [dict get $current idd_ma]
    dict set figures idd_quiescent_ma_$current_condition [dict get $current idd_quiescent_ma]

    set taus [dict create]
    set reactances [dict create]
    dict for {name values} $predicted {
        dict set taus $name [dict get $values tau_ns]
        dict set reactances $name [dict get $values xcs_ohm]
    }
    dict set figures tau_worst_ns [lindex [worst $taus greatest] 1]
    dict set figures xcs_worst_ohm [lindex [worst $reactances greatest] 1]
    return $figures
}

# output

proc ::rocsize::firstcut::report {result} {
    set lines {}
    dict for {name value} [dict get $result figures] {
        lappend lines [format "%s = %.6g" $name $value]
    }
    return [join $lines \n]
}

# agreement with ngspice

proc ::rocsize::firstcut::run {folder} {
    set parameters [measure_all [file join $folder device]]
    set result [size $parameters]
    dict set result parameters $parameters
    return $result
}

# Each ratio is the first cut's figure over the simulated one, and passes
# within a factor of its bound either way.
proc ::rocsize::firstcut::ratio {name predicted measured} {
    variable bounds
    if {![dict exists $bounds $name]} {
        error "firstcut: no bound for ratio $name"
    }
    foreach value [list $predicted $measured] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "firstcut: the $name ratio needs two positive figures, not $predicted and $measured"
        }
    }
    set ratio [expr {double($predicted) / $measured}]
    set bound [dict get $bounds $name]
    set pass [expr {$ratio <= $bound && $ratio >= 1.0 / $bound}]
    return [dict create name $name predicted $predicted measured $measured \
        ratio $ratio bound $bound pass $pass]
}

# Names of the first-cut ratios that the pending list holds as misses.
proc ::rocsize::firstcut::listed {path} {
    if {[catch {open $path r} channel]} {
        error "firstcut: cannot read $path"
    }
    set names {}
    foreach line [split [::read $channel] \n] {
        if {[regexp {^rocsize:firstcut:(\S+)\s} $line -> name]} {
            lappend names $name
        }
    }
    close $channel
    return $names
}

# Printable lines and a verdict. A miss passes only when the pending list
# holds it, and a listed ratio that passes, or one that is not measured,
# fails so that the list stays true.
proc ::rocsize::firstcut::verdict {ratios listed} {
    set lines {}
    set problems {}
    set measured {}
    foreach entry $ratios {
        set name [dict get $entry name]
        lappend measured $name
        set held [expr {$name in $listed}]
        if {[dict get $entry pass]} {
            set state pass
            if {$held} {
                lappend problems "the $name ratio passes, so rocsize:firstcut:$name must leave the pending list"
            }
        } elseif {$held} {
            set state "listed miss"
        } else {
            set state MISS
            lappend problems [format "the %s ratio %.3g is outside its bound %g" \
                $name [dict get $entry ratio] [dict get $entry bound]]
        }
        lappend lines [format "%s_ratio = %.4g (first cut %.4g, ngspice %.4g, bound %g, %s)" \
            $name [dict get $entry ratio] [dict get $entry predicted] [dict get $entry measured] \
            [dict get $entry bound] $state]
    }
    foreach name $listed {
        if {$name ni $measured} {
            lappend problems "the pending list holds rocsize:firstcut:$name, which is not measured"
        }
    }
    set verdict [expr {[llength $problems] ? [join $problems "; "] : "pass"}]
    return [list [join $lines \n] $verdict]
}

# The first cut against ngspice on its own sizing: Ron at the predicted peak
# drive and the conversion gain at tt, the gate swing at which the
# ideal-drive bench reaches -8 dBm of op1db at ss, 125 C, 1.62 V, and the
# driven buffer current at ff, -40 C, 1.98 V. Returns {text verdict}.
proc ::rocsize::firstcut::check {folder pending {workers ""}} {
    variable bench
    variable conditions
    variable swing_condition
    variable current_condition
    file delete -force $folder
    file mkdir $folder
    set folder [file normalize $folder]

    set result [run $folder]
    set sizing [dict get $result sizing]
    set figures [dict get $result figures]
    set netlist [::rocsize::deck::schematic $sizing $folder]

    # simulations
    set conv [file join $::rocsize::root benches conv.sp]
    set typical [dict get $conditions tt]
    set jobs {}
    set gain_place [lindex [::rocsize::deck::fill $conv $netlist $typical [file join $folder conv_tt]] 0]
    lappend jobs [list [file join $folder conv_tt] "conv at [::rocsize::deck::label $typical]"]
    set current [dict get $conditions $current_condition]
    set current_place [lindex [::rocsize::deck::fill $conv $netlist $current [file join $folder conv_idd]] 0]
    lappend jobs [list [file join $folder conv_idd] "conv at [::rocsize::deck::label $current]"]

    set peak [expr {[dict get $figures vbsw_v] + [dict get $figures swing_v]}]
    set point [dict create sw_w [dict get $sizing sw_w] sw_nf [dict get $sizing sw_nf] \
        l [dict get $sizing sw_l] vg_high [format %.6g $peak]]
    set ron_place [lindex [::rocsize::deck::fill $bench "" $typical [file join $folder ron] [list $point]] 0]
    lappend jobs [list [file join $folder ron] "device at [::rocsize::deck::label $typical]"]

    set compression [dict get $conditions $swing_condition]
    lassign [::rocsize::drive::prepare $sizing $compression [file join $folder drive]] drive_jobs drive_places
    lappend jobs {*}$drive_jobs
    ::rocsize::ngspice::batch $jobs $workers

    # ratios
    set ron_figures [::rocsize::meas::file [file join $ron_place device.meas] {vds id_high vg_high}]
    if {abs([dict get $ron_figures vg_high] - $peak) > 1e-4} {
        error "firstcut: the Ron run drove the gate at [dict get $ron_figures vg_high] V, not $peak V"
    }
    set ron [expr {[dict get $ron_figures vds] / [dict get $ron_figures id_high]}]
    set gain [dict get [::rocsize::deck::figures conv $gain_place $typical] gain_db]
    set idd [dict get [::rocsize::deck::figures conv $current_place $current] idd_ma]
    set swing [::rocsize::drive::collect $drive_places $compression]

    set ratios [list \
        [ratio ron [dict get $figures ron_ohm] $ron] \
        [ratio gain [expr {10 ** ([dict get $figures gain_db] / 10.0)}] [expr {10 ** ($gain / 10.0)}]] \
        [ratio swing [dict get $figures swing_need_v] [dict get $swing gate_v]] \
        [ratio idd [dict get $figures idd_ma_$current_condition] $idd]]
    lassign [verdict $ratios [listed $pending]] text verdict

    set lines [list "first cut sizing: $sizing"]
    lappend lines [format "ron: %.4g ohm at %.4g V of gate, device bench at tt, 27 C, 1.8 V" $ron $peak]
    lappend lines [format "gain: conv %.4g dB, first cut %.4g dB, at tt, 27 C, 1.8 V" \
        $gain [dict get $figures gain_db]]
    lappend lines [format "swing: ideal drive reaches %.4g dBm at %.4g V of gate (%.4g V of drive) at %s" \
        [dict get $swing level] [dict get $swing gate_v] [dict get $swing adrv] \
        [::rocsize::deck::label $compression]]
    lappend lines [format "idd: conv %.4g mA at %s" $idd [::rocsize::deck::label $current]]
    lappend lines $text
    return [list [join $lines \n] $verdict]
}
