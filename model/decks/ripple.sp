Supply coupling into the held sample at the bright level
.include setup.spice

.param gain=4
.param step=0.375
.param start=2u tclk=50n amplitude=10m period=2u ripple_start=5.5u periods=2
.csparam start={start}
.csparam amplitude={amplitude}
.csparam period={period}
.csparam ripple_start={ripple_start}
.csparam periods={periods}

xsupplies quiet vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* One row with SHS held closed for 200 cycles after a pixel step of 15/16 of full scale.
* The 20 mV square ripple of 1 ns edges sits at its low level until ripple_start, then toggles
* every microsecond, so that the hold settles at each supply level.
xphases rst smp vddd 0 bench_phases start={start} shs_cycles=200 row=20u
xpixel col 0 0 bench_pixel start={start} step={step} rowlogic=0 row=20u
vripple vdda quiet pulse({-amplitude} {amplitude} {ripple_start} 1n 1n {period/2 - 1n} {period})
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) v(hold)
tran 1n 9.6u uic
wrdata ripple.dat v(vdda) v(hold)
print ripple_start period periods > ripple.txt
.endc
.end
