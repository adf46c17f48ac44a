Whole channel with its sequencer over a ramp of pixel steps, quiet supply
.include setup.spice

* feedback setting: 2, 4 or 8
.param gain=@GAIN@

xsupplies vdda vddd 0 bench_supplies
xvref vref 0 bench_vref
xbias ibias 0 bench_bias

* 20 MHz clock; reset released and start raised before the edge at 2 us, which begins row 0
vclock clock 0 pulse(0 {vdig} 0 1n 1n 24n 50n)
vreset reset_n 0 pwl(0 0 1.5u 0 1.501u {vdig})
vstart start 0 pwl(0 0 1.975u 0 1.976u {vdig})
adigital [clock reset_n start] [clock_d reset_n_d start_d] to_digital
.model to_digital adc_bridge(in_low={vdig/2} in_high={vdig/2})
* gain code: 00 gives 4, 01 gives 8, 10 gives 2
vgain1 gain1 0 {gain == 2 ? vdig : 0}
vgain0 gain0 0 {gain == 8 ? vdig : 0}
adigital_gain [gain1 gain0] [gain1_d gain0_d] to_digital
asequencer [clock_d reset_n_d start_d gain1_d gain0_d] [rst_d shr_d shs_d smp_d busy_d en_cf1_d en_cf2_d] sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["@SEQUENCER@"]
aanalog [rst_d smp_d en_cf1_d en_cf2_d] [rst_out smp_out en_cf1_out en_cf2_out] to_analog
.model to_analog dac_bridge(out_low=0 out_high={vdig})
xbuf_rst rst rst_out vddd 0 sg13g2_buf_2
xbuf_smp smp smp_out vddd 0 sg13g2_buf_2
xbuf_en1 en_cf1 en_cf1_out vddd 0 sg13g2_buf_2
xbuf_en2 en_cf2 en_cf2_out vddd 0 sg13g2_buf_2

* pixel column: two lead-in rows step full scale and half of it, then the measured rows step up the ramp,
* each at cycle 57 and each recovering when the next row starts
vsteps steps 0 pwl(
@STEPS@)
xpixel col steps 0 bench_pixel start=2u rows=@ROWS@ step=0

xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4
.control
set num_threads=1

* Stop if the sequencer is missing, because Icarus can hang on a file that it cannot open
shell sh @NEED@ @SEQUENCER@
save v(hold) v(steps) v(rst) v(smp) v(en_cf1) v(en_cf2)
tran 1n @STOP@ uic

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

* Stop unless the sequencer drives the setting's feedback enables
let enable1_lowest = 9
let enable1_highest = -1
let enable2_lowest = 9
let enable2_highest = -1
meas tran enable1_lowest min v(en_cf1) from=2.1u
meas tran enable1_highest max v(en_cf1) from=2.1u
meas tran enable2_lowest min v(en_cf2) from=2.1u
meas tran enable2_highest max v(en_cf2) from=2.1u
if enable1_lowest < @EN1_LOWEST@ | enable1_highest > @EN1_HIGHEST@ | enable2_lowest < @EN2_LOWEST@ | enable2_highest > @EN2_HIGHEST@
  echo "error: the feedback enables do not hold gain @GAIN@: en_cf1 $&enable1_lowest to $&enable1_highest V, en_cf2 $&enable2_lowest to $&enable2_highest V"
  quit 1
end

* Read measured row k (row k + 2 of the run) 10 ns before each conversion window ends, at
* cycle 55 and at cycle 11 of the next row, and early in SHS at cycle 59, while the output still
* moves. Its step is read from the pixel source at cycle 80.
foreach k @MEASURED@
  let step_read = 2u + ($k + 2)*5u + 80*50n
  let reset_read = 2u + ($k + 2)*5u + 55*50n - 10n
  let early_read = 2u + ($k + 2)*5u + @EARLY@*50n
  let signal_read = 2u + ($k + 3)*5u + 11*50n - 10n
  meas tran drop_$k find v(steps) at=$&step_read
  let step_$k = -drop_$k
  meas tran reset_$k find v(hold) at=$&reset_read
  meas tran early_$k find v(hold) at=$&early_read
  meas tran signal_$k find v(hold) at=$&signal_read
  print step_$k reset_$k early_$k signal_$k >> ramp.txt
end
echo "rows = @COUNT@" >> ramp.txt
.endc
.end
