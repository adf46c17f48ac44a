Step response, reset, hold and pedestals of the CDS block
.include setup.spice

.param gain=4
.param step=0.375
.param start=2u tclk=50n row=5u
.csparam start={start}
.csparam tclk={tclk}
.csparam row={row}

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias
xphases rst smp vddd 0 bench_phases start={start} rows=2 row={row}

* Pixel column with the row logic held still, so that no edge lands in the settling.
* Row 0 falls by step at cycle 57 and recovers when row 1 starts. Row 1 falls by step at cycle 13
* and rises back at cycle 28, both in SHR, so that the output also steps down in the amplify
* phase with the hold on it. The step is 15/16 of the setting's full scale, a size that the
* agreement ramp never takes.
vsteps steps 0 pwl(
+ 0 0
+ 4.85u 0 4.87u {-step}
+ 7.00u {-step} 7.02u 0
+ 7.65u 0 7.67u {-step}
+ 8.40u {-step} 8.42u 0)
xpixel col steps 0 bench_pixel start={start} rows=2 step=0 rowlogic=0 row={row}
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(col) v(xdut.out) v(hold)
tran 1n 9.2u uic
let out = v(xdut.out)
wrdata step.dat v(col) out v(hold)
print start tclk row > step.txt
.endc
.end
