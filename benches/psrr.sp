Analog-supply rejection at 1 MHz
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4
.param start=2u tclk=50n amplitude=10m period=1u
.param rows=1 row=20u shs_cycles=300 step=0 rowlogic=0 ripple=1 ripple_start=6u
.csparam start={start}
.csparam tclk={tclk}
.csparam amplitude={amplitude}
.csparam period={period}

* The bright level is the setting's full-scale pixel step, 1.6 V at the output
.param full_scale={1.6/gain}
.csparam full_scale={full_scale}

xsupplies quiet vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias
xphases rst smp vddd 0 bench_phases start={start} rows={rows} shs_cycles={shs_cycles} row={row}
xpixel col 0 0 bench_pixel start={start} rows={rows} step={step} rowlogic={rowlogic} row={row}
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}
xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

* 20 mV square ripple of 1 MHz with 1 ns edges, switched on by ripple; it sits at its low
* level until ripple_start
vripple vdda quiet pulse({-ripple*amplitude} {ripple*amplitude} {ripple_start} 1n 1n {period/2 - 1n} {period})

.options method=gear reltol=1e-4
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
save v(vdda) v(hold)

* Take the 1 MHz component from one real reset, then SHS held closed through the ripple
tran 0.5n 15u uic
wrdata psrr.dat v(vdda) v(hold)

* samples of CDS are 46 cycles of 50 ns apart; the component is referred to the pixel by the
* CDS gain of the quiet rows below
let t_start = 7u
let t_stop = 15u
let f_ripple = 1/period
let spacing = 46*50n
print t_start t_stop f_ripple spacing > psrr.txt

* Sample the ripple through real rows of 5.125 us, so that it walks 125 ns a row through
* eight phases from row 0 on. A row is 102.5 cycles here; the extra 125 ns lengthen the
* signal conversion window. Nine rows run, so the ninth RST swings out beside the eighth
* signal sample, and each sample is read 10 ns before its conversion window ends.
set row_length = 5.125u
let ripple_period = period
let row_length = $row_length
let ripple_amplitude = amplitude
let sampled_rows = 8
print ripple_period row_length ripple_amplitude sampled_rows > psrr_rows.txt
alterparam row=$row_length
alterparam shs_cycles=34
alterparam rowlogic=1
alterparam ripple_start=2u

* Run one quiet row and eight rippled rows at the dark level, then at the bright level. The
* quiet row is the reference for every rippled row of its level, because RST clears the
* network each row and SHR overwrites the hold, so the rows of a quiet run repeat (eight
* quiet dark rows at tt gave one CDS result to within 0.1 uV).
foreach step 0 $&full_scale
  set level = dark
  if $step > 0
    set level = bright
  end
  alterparam step=$step
  alterparam rows=2
  alterparam ripple=0
  reset
  tran 1n 7.675u uic
  let {$level}_step = $step
  let reset_read = start + 55*tclk - 10n
  let signal_read = start + $row_length + 11*tclk - 10n
  meas tran quiet_{$level}_reset find v(hold) at=$&reset_read
  meas tran quiet_{$level}_signal find v(hold) at=$&signal_read
  print {$level}_step quiet_{$level}_reset quiet_{$level}_signal >> psrr_rows.txt
  destroy all

  alterparam rows=9
  alterparam ripple=1
  reset
  tran 1n 43.55u uic
  foreach k 0 1 2 3 4 5 6 7
    let reset_read = start + $k*$row_length + 55*tclk - 10n
    let signal_read = start + ($k + 1)*$row_length + 11*tclk - 10n
    meas tran {$level}_reset_$k find v(hold) at=$&reset_read
    meas tran {$level}_signal_$k find v(hold) at=$&signal_read
    print {$level}_reset_$k {$level}_signal_$k >> psrr_rows.txt
  end
  destroy all
end
.endc
.end
