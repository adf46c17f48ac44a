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
asequencer [clock_d reset_n_d start_d] [rst_d shr_d shs_d smp_d busy_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/kc_sequencer.vvp"]
aanalog [rst_d smp_d] [rst_out smp_out] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdig})
xbuf_rst rst rst_out vddd 0 sg13g2_buf_2
xbuf_smp smp smp_out vddd 0 sg13g2_buf_2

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

xdut vdda vddd 0 ibias vref col hold rst smp kc_channel
xhold hold 0 cap_cmim w=25.77u l=25.77u

.options method=gear reltol=1e-4
.control
set num_threads=1
tran 1n 37.6u uic

* read each sample 10 ns before its conversion window ends (cycle 55, then cycle 11 of the next row)
let step_0 = 0
let step_1 = 0.1
let step_2 = 0.2
let step_3 = 0.3
let step_4 = 0.4
meas tran reset_0 find v(hold) at=14.74u
meas tran reset_1 find v(hold) at=19.74u
meas tran reset_2 find v(hold) at=24.74u
meas tran reset_3 find v(hold) at=29.74u
meas tran reset_4 find v(hold) at=34.74u
meas tran signal_0 find v(hold) at=17.54u
meas tran signal_1 find v(hold) at=22.54u
meas tran signal_2 find v(hold) at=27.54u
meas tran signal_3 find v(hold) at=32.54u
meas tran signal_4 find v(hold) at=37.54u
meas tran vref_reset_0 find v(vref) at=14.74u
meas tran vref_reset_1 find v(vref) at=19.74u
meas tran vref_reset_2 find v(vref) at=24.74u
meas tran vref_reset_3 find v(vref) at=29.74u
meas tran vref_reset_4 find v(vref) at=34.74u
meas tran vref_signal_0 find v(vref) at=17.54u
meas tran vref_signal_1 find v(vref) at=22.54u
meas tran vref_signal_2 find v(vref) at=27.54u
meas tran vref_signal_3 find v(vref) at=32.54u
meas tran vref_signal_4 find v(vref) at=37.54u
print step_0 step_1 step_2 step_3 step_4 > channel.txt
print reset_0 reset_1 reset_2 reset_3 reset_4 >> channel.txt
print signal_0 signal_1 signal_2 signal_3 signal_4 >> channel.txt
print vref_reset_0 vref_reset_1 vref_reset_2 vref_reset_3 vref_reset_4 >> channel.txt
print vref_signal_0 vref_signal_1 vref_signal_2 vref_signal_3 vref_signal_4 >> channel.txt

.include ../build/benches/channel_oxide.inc
.endc
.end
