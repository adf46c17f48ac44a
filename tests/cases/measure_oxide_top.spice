* Oxide generator hierarchy
.include measure_oxide_cells.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt

.subckt measure_top in out vdda vss enable
xmid in out vdda vss hold middle
xbuf enable_buf enable vdda vss sg13g2_buf_2
xhold hold vss cap_cmim w=10u l=10u
.ends measure_top
