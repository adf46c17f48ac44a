Pedestal of the sample switch at the dark and the bright level
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4
.param start=2u tclk=50n row=5u
.csparam start={start}
.csparam tclk={tclk}
.csparam row={row}

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* Two rows, since the next row's RST swings out by 1.6 V beside the open switch while the
* bright sample is still being converted
xphases rst smp vddd 0 bench_phases start={start} rows=2 row={row}
xpixel col 0 0 bench_pixel start={start} rows=2 step=0.4 row={row}
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(hold) v(xdut.out)
tran 1n 7.6u uic

* Take the settled output 1 ns before each phase input starts to fall (cycles 43 and 89), and
* read each held sample 10 ns before its conversion window ends (cycle 55, then cycle 11 of
* the next row)
let dark_settled_at = start + 43*tclk - 1n
let dark_held_at = start + 55*tclk - 10n
let bright_settled_at = start + 89*tclk - 1n
let bright_held_at = start + row + 11*tclk - 10n
meas tran dark_settled find v(xdut.out) at=$&dark_settled_at
meas tran dark_held find v(hold) at=$&dark_held_at
meas tran bright_settled find v(xdut.out) at=$&bright_settled_at
meas tran bright_held find v(hold) at=$&bright_held_at
print dark_settled dark_held bright_settled bright_held > pedestal.txt
.endc
.end
