* Extracted-style netlist with a capacitor value that cannot be read
.subckt kc_opamp vdda vss ibias inp inn out
Cw0 inn out 0.4f
Cw1 out inn 0.3q
.ends kc_opamp
