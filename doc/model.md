# Channel model

The real-number model `kc_channel_model` (model/kc_channel_model.sv) stands in for the whole channel, from the pixel column to the ADC's hold capacitor, wherever a transistor run would be too long: the sequencer's self-checking testbench and the linearity record. It takes the row phases `rst` and `smp` and the feedback enables `en_cf1` and `en_cf2` from the sequencer, and advances in fixed steps of `STEP_NS` (1 ns by default). Its parameters are characterised at each corner from block runs of that corner's netlists, one set per gain setting, and the model is held to the transistor channel over a ramp of pixel steps at each setting.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| rst | input | logic | Reset phase, high while the reset switch is closed |
| smp | input | logic | Sample phase, high while the sample switch is closed |
| en_cf1 | input | logic | Feedback unit Cf1 in use (gains 4 and 2) |
| en_cf2 | input | logic | Feedback units Cf2 in use (gain 2) |
| col | input | real | Pixel column voltage (V) |
| vdda | input | real | Analog supply (V) |
| out | output | real | Op-amp output (V) |
| hold | output | real | Sample on the ADC's hold capacitor (V) |

## Settings

The enables select the setting as kc_channel's gain switches do: `en_cf2 en_cf1` = 01 for gain 4, 00 for gain 8 and 11 for gain 2. Every parameter below except the three output levels is held per setting, and the model uses the set of the setting that the enables select. The enables may change only while `rst` is high. A change while `rst` is low, or `rst` falling with 10 (no setting), is reported as `kc_channel_model: ERROR` and counted in `setting_errors`, which the sequencer testbench reads. A setting that the parameter file does not characterise may be selected while `rst` is high, and stops the run with `$fatal` once it would amplify.

## Equations

While `rst` is high, `out` relaxes toward `reset_level_v` with the time constant `tau_reset_ns`. Until `rst` first falls, Cs holds no sample and `out` rests at the reset level as well. When `rst` falls, `col` is stored, and `out` then settles with `tau_ns` toward the level V that solves

    (V - V0) + integral from V0 to V of dv / T(v) = ideal_gain * fall

where V0 is `reset_level_v`, `ideal_gain` is the setting's Cs/Cf and fall is the stored column minus the column now. The loop gain T is piecewise linear through the three characterised output levels and is held at its end values outside them. The integral form is used because the op-amp's input error grows by dv/A along the swing. Every step of `out` is limited to `slew_rise_v_per_us` and `slew_fall_v_per_us`, and `out` adds `supply_coupling * (vdda - vdda_quiet_v)`.

While `smp` is high, `hold` follows `out` with `tau_hold_ns`. When `smp` falls, `hold` takes a pedestal, linear through (`level_dark_v`, `pedestal_dark_v`) and (`level_bright_v`, `pedestal_bright_v`) at its own level, and keeps it until `smp` rises again.

## Parameters

The file is named by the plusarg `+model_params=PATH` and read once. It holds `name = value` lines, and lines that begin with `#` are comments. The output levels `level_low_v`, `level_mid_v` and `level_high_v` are given once. Every other parameter is given per setting as `gainN.NAME` (for example `gain8.tau_ns`), and a setting that the file gives must have every name exactly once. A missing, repeated or unknown name, a line that is not a name, `=` and one number, or a time constant, slew, gain or loop gain that is not positive stops the simulation with `$fatal`.

`python3 -m model.characterise --out FILE --gains 2,4,8` writes the file from block runs at one corner (`--gains` defaults to 4). Under signoff it takes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the op-amp core is the one extracted from its layout. Each run has its own folder under `$SIGNOFF_DIR/characterise`, which is emptied first, and one ngspice thread. The open-loop run is shared by the settings, and each setting has four runs of its own. The column ramp that the model is compared against is never used, and no characterisation run takes one of its step sizes or read times.

| Run | Deck | Conditions |
|---|---|---|
| openloop | benches/openloop.sp | Op-amp alone, DC servo at 0.88, 1.70 and 2.52 V out (shared) |
| ratio | model/decks/ratio.sp | CDS network held in the amplify phase, summing node held at 0.9 V, column and output each driven alone, AC at 100 kHz |
| feedback | model/decks/feedback.sp | CDS network held in the amplify phase, loop broken at the op-amp output so that the pair's gate stays on the summing node, AC at 100 kHz |
| step | model/decks/step.sp | Two rows with bench phases and the row logic still. Row 0 steps the column by 15/16 of the setting's full scale (0.375 V at gain 4) at cycle 57. Row 1 steps it down at cycle 13 and back at cycle 28, both in SHR |
| ripple | model/decks/ripple.sp | One row at the same step with SHS held for 200 cycles and a 20 mV square ripple of 2 us period on VDDA |

The full scale of a setting is the pixel step that moves the output by 1.6 V: 0.8 V at gain 2, 0.4 V at gain 4 and 0.2 V at gain 8.

| Parameter | Run | Measurement | Gain 2 | Gain 4 | Gain 8 |
|---|---|---|---|---|---|
| level_low_v, level_mid_v, level_high_v | openloop | Output levels held by the servo | 0.88, 1.70, 2.52 V | shared | shared |
| ideal_gain | ratio | Cs/Cf, the real part of the summing node's current from the column over its current from the output | 2.00000 | 4.00000 | 8.00000 |
| loop_gain_low, _mid, _high | openloop, feedback | Open-loop DC gain at each level times the feedback factor, the real part of v(sum)/v(out) | 2417, 2621, 2317 | 1433, 1554, 1374 | 788, 855, 756 |
| reset_level_v, level_dark_v | step | Output 1 ns before SHR opens in row 0 | 0.899558 V | 0.899266 V | 0.898619 V |
| level_bright_v | step | Output 1 ns before SHS opens in row 0 | 2.398940 V | 2.398209 V | 2.396687 V |
| tau_ns | step | Log-linear fit of the last tail of the row-0 rise, from 100 mV down to 20 uV of the final value | 34.64 ns | 51.50 ns | 84.27 ns |
| tau_reset_ns | step | The same fit in row 1's RST, against the level at its end | 21.63 ns | 21.86 ns | 22.05 ns |
| tau_hold_ns | step | Least-squares ratio of out minus hold to the rate of hold during the row-0 rise | 2.000 ns | 2.007 ns | 1.920 ns |
| slew_rise_v_per_us | step | Steepest 10 ns chord of the row-0 rise | 17.97 V/us | 18.90 V/us | 12.20 V/us |
| slew_fall_v_per_us | step | Steepest 10 ns chord of the row-1 fall in SHR | 22.35 V/us | 18.14 V/us | 12.92 V/us |
| pedestal_dark_v | step | Hold at cycle 50, 7 cycles into the reset conversion window, less the reset level | +0.050 mV | +0.069 mV | +0.106 mV |
| pedestal_bright_v | step | Hold at cycle 95, 6 cycles into the signal conversion window, less the bright level | +0.242 mV | +0.226 mV | +0.212 mV |
| supply_coupling | ripple | Slope of the hold against VDDA, read 10 ns before each ripple edge | -0.00499 | -0.01646 | -0.04585 |
| vdda_quiet_v | ripple | Mean of VDDA at those reads | 3.3 V | 3.3 V | 3.3 V |

The values come from the characterisation that the sequencer bench ran at tt in the CI run of revision ebe3669 (`python3 -m model.characterise --gains 2,4,8`, op-amp core extracted, switches, level shifters and capacitor network from their schematics). The step run also solves the model's equation for the gain of its own step. That value is printed and not used, so the ramp's full-scale row is no longer matched by construction.

## Benches

Two command benches in signoff/kohl_column.toml run the characterisation at each corner, for the setting that a row names with `at = {gain = N}` (`$SIGNOFF_GAIN`, gain 4 when none is named). `model` (`python3 -m model.agreement`) then runs the model with the sequencer in Icarus and the transistor channel with the sequencer through d_cosim (model/decks/ramp.sp) over the same ramp on a quiet supply, with the sequencer's gain code set to the setting. The ramp has two lead-in rows of full scale and half of it, then rows that step the column from 0 to full scale: nine at gain 4, and five at gains 2 and 8 to save run time. The settled samples are read 10 ns before each conversion window ends, as in the channel bench, and the early read is taken at cycle 59, 100 ns after the pixel step begins, while the output still moves. The model's testbench drives its column through the 10 ns of the pixel's 5 kOhm into the 2 pF column line, as the transistor bench does. `model_gain` (`--model-only`) runs the model alone and is the short bench behind the model's gain row and the linearity and budget records.

| Figure | Bench | Meaning |
|---|---|---|
| error_mv | model | Largest difference between the model's and the transistors' held samples, reset or signal, over the ramp |
| reset_error_mv, signal_error_mv | model | The same for each kind of sample |
| cds_error_mv | model | Largest difference of the CDS results (signal minus reset), at the output |
| early_read_percent | model | Largest difference of the early read's rise above the reset sample, in percent of the transistors' output step, over rows that step the output by 0.1 V or more |
| gain, inl_mv | model, model_gain | The model's CDS gain and largest residual from its least-squares line |
| channel_gain, channel_inl_mv | model | The same for the transistors |

| Row | Figure | Limit | Setting |
|---|---|---|---|
| model_agreement | error_mv | at most 2 mV | 4 |
| model_gain | gain (model_gain) | 3.92 to 4.08 | 4 |
| model_cds_error, model_cds_error_gain2, model_cds_error_gain8 | cds_error_mv | at most 0.5 mV | 4, 2, 8 |
| model_early_read, model_early_read_gain2, model_early_read_gain8 | early_read_percent | at most 5 % | 4, 2, 8 |

The model no longer reproduces any point of the ramp by construction. Its gain is Cs/Cf from the AC run, and its finite-gain error comes from the open-loop and feedback runs, so the CDS rows test the loop gain (a loop gain taken as infinite moves the full-scale CDS result by about 0.9 mV at gain 4). The early read tests the settling time constant and the slew rate, which the settled samples cannot see.

The gain-4 figures below come from the CI run of revision ebe3669, and those at gains 2 and 8 from `make recorded` at revision a01e276 (doc/recorded.md), with the op-amp core extracted from its layout and the switches, level shifters and capacitor network from their schematics.

| Corner | Gain | error_mv | cds_error_mv | early_read_percent | Model gain | Channel gain |
|---|---|---|---|---|---|---|
| tt | 4 | 0.107 | 0.111 | 21.94, missed | 3.9977 | 3.9974 |
| tt | 2 | 0.100 | 0.096 | 42.55, missed | 1.9995 | 1.9994 |
| tt | 8 | 0.145 | 0.177 | 0.87 | 7.9908 | 7.9901 |
| ss_hot | 4 | 0.111 | 0.102 | 20.18, missed | 3.9974 | 3.9973 |
| ss_hot | 2 | 0.081 | 0.085 | 42.19, missed | 1.9994 | 1.9994 |
| ss_hot | 8 | 0.131 | 0.116 | 0.45 | 7.9894 | 7.9895 |
| ss_cold | 4 | 0.126 | 0.124 | 27.85, missed | 3.9978 | 3.9976 |
| ss_cold | 2 | 0.076 | 0.081 | 47.71, missed | 1.9995 | 1.9994 |
| ss_cold | 8 | 0.141 | 0.139 | 1.50 | 7.9908 | 7.9906 |
| ff_cold | 4 | 0.176 | 0.152 | 21.56, missed | 3.9978 | 3.9975 |
| ff_cold | 2 | 0.172 | 0.164 | 39.85, missed | 1.9995 | 1.9994 |
| ff_cold | 8 | 0.140 | 0.205 | 1.11 | 7.9910 | 7.9901 |
| ff_hot | 4 | 0.148 | 0.149 | 14.05, missed | 3.9975 | 3.9973 |
| ff_hot | 2 | 0.135 | 0.137 | 35.56, missed | 1.9995 | 1.9994 |
| ff_hot | 8 | 0.214 | 0.206 | 2.48 | 7.9892 | 7.9890 |

The early read misses at gains 4 and 2 at every corner since the op-amp was resized to 63.7 uA. The transistors' output barely moves for the first 20 to 40 ns after the step and then speeds up (at gain 2 it first dips and then slews at about 11.5 V/us), while the model has no delay and one slew rate, the steepest 10 ns chord of its step run (18.9 V/us at tt, gain 4). Before the resizing, with the model's column lag in ([failures/model-early-read-column-edge.md](failures/model-early-read-column-edge.md)), gain 4 read within 0.9 %. Both rows stand in signoff/pending, and the one at gain 2 is recorded outside CI.

## Planted faults

tests/faults/sampling_unit_short.patch draws the fourth Cs unit 2.91 um long instead of 12.91 um. The capacitor ratio follows the short unit, and the model's CDS gain falls below the 3.92 of the model_gain row. The CI run's fault check applies it at every corner.

tests/faults/loop_gain_power_ratio.patch is a slip in the characterisation: the open-loop gain is converted from decibels as a power ratio. The model then carries almost no finite-gain error, so its gain stays within the channel limits and the sequencer bench still passes, while its CDS results part from the transistors'. Only the agreement rows can catch it, and model_cds_error does. At revision 4bbafc2, before the op-amp was resized, `signoff sim` at tt with the patch applied to a copy of the project gave model_cds_error 0.836 mV against 0.5 (0.133 mV without the patch), model_agreement 0.818 mV against 2, model_early_read 0.87 %, model_gain 4.0004 and a sequencer bench of 14200 checks with no failure. The CI run's fault check now applies it at every corner.

## Error budget

`make budget` runs the model_gain bench at every corner and writes [budget.md](budget.md) with `python3 -m model.budget` from the parameter files that it leaves in build/budget/runs. Each term is the error of one full-scale CDS result at the output: Cs/Cf against the nominal gain, the finite-gain integral, the pedestal line over the output step and the supply coupling times the 20 mV ripple.

## Linearity

`make linearity` characterises every corner afresh through the model_gain bench and runs the model over 256 steps. [linearity.md](linearity.md) records the gain error and INL that it found.
