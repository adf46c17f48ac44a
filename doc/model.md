# Channel model

The real-number model `kc_channel_model` (model/kc_channel_model.sv) stands in for the whole channel, from the pixel column to the ADC's hold capacitor, wherever a transistor run would be too long: the sequencer's self-checking testbench and the linearity record. It takes the row phases `rst` and `smp` from the sequencer and advances in fixed steps of `STEP_NS` (1 ns by default). Its parameters are characterised at each corner from block runs of that corner's netlists, and the model is held to the transistor channel over a ramp of pixel steps.

| Port | Direction | Type | Meaning |
|---|---|---|---|
| rst | input | logic | Reset phase, high while the reset switch is closed |
| smp | input | logic | Sample phase, high while the sample switch is closed |
| col | input | real | Pixel column voltage (V) |
| vdda | input | real | Analog supply (V) |
| out | output | real | Op-amp output (V) |
| hold | output | real | Sample on the ADC's hold capacitor (V) |

## Equations

While `rst` is high, `out` relaxes toward `reset_level_v` with the time constant `tau_reset_ns`. Until `rst` first falls, Cs holds no sample and `out` rests at the reset level as well. When `rst` falls, `col` is stored, and `out` then settles with `tau_ns` toward the level V that solves

    (V - V0) + integral from V0 to V of dv / T(v) = ideal_gain * fall

where V0 is `reset_level_v` and fall is the stored column minus the column now. The loop gain T is piecewise linear through the three characterised output levels and is held at its end values outside them. The integral form is used because the op-amp's input error grows by dv/A along the swing. Every step of `out` is limited to `slew_rise_v_per_us` and `slew_fall_v_per_us`, and `out` adds `supply_coupling * (vdda - vdda_quiet_v)`.

While `smp` is high, `hold` follows `out` with `tau_hold_ns`. When `smp` falls, `hold` takes a pedestal, linear through (`level_dark_v`, `pedestal_dark_v`) and (`level_bright_v`, `pedestal_bright_v`) at its own level, and keeps it until `smp` rises again.

## Parameters

The file is named by the plusarg `+model_params=PATH` and read once. It holds `name = value` lines, and lines that begin with `#` are comments. Every parameter must be given exactly once. A missing, repeated or unknown name, a line that is not a name, `=` and one number, or a time constant, slew or loop gain that is not positive stops the simulation with `$fatal`.

`python3 -m model.characterise --out FILE` writes the file from four block runs at one corner. Under signoff it takes `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so the op-amp core is the one extracted from its layout. Each run has its own folder under `$SIGNOFF_DIR/characterise`, which is emptied first, and one ngspice thread. The column ramp that the model is compared against is never used.

| Run | Deck | Conditions |
|---|---|---|
| openloop | benches/openloop.sp | Op-amp alone, DC servo at 0.88, 1.70 and 2.52 V out |
| feedback | model/decks/feedback.sp | CDS network held in the amplify phase, loop broken at the op-amp input, AC at 100 kHz |
| step | model/decks/step.sp | Two rows with bench phases and the row logic still. Row 0 steps the column 0.4 V at cycle 57. Row 1 steps it down at cycle 13 and back at cycle 28, both in SHR |
| ripple | model/decks/ripple.sp | One row at the bright level with SHS held for 200 cycles and a 20 mV square ripple of 2 us period on VDDA |

| Parameter | Run | Measurement | tt |
|---|---|---|---|
| level_low_v, level_mid_v, level_high_v | openloop | Output levels held by the servo | 0.88, 1.70, 2.52 V |
| loop_gain_low, _mid, _high | openloop, feedback | Open-loop DC gain at each level times the feedback factor, the real part of v(ret)/v(out) | 1665, 1971, 1669 |
| reset_level_v, level_dark_v | step | Output 1 ns before SHR opens in row 0 | 0.898936 V |
| level_bright_v | step | Output 1 ns before SHS opens in row 0 | 2.498081 V |
| ideal_gain | step | The model's equation solved for the ideal gain, with the column's fall between the end of RST and the end of SHS in row 0 | 4.00006 |
| tau_ns | step | Log-linear fit of the last tail of the row-0 rise, from 100 mV down to 20 uV of the final value | 50.47 ns |
| tau_reset_ns | step | The same fit in row 1's RST, against the level at its end. The tail after the undershoot is fitted | 20.74 ns |
| tau_hold_ns | step | Least-squares ratio of out minus hold to the rate of hold during the row-0 rise | 1.948 ns |
| slew_rise_v_per_us | step | Steepest 10 ns chord of the row-0 rise | 18.64 V/us |
| slew_fall_v_per_us | step | Steepest 10 ns chord of the row-1 fall in SHR | 19.81 V/us |
| pedestal_dark_v | step | Hold 10 ns before the reset conversion window ends, less the reset level | -0.013 mV |
| pedestal_bright_v | step | Hold 10 ns before the signal conversion window ends, in row 1, less the bright level | +0.153 mV |
| supply_coupling | ripple | Slope of the hold against VDDA, read 10 ns before each ripple edge | -0.00993 |
| vdda_quiet_v | ripple | Mean of VDDA at those reads | 3.3 V |

The tt column comes from `signoff sim signoff/kohl_column.toml model --corner tt` at revision f67784a, with the op-amp core extracted and the switches, level shifters and capacitor network from their schematics.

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
