Whole channel with its sequencer, supply ripple and row logic
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, with a 20 mV square ripple of 0.95 us period on VDDA. Its edges walk 250 ns a row,
* so one lands 7.5 ns before the signal-sampling edge of row 6 and 32.5 ns before the
* reset-sampling edge of row 2.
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
vgain1 gain1 0 0
vgain0 gain0 0 0
adigital_gain [gain1 gain0] [gain1_d gain0_d] to_digital
asequencer [clock_d reset_n_d start_d gain1_d gain0_d] [rst_d shr_d shs_d smp_d busy_d en_cf1_d en_cf2_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["kc_sequencer.vvp"]
aanalog [rst_d smp_d en_cf1_d en_cf2_d] [rst_out smp_out en_cf1_out en_cf2_out] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdig})
xbuf_rst rst rst_out vddd 0 sg13g2_buf_2
xbuf_smp smp smp_out vddd 0 sg13g2_buf_2
xbuf_en1 en_cf1 en_cf1_out vddd 0 sg13g2_buf_2
xbuf_en2 en_cf2 en_cf2_out vddd 0 sg13g2_buf_2

* pixel column: rows 0 and 1 lead in, rows 2 to 6 step 0, 0.1, 0.2, 0.3 and 0.4 V at cycle 57
vsteps steps 0 pwl(
+ 0 0
+ 4.85u 0 4.87u -0.4
+ 7.00u -0.4 7.02u 0
+ 9.85u 0 9.87u -0.2
+ 12.00u -0.2 12.02u 0
+ 14.85u 0 14.87u 0
+ 17.00u 0 17.02u 0
+ 19.85u 0 19.87u -0.1
+ 22.00u -0.1 22.02u 0
+ 24.85u 0 24.87u -0.2
+ 27.00u -0.2 27.02u 0
+ 29.85u 0 29.87u -0.3
+ 32.00u -0.3 32.02u 0
+ 34.85u 0 34.87u -0.4
+ 37.00u -0.4 37.02u 0)
xpixel col steps 0 bench_pixel start=2u rows=8 step=0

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
tran 1n 37.6u uic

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

* Read measured row k (row k + 2 of the run) 10 ns before each conversion window ends, at
* cycle 55 and at cycle 11 of the next row. Its step is read from the pixel source at cycle 80.
foreach k 0 1 2 3 4
  let step_read = 2u + ($k + 2)*5u + 80*50n
  let reset_read = 2u + ($k + 2)*5u + 55*50n - 10n
  let signal_read = 2u + ($k + 3)*5u + 11*50n - 10n
  meas tran drop_$k find v(steps) at=$&step_read
  let step_$k = -drop_$k
  meas tran reset_$k find v(hold) at=$&reset_read
  meas tran signal_$k find v(hold) at=$&signal_read
  meas tran vref_reset_$k find v(vref) at=$&reset_read
  meas tran vref_signal_$k find v(vref) at=$&signal_read
end
print step_0 step_1 step_2 step_3 step_4 > channel.txt
print reset_0 reset_1 reset_2 reset_3 reset_4 >> channel.txt
print signal_0 signal_1 signal_2 signal_3 signal_4 >> channel.txt
print vref_reset_0 vref_reset_1 vref_reset_2 vref_reset_3 vref_reset_4 >> channel.txt
print vref_signal_0 vref_signal_1 vref_signal_2 vref_signal_3 vref_signal_4 >> channel.txt

.include ../build/benches/channel_oxide.inc
.endc
.end
