namespace eval ::rocsize::netlist {
    namespace export ports strips write text core

    variable ports {VDD VSS LO_P LO_N IF_P IF_N RF}
    variable nfet sky130_fd_pr__nfet_01v8
    variable mim sky130_fd_pr__cap_mim_m3_1
    variable xhigh sky130_fd_pr__res_xhigh_po_0p35
    variable load_res sky130_fd_pr__res_high_po_1p41
    variable term_res sky130_fd_pr__res_high_po_5p73

    # devices of the switch core, as the mixer netlist names them
    variable core_devices {^X(M1|M2|MD1|MD2|RB1|RB2|RBS1|RBS2|MB1|MB2|MDB\d+|CBP1|CBP2|CC1|CC2|CSP\d+|CSN\d+)$}
}

proc ::rocsize::netlist::ports {} {
    variable ports
    return $ports
}

# Diffusion strips of a pair drawn in one active area, left to right.
# Device A sits between outer_a and common, B between common and outer_b, in
# units of ABBA, so every strip but the common one belongs to one device.
proc ::rocsize::netlist::strips {fingers outer_a common outer_b} {
    set order {}
    for {set unit 0} {$unit < $fingers / 2} {incr unit} {
        lappend order $outer_a $common $outer_b $common
    }
    lappend order $outer_a
    return $order
}

# Rows of the gate bias reference pair, top to bottom, as the side of each
# (1 for MB1 on IF_P, 2 for MB2 on IF_N). Every row holds half the fingers of
# its device in a diffusion of its own, so the order ABBA puts both centroids
# at the middle of the block.
proc ::rocsize::netlist::reference_rows {} {
    return {1 2 2 1}
}

# Diffusion strips of one reference row, left to right: a VSS strip for each
# end dummy, then source and drain in turn from the source.
proc ::rocsize::netlist::reference_strips {fingers drain source} {
    set order [list VSS]
    for {set strip 0} {$strip <= $fingers / 2} {incr strip} {
        lappend order [expr {$strip % 2 ? $drain : $source}]
    }
    lappend order VSS
    return $order
}

proc ::rocsize::netlist::number {value} {
    return [format %.10g $value]
}

proc ::rocsize::netlist::text {sizing {command ""}} {
    variable ports
    variable nfet
    variable mim
    variable xhigh
    variable load_res
    variable term_res
    dict with sizing {}

    set lines {}
    if {$command ne ""} {
        lappend lines "* written by $command from the committed sizing; do not edit"
    }
    lappend lines ".subckt mixer [join $ports]"

    # switch pair
    set width [number [expr {$sw_w * $sw_nf}]]
    lappend lines "XM1 RF G1 IF_P VSS $nfet L=$sw_l W=$width nf=$sw_nf"
    lappend lines "XM2 RF G2 IF_N VSS $nfet L=$sw_l W=$width nf=$sw_nf"
    lappend lines "XMD1 IF_P VSS VSS VSS $nfet L=$sw_l W=$sw_w nf=1"
    lappend lines "XMD2 IF_P VSS VSS VSS $nfet L=$sw_l W=$sw_w nf=1"

    # switch gate bias, one reference on each IF node with its bypass
    set width [number [expr {$bsw_w * $bsw_nf}]]
    lappend lines "XRB1 G1 VB1 VSS $xhigh L=$rb_l"
    lappend lines "XRB2 G2 VB2 VSS $xhigh L=$rb_l"
    lappend lines "XRBS1 VDD VB1 VSS $xhigh L=$rbsw_l"
    lappend lines "XRBS2 VDD VB2 VSS $xhigh L=$rbsw_l"
    lappend lines "XMB1 VB1 VB1 IF_P VSS $nfet L=$sw_l W=$width nf=$bsw_nf"
    lappend lines "XMB2 VB2 VB2 IF_N VSS $nfet L=$sw_l W=$width nf=$bsw_nf"
    set dummies {}
    foreach side [reference_rows] {
        set strips [reference_strips $bsw_nf VB$side [dict get {1 IF_P 2 IF_N} $side]]
        dict lappend dummies $side [lindex $strips 1] [lindex $strips end-1]
    }
    set count 0
    foreach side {1 2} {
        foreach net [dict get $dummies $side] {
            lappend lines "XMDB[incr count] $net VSS VSS VSS $nfet L=$sw_l W=$bsw_w nf=1"
        }
    }
    lappend lines "XCBP1 VB1 IF_P $mim W=$cbp_w L=$cbp_l"
    lappend lines "XCBP2 VB2 IF_N $mim W=$cbp_w L=$cbp_l"

    # LO coupling, top plate on the gate
    lappend lines "XCC1 G1 BUF_N $mim W=$cc_w L=$cc_l"
    lappend lines "XCC2 G2 BUF_P $mim W=$cc_w L=$cc_l"

    # RF short, one bank per IF side
    for {set unit 1} {$unit <= $cs_n} {incr unit} {
        lappend lines "XCSP$unit IF_P VSS $mim W=$cs_w L=$cs_l"
        lappend lines "XCSN$unit IF_N VSS $mim W=$cs_w L=$cs_l"
    }

    # LO buffer
    set width [number [expr {$buf_w * $buf_nf}]]
    lappend lines "XRT1 LO_P VSS VSS $term_res L=$rt_l"
    lappend lines "XRT2 LO_N VSS VSS $term_res L=$rt_l"
    lappend lines "XCI1 GB_P LO_P $mim W=$cin_w L=$cin_l"
    lappend lines "XCI2 GB_N LO_N $mim W=$cin_w L=$cin_l"
    lappend lines "XRBB1 GB_P VBBUF VSS $xhigh L=$rbb_l"
    lappend lines "XRBB2 GB_N VBBUF VSS $xhigh L=$rbb_l"
    lappend lines "XM3 BUF_P GB_P VSS VSS $nfet L=$buf_l W=$width nf=$buf_nf"
    lappend lines "XM4 BUF_N GB_N VSS VSS $nfet L=$buf_l W=$width nf=$buf_nf"
    lappend lines "XMD3 BUF_P VSS VSS VSS $nfet L=$buf_l W=$buf_w nf=1"
    lappend lines "XMD4 BUF_P VSS VSS VSS $nfet L=$buf_l W=$buf_w nf=1"
    lappend lines "XRL1 VDD BUF_P VSS $load_res L=$rl_l"
    lappend lines "XRL2 VDD BUF_N VSS $load_res L=$rl_l"

    # buffer mirror reference
    set width [number [expr {$ref_w * $ref_nf}]]
    lappend lines "XM6 VBBUF VBBUF VSS VSS $nfet L=$buf_l W=$width nf=$ref_nf"
    lappend lines "XRREF VDD VBBUF VSS $xhigh L=$rref_l"

    lappend lines ".ends mixer"
    return [join $lines \n]\n
}

# The switch core alone, for benches that drive it without the buffer. Its
# lines are picked out of the mixer netlist so that the two cannot drift, and
# the LO ports become the buffer outputs that Cc hangs on.
proc ::rocsize::netlist::core {sizing {command ""}} {
    variable ports
    variable core_devices

    set lines {}
    if {$command ne ""} {
        lappend lines "* switch core of mixer, written by $command; do not edit"
    }
    set outer [string map {LO_P BUF_P LO_N BUF_N} $ports]
    lappend lines ".subckt switch_core [join $outer]"
    foreach line [split [text $sizing] \n] {
        if {[regexp $core_devices [lindex [split $line " "] 0]]} {
            lappend lines $line
        }
    }
    lappend lines ".ends switch_core"
    return [join $lines \n]\n
}

# Write through a temporary file so that a failed run leaves the old netlist.
proc ::rocsize::netlist::write {sizing path {command ""}} {
    ::rocsize::replace $path [text $sizing $command] netlist
}
