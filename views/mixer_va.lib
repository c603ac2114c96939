* written by bin/rocsize fit build/signoff/mixer from the extracted runs of the sign-off run the sign-off run of the searched sizing on the working tree after commit 8bfcea3, on design/mixer.sizing.tcl; do not edit

.lib tt
.model mixer_va mixer_va
+ sw_beta=0.061731
+ sw_vth=0.616753
+ sw_n=1.3
+ sw_cg=9.54026e-14
+ ref_beta=0.00219244
+ ref_vth=0.644732
+ mirror_beta=0.00245158
+ buf_beta=0.0430384
+ buf_vth=0.671926
+ cc=3.55989e-13
+ cbp=1.67468e-13
+ cs=3.44335e-12
+ cin=2.95348e-13
+ rb=18226.4
+ rbs=47730.2
+ rbb=62482.1
+ rref=73546.1
+ rl=1240.58
+ rt=639.178
+ kt1=-0.001
+ ute=-1.02488
+ tnom=27
+ cgp=5.30321e-14
.endl tt

.lib ss_reslow_caplow
.model mixer_va mixer_va
+ sw_beta=0.0613644
+ sw_vth=0.658477
+ sw_n=1.3
+ sw_cg=9.41027e-14
+ ref_beta=0.00200299
+ ref_vth=0.724627
+ mirror_beta=0.00272084
+ buf_beta=0.0420373
+ buf_vth=0.739766
+ cc=3.12273e-13
+ cbp=1.45505e-13
+ cs=3.04476e-12
+ cin=2.58629e-13
+ rb=15464.3
+ rbs=40542.6
+ rbb=53081.7
+ rref=62486
+ rl=1107.28
+ rt=575.414
+ kt1=-0.001
+ ute=-1.19441
+ tnom=27
+ cgp=5.81455e-14
.endl ss_reslow_caplow

.lib ff_reslow_caplow
.model mixer_va mixer_va
+ sw_beta=0.14137
+ sw_vth=0.593286
+ sw_n=1.3
+ sw_cg=9.71213e-14
+ ref_beta=0.0025165
+ ref_vth=0.588482
+ mirror_beta=0.00239896
+ buf_beta=0.0373915
+ buf_vth=0.604395
+ cc=3.12273e-13
+ cbp=1.45505e-13
+ cs=3.04476e-12
+ cin=2.58629e-13
+ rb=15492.9
+ rbs=40571.2
+ rbb=53110.3
+ rref=62514.7
+ rl=1045.6
+ rt=533.025
+ kt1=-0.001
+ ute=-1.42475
+ tnom=27
+ cgp=9.26291e-14
.endl ff_reslow_caplow
