Output offset, reset sample minus signal sample
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param start=2u tclk=50n row=5u
.csparam start={start}
.csparam tclk={tclk}
.csparam row={row}

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* two rows, so the next row's reset edge lands in the signal-conversion window
xphases rst smp vddd 0 bench_phases start={start} rows=2 row={row}
xpixel col 0 0 bench_pixel start={start} rows=2 step=0 row={row}
xdut vdda vddd 0 ibias vref col hold rst smp kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(hold)
tran 1n 7.6u uic

* read each sample 10 ns before its conversion window ends (cycle 55, then cycle 11 of the next row)
let reset_read = start + 55*tclk - 10n
let signal_read = start + row + 11*tclk - 10n
meas tran reset_sample find v(hold) at=$&reset_read
meas tran signal_sample find v(hold) at=$&signal_read
let offset = 1e3*(reset_sample - signal_sample)
echo "offset_mv = $&offset"
.endc
.end
