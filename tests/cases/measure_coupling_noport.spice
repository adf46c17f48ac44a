* Extracted-style netlist without an inn net
.subckt kc_opamp vdda vss ibias inp out
Cw0 inp out 0.4f
.ends kc_opamp
