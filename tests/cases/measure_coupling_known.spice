* Extracted-style netlist with known coupling between inn and out
* inn to out: 0.4 fF + 0.3 fF + 0.25 fF + 0.05 fF = 1.0 fF

.subckt kc_amp_other vdda vss inn out
C1 inn out 7f
.ends kc_amp_other

.subckt kc_opamp vdda vss ibias inp inn out
X0 d1 inn tail tail sg13_hv_pmos w=6.185u l=1u
X1 cz out cap_cmim l=17.42u w=17.42u
Cw0 inn out 0.4f
Cw1 out inn 3e-16
Cw2 inn
+ out 0.25e-15 ; continuation
Cw3 inn out c=50a
Cw4 inn inp 2f
Cw5 out vss 5f
Cw6 innx out 1f
Cw7 inn out2 1f
Cw8 inn inn 4f
.ends kc_opamp

.subckt kc_opamp_copy vdda vss inn out
Cw0 inn out 9f
.ends kc_opamp_copy
