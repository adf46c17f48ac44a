Noise sources of kit devices
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.options sparse

* Common-source stage with a nulling resistor, as in a Miller op-amp
.subckt stage in out vdda bias
xm1 out in 0 0 sg13_hv_nmos w=2u l=1u
xm2 out bias vdda vdda sg13_hv_pmos w=4u l=1u
xrz out mid 0 rppd w=1u l=4u
xcc mid 0 cap_cmim w=10u l=10u
.ends stage

* Switch outside the op-amp
.subckt channel pixel out vdda bias
xsw pixel vdda in 0 sg13_hv_nmos w=1u l=0.45u
xoa in out vdda bias stage
rload out 0 1meg
.ends channel

vvdda vdda 0 3.3
vbias bias 0 2.2
vsrc pixel 0 dc 1.0 ac 1
xdut pixel out vdda bias channel

.control
noise v(out) vsrc dec 20 1 1e9 1
setplot noise1
set wr_vecnames
set wr_singlescale
wrdata noise.dat all
.endc
.end
