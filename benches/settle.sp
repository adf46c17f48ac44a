Settling of the 1.6 V output step
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4
.param start=2u tclk=50n
.csparam start={start}
.csparam tclk={tclk}
.param shs_cycles=34 row=5u rowlogic=1 transfer_cycles=2

* Scale the pixel step with the setting, so the output step is 1.6 V at every gain
.param step={1.6/gain}

* Edge-free window before SHS opens, in cycles. The loop at gain 8 is about 1.8 times slower
* than at 4, so its row logic must stop switching a cycle earlier (ss_hot left 1.32 mV after
* 5 cycles and 0.83 mV after 6).
.param late_window={gain > 6 ? 6 : 5}
.csparam late_window={late_window}
.csparam late_transfer={32 - late_window}

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias
xphases rst smp vddd 0 bench_phases start={start} shs_cycles={shs_cycles} row={row}
xpixel col 0 0 bench_pixel start={start} step={step} rowlogic={rowlogic} row={row}
+ transfer_cycles={transfer_cycles}
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(hold)

* quiet reference: row logic held still, SHS kept closed for 4 us more, and the run stopped
* before SHS opens, so the final value carries no opening step of the sample switch
alterparam rowlogic=0
alterparam shs_cycles=114
alterparam row=20u
reset
tran 1n 10.4u uic
wrdata settle_ref.dat v(hold)
destroy all

* real row with the row-logic edges
alterparam rowlogic=1
alterparam shs_cycles=34
alterparam row=5u
reset
tran 1n 7u uic
wrdata settle.dat v(hold)

* the same row with the transfer gate falling at the latest cycle the setting's window allows
* (cycle 84 at gains 2 and 4, 250 ns before SHS opens at cycle 89)
destroy all
alterparam transfer_cycles=$&late_transfer
reset
tran 1n 7u uic
wrdata settle_late.dat v(hold)

* the pixel step's midpoint, 10 ns into its 20 ns fall, and the opening of SHS
let t_mid = start + 57*tclk + 10n
let t_end = start + 89*tclk
let t_final = 9.9u
let late_window_ns = late_window*tclk*1e9
print t_mid t_end t_final late_window_ns > settle.txt
.endc
.end
