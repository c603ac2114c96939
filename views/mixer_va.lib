* written by bin/rocsize fit /work/ci-clean/build/signoff/mixer from the extracted runs of the sign-off run in CI at commit a624cca, on design/mixer.sizing.tcl; do not edit

.lib tt
.model mixer_va mixer_va
+ sw_beta=0.0642262
+ sw_vth=0.616753
+ sw_n=1.3
+ sw_cg=8.9862e-14
+ ref_beta=0.00328866
+ ref_vth=0.644732
+ mirror_beta=0.00245158
+ buf_beta=0.0517132
+ buf_vth=0.671926
+ cc=8.03503e-13
+ cbp=2.71484e-13
+ cs=3.4504e-12
+ cin=4.29418e-13
+ rb=18226.4
+ rbs=29290.3
+ rbb=40354.3
+ rref=73546.1
+ rl=1079.36
+ rt=639.178
+ kt1=-0.001
+ ute=-0.992686
+ tnom=27
+ cgp=7.24624e-14
.endl tt

.lib ss_reslow_caplow
.model mixer_va mixer_va
+ sw_beta=0.0476852
+ sw_vth=0.658477
+ sw_n=1.3
+ sw_cg=8.86376e-14
+ ref_beta=0.00300448
+ ref_vth=0.724627
+ mirror_beta=0.00272084
+ buf_beta=0.0664652
+ buf_vth=0.739766
+ cc=7.07901e-13
+ cbp=2.35967e-13
+ cs=3.05101e-12
+ cin=3.76064e-13
+ rb=15464.3
+ rbs=24868.7
+ rbb=34273
+ rref=62486
+ rl=962.564
+ rt=575.414
+ kt1=-0.001
+ ute=-1.18255
+ tnom=27
+ cgp=6.73886e-14
.endl ss_reslow_caplow

.lib ff_reslow_caplow
.model mixer_va mixer_va
+ sw_beta=0.095449
+ sw_vth=0.593286
+ sw_n=1.3
+ sw_cg=9.14809e-14
+ ref_beta=0.00377474
+ ref_vth=0.588482
+ mirror_beta=0.00239896
+ buf_beta=0.0525869
+ buf_vth=0.604395
+ cc=7.07901e-13
+ cbp=2.35967e-13
+ cs=3.05101e-12
+ cin=3.76064e-13
+ rb=15492.9
+ rbs=24897.3
+ rbb=34301.6
+ rref=62514.7
+ rl=911.063
+ rt=533.025
+ kt1=-0.001
+ ute=-1.34059
+ tnom=27
+ cgp=1.13789e-13
.endl ff_reslow_caplow
