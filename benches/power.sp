Analog supply power over two rows
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* feedback setting: 2, 4 or 8
.param gain=4

vdda vdda 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdig})
xvref vref 0 bench_vref
xbias ibias 0 bench_bias
xphases rst smp vddd 0 bench_phases start=2u rows=2
xpixel col 0 0 bench_pixel start=2u rows=2 step=0.4
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(vdda) i(vdda)
tran 1n 12u uic
let supplied = -1e3*v(vdda)*i(vdda)
meas tran power_mw avg supplied from=2u to=12u
.endc
.end
