Analog-supply rejection at 1 MHz
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

xsupplies quiet vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* one real reset, then SHS held closed through the ripple
xphases rst smp vddd 0 bench_phases start=2u shs_cycles=300 row=20u
xpixel col 0 0 bench_pixel start=2u step=0 rowlogic=0
xdut vdda vddd 0 ibias vref col hold rst smp kc_channel
xhold hold 0 bench_hold

* 20 mV square ripple with 1 ns edges, from 6 us
vripple vdda quiet pulse(-10m 10m 6u 1n 1n 499n 1u)

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) v(hold)
tran 0.5n 15u uic
wrdata psrr.dat v(vdda) v(hold)

* samples of CDS are 46 cycles of 50 ns apart; the output is referred to the pixel by the
* nominal gain of 4, since this run holds no pixel step to measure it by
let t_start = 7u
let t_stop = 15u
let f_ripple = 1meg
let spacing = 46*50n
let gain = 4
print t_start t_stop f_ripple spacing gain > psrr.txt
.endc
.end
