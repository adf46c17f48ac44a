Whole channel with its sequencer, supply ripple and row logic
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, with a 20 mV square ripple of 0.95 us period on VDDA. Its edges walk 250 ns a row,
* so one lands 7.5 ns before the reset-sampling edge of row 0 and the signal-sampling edge of
* row 6, and 32.5 ns before the reset-sampling edge of row 2 and the signal-sampling edge of row 8.
xsupplies quiet vddd 0 bench_supplies
vripple vdda quiet pulse(-10m 10m 1.2925u 1n 1n 474n 950n)
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* 20 MHz clock; reset released and start raised before the edge at 2 us, which begins row 0
vclock clock 0 pulse(0 {vdig} 0 1n 1n 24n 50n)
vreset reset_n 0 pwl(0 0 1.5u 0 1.501u {vdig})
vstart start 0 pwl(0 0 1.975u 0 1.976u {vdig})
adigital [clock reset_n start] [clock_d reset_n_d start_d] to_digital
.model to_digital adc_bridge(in_low={vdig/2} in_high={vdig/2})

* Gain code 00 (4) for rows 0 to 2, 01 (8) for rows 3 to 5, 10 (2) for rows 6 to 8 and 00 for
* rows 9 to 11. Each change lands inside a row, so only the sequencer's own register can bring
* it in at the next row: in SHS of row 2 (cycle 70), in the last cycle of row 5 (cycle 99) and
* in SHR of row 8 (cycle 30).
vgain1 gain1 0 pwl(0 0 31.975u 0 31.976u {vdig} 43.5u {vdig} 43.501u 0)
vgain0 gain0 0 pwl(0 0 15.5u 0 15.501u {vdig} 31.975u {vdig} 31.976u 0)
adigital_gain [gain1 gain0] [gain1_d gain0_d] to_digital
asequencer [clock_d reset_n_d start_d gain1_d gain0_d] [rst_d shr_d shs_d smp_d busy_d en_cf1_d en_cf2_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["kc_sequencer.vvp"]
aanalog [rst_d smp_d en_cf1_d en_cf2_d] [rst_out smp_out en_cf1_out en_cf2_out] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdig})
xbuf_rst rst rst_out vddd 0 sg13g2_buf_2
xbuf_smp smp smp_out vddd 0 sg13g2_buf_2
xbuf_en1 en_cf1 en_cf1_out vddd 0 sg13g2_buf_2
xbuf_en2 en_cf2 en_cf2_out vddd 0 sg13g2_buf_2

* Pixel column: three rows at each setting, stepping at cycle 57 by full scale (1.6 V over the
* gain), zero and half scale, in an order that differs between settings. The first row after
* each change steps full scale. Row 12 only ends the last row's signal conversion window.
vsteps steps 0 pwl(
+ 0 0
+ 4.85u 0 4.87u -0.2 7.00u -0.2 7.02u 0
+ 9.85u 0 9.87u -0.4 12.00u -0.4 12.02u 0
+ 14.85u 0 14.87u 0 17.00u 0 17.02u 0
+ 19.85u 0 19.87u -0.2 22.00u -0.2 22.02u 0
+ 24.85u 0 24.87u 0 27.00u 0 27.02u 0
+ 29.85u 0 29.87u -0.1 32.00u -0.1 32.02u 0
+ 34.85u 0 34.87u -0.8 37.00u -0.8 37.02u 0
+ 39.85u 0 39.87u 0 42.00u 0 42.02u 0
+ 44.85u 0 44.87u -0.4 47.00u -0.4 47.02u 0
+ 49.85u 0 49.87u -0.4 52.00u -0.4 52.02u 0
+ 54.85u 0 54.87u 0 57.00u 0 57.02u 0
+ 59.85u 0 59.87u -0.2 62.00u -0.2 62.02u 0)
xpixel col steps 0 bench_pixel start=2u rows=13 step=0

xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1

* ngspice lowercases the model's path, so the sequencer is copied into the run folder and
* named there by a lowercase relative path. The run stops if it is missing, because Icarus can
* hang on a file that it cannot open.
shell cp $ROOT/build/rtl/kc_sequencer.vvp kc_sequencer.vvp
shell sh $ROOT/benches/need.sh kc_sequencer.vvp
tran 1n 62.6u uic

* Stop unless the sequencer moved both phases, because a d_cosim whose model does not load
* runs on with no events
let smp_highest = -1
let rst_lowest = 9
meas tran smp_highest max v(smp) from=2u
meas tran rst_lowest min v(rst) from=2u
if smp_highest < 0.9 | rst_lowest > 0.2
  echo "error: the sequencer moved no phase output, smp peaks at $&smp_highest V and rst falls to $&rst_lowest V"
  quit 1
end

* Read row k 10 ns before each conversion window ends, at cycle 55 and at cycle 11 of the next
* row. Its step is read from the pixel source at cycle 80, and the feedback enables, as fractions
* of VDDD, at the end of SHR (cycle 42) and of SHS (cycle 88).
shell rm -f channel.txt
compose settings values 4 4 4 8 8 8 2 2 2 4 4 4
foreach k 0 1 2 3 4 5 6 7 8 9 10 11
  let row_start = 2u + $k*5u
  let step_read = row_start + 80*50n
  let reset_read = row_start + 55*50n - 10n
  let signal_read = row_start + 5u + 11*50n - 10n
  let shr_read = row_start + 42*50n
  let shs_read = row_start + 88*50n
  let setting_$k = settings[$k]
  meas tran drop_$k find v(steps) at=$&step_read
  let step_$k = -drop_$k
  meas tran reset_$k find v(hold) at=$&reset_read
  meas tran signal_$k find v(hold) at=$&signal_read
  meas tran vref_reset_$k find v(vref) at=$&reset_read
  meas tran vref_signal_$k find v(vref) at=$&signal_read
  meas tran en1_shr_volts_$k find v(en_cf1) at=$&shr_read
  meas tran en2_shr_volts_$k find v(en_cf2) at=$&shr_read
  meas tran en1_shs_volts_$k find v(en_cf1) at=$&shs_read
  meas tran en2_shs_volts_$k find v(en_cf2) at=$&shs_read
  meas tran vddd_shr_$k find v(vddd) at=$&shr_read
  meas tran vddd_shs_$k find v(vddd) at=$&shs_read
  let en1_shr_$k = en1_shr_volts_$k / vddd_shr_$k
  let en2_shr_$k = en2_shr_volts_$k / vddd_shr_$k
  let en1_shs_$k = en1_shs_volts_$k / vddd_shs_$k
  let en2_shs_$k = en2_shs_volts_$k / vddd_shs_$k
  print setting_$k step_$k reset_$k signal_$k vref_reset_$k vref_signal_$k >> channel.txt
  print en1_shr_$k en2_shr_$k en1_shs_$k en2_shs_$k >> channel.txt
end

.include ../build/benches/channel_oxide.inc
.endc
.end
