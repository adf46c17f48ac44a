Column gain spread at each setting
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
xphases rst smp vddd 0 bench_phases start={start} rows=4 row={row}

* Row 0 runs at gain 4, row 1 at 8 and row 2 at 2, each with its full-scale step (1.6 V over the
* gain) at cycle 57. Row 3 only ends row 2's signal conversion window.
vsteps steps 0 pwl(
+ 0 0
+ 4.85u 0 4.87u -0.4 7.00u -0.4 7.02u 0
+ 9.85u 0 9.87u -0.2 12.00u -0.2 12.02u 0
+ 14.85u 0 14.87u -0.8 17.00u -0.8 17.02u 0)
xpixel col steps 0 bench_pixel start={start} rows=4 step=0 row={row}

* Switch the feedback units at cycle 2 of rows 1 and 2, inside RST, as the sequencer would
ven1 en1_in 0 pwl(0 {vdig} 7.1u {vdig} 7.101u 0 12.1u 0 12.101u {vdig})
ven2 en2_in 0 pwl(0 0 12.1u 0 12.101u {vdig})
xbuf_en1 en_cf1 en1_in vddd 0 sg13g2_buf_2
xbuf_en2 en_cf2 en2_in vddd 0 sg13g2_buf_2

xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(hold) v(steps)
tran 1n 17.6u uic

* Read each row's samples 10 ns before their conversion windows end (cycle 55, then cycle 11
* of the next row), and its step at cycle 80
compose settings values 4 8 2
foreach k 0 1 2
  let row_start = start + $k*row
  let step_read = row_start + 80*tclk
  let reset_read = row_start + 55*tclk - 10n
  let signal_read = row_start + row + 11*tclk - 10n
  meas tran drop_$k find v(steps) at=$&step_read
  meas tran reset_$k find v(hold) at=$&reset_read
  meas tran signal_$k find v(hold) at=$&signal_read
  let cds_gain = (signal_$k - reset_$k) / (-drop_$k)
  let setting = settings[$k]
  set setting = "$&setting"
  let gain_{$setting} = cds_gain
  print gain_{$setting}
end
.endc
.end
