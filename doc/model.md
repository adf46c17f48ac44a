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
| loop_gain_low, _mid, _high | openloop, feedback | Open-loop DC gain at each level times the feedback factor, the real part of v(sum)/v(out) | 2733, 3233, 2738 | 1623, 1920, 1626 | 894, 1057, 895 |
| reset_level_v, level_dark_v | step | Output 1 ns before SHR opens in row 0 | 0.899621 V | 0.899388 V | 0.898906 V |
| level_bright_v | step | Output 1 ns before SHS opens in row 0 | 2.399142 V | 2.398582 V | 2.397445 V |
| tau_ns | step | Log-linear fit of the last tail of the row-0 rise, from 100 mV down to 20 uV of the final value | 24.76 ns | 50.44 ns | 82.84 ns |
| tau_reset_ns | step | The same fit in row 1's RST, against the level at its end | 20.57 ns | 20.80 ns | 20.98 ns |
| tau_hold_ns | step | Least-squares ratio of out minus hold to the rate of hold during the row-0 rise | 2.009 ns | 1.935 ns | 1.917 ns |
| slew_rise_v_per_us | step | Steepest 10 ns chord of the row-0 rise | 22.90 V/us | 17.71 V/us | 12.86 V/us |
| slew_fall_v_per_us | step | Steepest 10 ns chord of the row-1 fall in SHR | 23.82 V/us | 18.71 V/us | 13.12 V/us |
| pedestal_dark_v | step | Hold at cycle 50, 7 cycles into the reset conversion window, less the reset level | +0.038 mV | +0.054 mV | +0.087 mV |
| pedestal_bright_v | step | Hold at cycle 95, 6 cycles into the signal conversion window, less the bright level | +0.234 mV | +0.215 mV | +0.197 mV |
| supply_coupling | ripple | Slope of the hold against VDDA, read 10 ns before each ripple edge | -0.00493 | -0.01635 | -0.04564 |
| vdda_quiet_v | ripple | Mean of VDDA at those reads | 3.3 V | 3.3 V | 3.3 V |

The values come from `python3 -m model.characterise --gains 2,4,8` at tt, with the header and netlist of `signoff sim signoff/kohl_column.toml model --corner tt` (op-amp core extracted, switches, level shifters and capacitor network from their schematics). The step run also solves the model's equation for the gain of its own step, which gives 4.00010 at gain 4 and 8.00036 at gain 8 against the AC ratio. That value is printed and not used, so the ramp's full-scale row is no longer matched by construction.

## Benches

Two command benches in signoff/kohl_column.toml run the characterisation at each corner. `model` (`python3 -m model.agreement`) then runs the model with the sequencer in Icarus and the transistor channel with the sequencer through d_cosim (model/decks/ramp.sp) over the same ramp on a quiet supply. The ramp has two lead-in rows of 0.4 and 0.2 V, then nine rows that step the column from 0 to 0.4 V. Every sample is read 10 ns before its conversion window ends, as in the channel bench. `model_gain` (`--model-only`) runs the model alone and is the short bench behind the model's planted fault.

| Figure | Bench | Meaning |
|---|---|---|
| error_mv | model | Largest difference between the model's and the transistors' held samples, reset or signal, over the ramp |
| reset_error_mv, signal_error_mv | model | The same for each kind of sample |
| cds_error_mv | model | Largest difference of the CDS results (signal minus reset) |
| gain, inl_mv | model, model_gain | The model's CDS gain and largest residual from its least-squares line |
| channel_gain, channel_inl_mv | model | The same for the transistors |

The row model_agreement holds error_mv to 2 mV at every corner. The project's row model_gain holds the model's CDS gain to the channel_gain limits, 3.92 to 4.08.

The figures below come from `signoff sim signoff/kohl_column.toml model --corner C`, run one corner at a time at revision f67784a, with the op-amp core extracted from its layout and the switches, level shifters and capacitor network from their schematics. Each run took 2.4 to 3.0 minutes on one core.

| Corner | error_mv | Worst sample | cds_error_mv | Model gain | Channel gain | Run time |
|---|---|---|---|---|---|---|
| tt | 0.107 | signal, 0.15 V step | 0.096 | 3.9983 | 3.9981 | 144 s |
| ss_hot | 0.094 | signal, 0.25 V step | 0.089 | 3.9980 | 3.9978 | 155 s |
| ss_cold | 0.095 | signal, 0.25 V step | 0.087 | 3.9984 | 3.9982 | 179 s |
| ff_cold | 0.145 | signal, 0.15 V step | 0.133 | 3.9985 | 3.9983 | 157 s |
| ff_hot | 0.115 | signal, 0.25 V step | 0.115 | 3.9981 | 3.9978 | 152 s |

The whole sign-off run at revision 7d92738 gave the same figures to the digits shown, and its model_gain bench gave 3.9980 (ss_hot) to 3.9985 (ff_cold). The reset samples agree within 0.012 mV at every corner. What remains in the signal samples is a bow of the transistor channel (its INL is 0.05 to 0.09 mV) that the model's linear pedestal and piecewise-linear loop gain do not carry.

## Planted fault

tests/faults/sampling_unit_short.patch draws the fourth Cs unit 16.2 um long instead of 18.2 um. The characterised ideal gain follows the short unit, and the model's CDS gain falls below the 3.92 of the model_gain row. It was checked with the patch applied to a copy of the project, by `signoff sim signoff/kohl_column.toml model_gain` at tt and at ss_hot, which gave 3.8888 and 3.8885 against 3.9983 and 3.9980 without the patch. The other three corners were not run with the patch.

## Linearity

`make linearity` characterises every corner afresh through the model_gain bench and runs the model over 256 steps. [linearity.md](linearity.md) records the gain error and INL that it found.
