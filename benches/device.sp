* device: single nfet_01v8, cap_mim_m3_1 and poly resistors read for the first cut
.param l=0.15
.param sw_w=5 sw_nf=12
.param vds=0.01 vg_low=1.0 vg_high=1.6
.param bsw_w=0.42 ref_w=1 ref_nf=2 buf_w=5 buf_nf=6
.param vdiode_low=0.75 vdiode_high=0.85
.param vbuf_low=0.8 vbuf_high=1.0 vbuf_drain=1.5
.param vr=0.1 r_short=2 r_long=20 rt_short=5 rt_long=20
.param mim_small=10 mim_large=30 fmim=1e6
.csparam vdd={vdd} l={l} sw_w={sw_w} sw_nf={sw_nf}
.csparam vds={vds} vg_low={vg_low} vg_high={vg_high}
.csparam bsw_w={bsw_w} ref_w={ref_w} ref_nf={ref_nf} buf_w={buf_w} buf_nf={buf_nf}
.csparam vdiode_low={vdiode_low} vdiode_high={vdiode_high}
.csparam vbuf_low={vbuf_low} vbuf_high={vbuf_high} vbuf_drain={vbuf_drain}
.csparam vr={vr} r_short={r_short} r_long={r_long} rt_short={rt_short} rt_long={rt_long}
.csparam mim_small={mim_small} mim_large={mim_large} fmim={fmim}

* switch in triode at two gate voltages
XSL dsl gsl 0 0 sky130_fd_pr__nfet_01v8 L={l} W={sw_w*sw_nf} nf={sw_nf}
VDSL dsl 0 {vds}
VGSL gsl 0 {vg_low}
XSH dsh gsh 0 0 sky130_fd_pr__nfet_01v8 L={l} W={sw_w*sw_nf} nf={sw_nf}
VDSH dsh 0 {vds}
VGSH gsh 0 {vg_high}

* switch off, for its gate capacitance
XSO dso 0 0 0 sky130_fd_pr__nfet_01v8 L={l} W={sw_w*sw_nf} nf={sw_nf}
VDSO dso 0 0

* diode references at two gate voltages
XBA ba ba 0 0 sky130_fd_pr__nfet_01v8 L={l} W={bsw_w} nf=1
VBA gba ba 0
VGBA gba 0 {vdiode_low}
XBB bb bb 0 0 sky130_fd_pr__nfet_01v8 L={l} W={bsw_w} nf=1
VBB gbb bb 0
VGBB gbb 0 {vdiode_high}
XMA ma ma 0 0 sky130_fd_pr__nfet_01v8 L={l} W={ref_w*ref_nf} nf={ref_nf}
VMA gma ma 0
VGMA gma 0 {vdiode_low}
XMB mb mb 0 0 sky130_fd_pr__nfet_01v8 L={l} W={ref_w*ref_nf} nf={ref_nf}
VMB gmb mb 0
VGMB gmb 0 {vdiode_high}

* buffer device, as a diode at two gate voltages and once at a high drain
XFA fa fa 0 0 sky130_fd_pr__nfet_01v8 L={l} W={buf_w*buf_nf} nf={buf_nf}
VFA gfa fa 0
VGFA gfa 0 {vbuf_low}
XFB fb fb 0 0 sky130_fd_pr__nfet_01v8 L={l} W={buf_w*buf_nf} nf={buf_nf}
VFB gfb fb 0
VGFB gfb 0 {vbuf_high}
XFD fd gfd 0 0 sky130_fd_pr__nfet_01v8 L={l} W={buf_w*buf_nf} nf={buf_nf}
VFD fd 0 {vbuf_drain}
VGFD gfd 0 {vbuf_low}

* resistors at two lengths, body and substrate at 0 V
XRX1 rx1 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={r_short}
VRX1 rx1 0 {vr}
XRX2 rx2 0 0 sky130_fd_pr__res_xhigh_po_0p35 L={r_long}
VRX2 rx2 0 {vr}
XRH1 rh1 0 0 sky130_fd_pr__res_high_po_1p41 L={r_short}
VRH1 rh1 0 {vr}
XRH2 rh2 0 0 sky130_fd_pr__res_high_po_1p41 L={r_long}
VRH2 rh2 0 {vr}
XRT1 rt1 0 0 sky130_fd_pr__res_high_po_5p73 L={rt_short}
VRT1 rt1 0 {vr}
XRT2 rt2 0 0 sky130_fd_pr__res_high_po_5p73 L={rt_long}
VRT2 rt2 0 {vr}

* MIM squares, read by AC
XCA ca 0 sky130_fd_pr__cap_mim_m3_1 W={mim_small} L={mim_small}
VCA ca 0 dc 0 ac 1
XCB cb 0 sky130_fd_pr__cap_mim_m3_1 W={mim_large} L={mim_large}
VCB cb 0 dc 0 ac 1

.control
op
echo "vdd = $&vdd" > device.meas
print l sw_w sw_nf vds vg_low vg_high bsw_w ref_w ref_nf buf_w buf_nf >> device.meas
print vdiode_low vdiode_high vbuf_low vbuf_high vbuf_drain vr r_short r_long rt_short rt_long >> device.meas

* a drain source sees its current leave the positive node, a diode feed sees it enter
let id_low = -i(vdsl)
let id_high = -i(vdsh)
let id_bsw_low = i(vba)
let id_bsw_high = i(vbb)
let id_ref_low = i(vma)
let id_ref_high = i(vmb)
let id_buf_low = i(vfa)
let id_buf_high = i(vfb)
let id_buf_drain = -i(vfd)
print id_low id_high id_bsw_low id_bsw_high id_ref_low id_ref_high id_buf_low id_buf_high id_buf_drain >> device.meas

* cgg leaves out the overlap, which BSIM4 reports apart as cgdo and cgso
let cgg_on = @m.xsh.msky130_fd_pr__nfet_01v8[cgg]
let cgg_off = @m.xso.msky130_fd_pr__nfet_01v8[cgg]
let cgdo = @m.xsh.msky130_fd_pr__nfet_01v8[cgdo]
let cdb = @m.xso.msky130_fd_pr__nfet_01v8[capbd]
let vth_model = @m.xsh.msky130_fd_pr__nfet_01v8[vth]
print cgg_on cgg_off cgdo cdb vth_model >> device.meas

let r_xhigh_short = vr / -i(vrx1)
let r_xhigh_long = vr / -i(vrx2)
let r_high_short = vr / -i(vrh1)
let r_high_long = vr / -i(vrh2)
let r_term_short = vr / -i(vrt1)
let r_term_long = vr / -i(vrt2)
print r_xhigh_short r_xhigh_long r_high_short r_high_long r_term_short r_term_long >> device.meas

ac lin 1 $&fmim $&fmim
let c_mim_small = imag(-i(vca)) / (2 * pi * fmim)
let c_mim_large = imag(-i(vcb)) / (2 * pi * fmim)
* print names other plots' vectors with their plot, which the reader would refuse
echo "fmim = $&fmim" >> device.meas
echo "mim_small = $&mim_small" >> device.meas
echo "mim_large = $&mim_large" >> device.meas
echo "c_mim_small = $&c_mim_small" >> device.meas
echo "c_mim_large = $&c_mim_large" >> device.meas
.endc
.end
