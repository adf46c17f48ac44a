Output offset, reset sample minus signal sample
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4
.param start=2u tclk=50n row=5u tolerance=1e-4
.csparam start={start}
.csparam tclk={tclk}
.csparam row={row}
.csparam tolerance={tolerance}

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* two rows, so the next row's reset edge lands in the signal-conversion window
xphases rst smp vddd 0 bench_phases start={start} rows=2 row={row}
xpixel col 0 0 bench_pixel start={start} rows=2 step=0 row={row}
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1

* The sign-off runs at reltol 1e-4. The numerical floor is measured once at 1e-5 by
* --at tolerance=1e-5 (doc/offset_floor.md).
set tolerance = "$&tolerance"
option reltol=$tolerance
echo "transient reltol $tolerance"
save v(hold) v(vref)
tran 1n 7.6u uic

* Read each sample 10 ns before its conversion window ends (cycle 55, then cycle 11 of the next
* row). meas keeps 7 digits, 0.1 uV of a 0.9 V sample, so the samples are read as millivolts
* about 0.9 V to resolve the numerical floor.
let reset_read = start + 55*tclk - 10n
let signal_read = start + row + 11*tclk - 10n
let hold_mv = 1e3*(v(hold) - 0.9)
let vref_mv = 1e3*(v(vref) - 0.9)
meas tran reset_sample_mv find hold_mv at=$&reset_read
meas tran signal_sample_mv find hold_mv at=$&signal_read
meas tran vref_sample_mv find vref_mv at=$&reset_read
let offset_mv = reset_sample_mv - signal_sample_mv
print offset_mv

* Digital CDS subtracts two samples of one reset level, so the op-amp's offset and the reset
* switch's charge cancel in offset_mv. Mismatch moves the reset level itself instead, and
* the hold's input range must absorb it.
let reset_level_mv = reset_sample_mv - vref_sample_mv
print reset_level_mv
.endc
.end
