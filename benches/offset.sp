Output offset, reset sample minus signal sample
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* two rows, so the next row's reset edge lands in the signal-conversion window
xphases rst smp vddd 0 bench_phases start=2u rows=2
xpixel col 0 0 bench_pixel start=2u rows=2 step=0
xdut vdda vddd 0 ibias vref col hold rst smp kc_channel
xhold hold 0 cap_cmim w=25.77u l=25.77u

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(hold)
tran 1n 7.6u uic

* read each sample 10 ns before its conversion window ends (cycle 55, then cycle 11 of the next row)
meas tran reset_sample find v(hold) at=4.74u
meas tran signal_sample find v(hold) at=7.54u
let offset = 1e3*(reset_sample - signal_sample)
echo "offset_mv = $&offset"
.endc
.end
