* The level shifter under test with the sample switch that it drives, as one subcircuit, so
* that measure.oxide walks every device of both for the shifter bench's oxide figure
.include ../cells/kc_level_shifter.spice
.include ../cells/kc_sample_switch.spice

.subckt bench_shifter_load in_buf vddd vdda vss out out_b a hold
xls in_buf vddd vdda vss out out_b kc_level_shifter
xsw a hold out out_b vdda vss kc_sample_switch
.ends bench_shifter_load
