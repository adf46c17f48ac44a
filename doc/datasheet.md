# Kohl-Column datasheet

Kohl-Column is a correlated-double-sampling column amplifier for a CMOS image sensor on IHP SG13G2. Each column has a switched-capacitor amplifier with a gain of Cs/Cf, where Cs is 2 pF and Cf is 0.25, 0.5 or 1 pF, so the gain is 8, 4 or 2, chosen per frame by a two-bit code at the sequencer. In reset the op-amp runs in unity feedback with its output at vref, and Cs charges to the pixel's reset level. After reset the output is sampled onto the column ADC's 1 pF hold capacitor (SHR). When the pixel's transfer gate fires, the column falls by up to the setting's full scale, the output rises by up to 1.6 V, and it is sampled again (SHS). The ADC converts each sample while the sample switch is open and subtracts the two, so the op-amp's offset and the reset switch's charge and kT/C noise cancel.

The op-amp core (kc_opamp with its compensation and bias mirror) is drawn, and every channel figure below simulates it extracted from its layout. The switches, the level shifters, the standby clamp and the capacitor network stay schematic, with estimated wire loads (0.1 fF per um of route) and MIM bottom-plate estimates, and they carry no estimate of coupling between nodes. The figures come from `signoff run signoff/kohl_column.toml` and `signoff run signoff/kc_opamp.toml` at revision ebe3669 (the CI run of 2026-12-25) unless a line says otherwise. A figure marked model comes from the real-number model, whose parameters are characterised at the same corner from block runs with the extracted op-amp core.

## Ports of kc_channel

| Port | Direction | Description |
|---|---|---|
| vdda | supply | Analog supply, 3.0 to 3.6 V |
| vddd | supply | Logic supply of the phase and gain inputs, 1.08 to 1.32 V |
| vss | supply | Ground |
| ibias | input | Bias node, 10 uA sunk by the user, at about VDDA - 1.1 V |
| vref | input | Reference for the op-amp's non-inverting input and the reset level of the output, 0.9 V |
| col | input | Pixel column |
| hold | output | To the ADC's 1 pF hold capacitor |
| rst | input | Reset phase, VDDD logic, high closes the reset switch |
| smp | input | Sample phase (SHR or SHS), VDDD logic, high closes the sample switch |
| en_cf1 | input | VDDD logic, high puts feedback unit Cf1 in use |
| en_cf2 | input | VDDD logic, high puts feedback units Cf2 in use |

The blocks inside are kc_opamp, kc_reset_switch, kc_sample_switch, two kc_gain_switch, kc_standby_clamp and four kc_level_shifter, one for each switch group. Every capacitor of the network is a 0.25 pF cap_cmim unit of one shape (12.91 um square), so each gain is a ratio of unit counts and holds across process.

## Gain settings

kc_sequencer takes the code `gain[1:0]` when it samples start, and drives en_cf1 and en_cf2 from flip-flops that change only when a row begins, at cycle 0, inside RST. A code that changes during a row takes effect at the next row, and the 500 ns reset clears whatever charge the gain switches inject.

| gain[1:0] | Gain | Cf in use | en_cf1 | en_cf2 | Pixel full scale | Feedback factor at tt |
|---|---|---|---|---|---|---|
| 00 (after reset) | 4 | Cf0 and Cf1, 0.5 pF | 1 | 0 | 0.4 V | 0.188 |
| 01 | 8 | Cf0, 0.25 pF | 0 | 0 | 0.2 V | 0.103 |
| 10 | 2 | Cf0, Cf1 and Cf2, 1 pF | 1 | 1 | 0.8 V | 0.318 |
| 11 | 4 | as 00 | 1 | 0 | 0.4 V | 0.188 |

Cs is eight units with their bottom plates on the column. Cf0 is one unit from the summing node to the output, Cf1 one switched unit and Cf2 two. A switched unit keeps its top plate on the summing node, and kc_gain_switch puts its bottom plate on the output when it is in use and on the summing node when it is idle, so an idle unit holds no charge and adds only its bottom plate and the switch junctions to the summing node. The feedback factors are the sizer's at tt (doc/sizer_run.txt), from the network and the pair's gate capacitance.

## Row timing

kc_sequencer makes the phases from a 20 MHz clock, one row of 100 cycles (5.0 us). The two conversion windows are parameters (`RESET_CONVERT_CYCLES`, and what is left of `ROW_CYCLES`).

| Phase | Cycles | Length | rst | smp |
|---|---|---|---|---|
| RST | 0 to 9 | 500 ns | high | low |
| gap | 10 | 50 ns | low | low |
| SHR | 11 to 42 | 1.6 us | low | high |
| convert reset | 43 to 54 | 600 ns | low | low |
| SHS | 55 to 88 | 1.7 us | low | high |
| convert signal | 89 to 99, then 0 to 10 | 1.1 us | low, then high | low |

Every output of the sequencer comes from a flip-flop. Start is sampled at the row boundary, so rows run back to back while it is high and a row once begun always completes. While no row runs, and while rst_n is asserted, rst is held high, so the summing node is parked at the output and never floats.

The benches drive the sensor's row logic as follows, with 3.3 V edges of 1 ns coupled onto the column through 10 fF each. Row select rises at cycle 0 and falls at cycle 90. The transfer gate is high for cycles 57 and 58. The pixel's step starts at cycle 57 and takes 20 ns.

The sensor's row logic must keep a window before each sampling edge free of edges. An edge couples about 16 mV onto the column, and the loop needs the window to bring the output back within 1 mV. The window is set by the slowest loop, at gain 8.

| Setting | Edge-free window before SHR and SHS open | Signal sample with the transfer gate falling at its start, worst corner |
|---|---|---|
| Gain 2 | 5 cycles (250 ns) | 0.028 mV (ss_hot) |
| Gain 4 | 5 cycles (250 ns) | 0.250 mV (ss_hot) |
| Gain 8 | 6 cycles (300 ns) | 0.827 mV (ss_hot) |

At gain 8 a 5-cycle window left 1.32 mV at ss_hot (doc/failures/late-row-logic-gain8.md). A sequencer that keeps one rule for every setting should use 6 cycles.

## Results by corner

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C), ff_cold (3.6 V, -20 C) and ff_hot (3.0 V, 85 C), with wcs passives at ss and bcs at ff, and VDDD at 1.2, 1.08 or 1.32 V. In the rows marked extracted, the op-amp core is extracted from its layout and the rest of the channel is schematic. The level shifter's bench holds no op-amp.

### Gain 4, the specification's setting

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| Settling of the 1.6 V step to 1 mV (us) | at most 1.5 | 0.211 | 0.390 | 0.383 | 0.262 | 0.335 | extracted |
| Open-loop DC gain, worst of 0.88, 1.70, 2.52 V out (dB) | at least 66 | 77.10 | 72.24 | 75.18 | 77.59 | 72.12 | extracted |
| Phase margin, CDS loop, worse of out at 0.9 and 2.5 V (deg) | at least 55 | 104.0 | 102.2 | 107.9 | 104.7 | 99.6 | extracted |
| Phase margin, reset loop (deg) | at least 45 | 100.7 | 100.4 | 104.1 | 97.8 | 90.8 | extracted |
| Supply rejection at 1 MHz (dB) | at least 25 | 39.8 | 40.8 | 40.6 | 38.7 | 38.7 | extracted |
| Noise after CDS, pixel-referred (uV rms) | at most 200 | 112.2 | 123.1 | 103.2 | 104.1 | 126.4 | extracted |
| Channel CDS gain | 3.92 to 4.08 | 3.9989 | 3.9985 | 3.9989 | 3.9992 | 3.9990 | extracted |
| Largest gate-oxide voltage, channel run, hold charged at power-up, pixel within full scale (V) | at most 3.3 | 2.85 | 2.71 | 2.66 | 3.14 | 2.58 | extracted |
| Signal sample, transfer gate 5 cycles before SHS opens (mV) | at most 1 | 0.123 | 0.250 | 0.158 | 0.071 | 0.140 | extracted |
| Pedestal, larger of dark and bright (mV) | at most 0.5 | 0.266 | 0.309 | 0.303 | 0.213 | 0.455 | extracted |
| Level shifter delay (ns) | at most 10 | 2.56 | 4.70 | 3.85 | 1.59 | 2.99 | schematic |
| Model against the channel's held samples (mV) | at most 2 | 0.107 | 0.111 | 0.126 | 0.176 | 0.148 | model and extracted |
| CDS error of the model against the channel (mV) | at most 0.5 | 0.111 | 0.102 | 0.124 | 0.152 | 0.149 | model and extracted |
| Early read in SHS, model against channel (% of step) | at most 5 | 21.94, missed | 20.18, missed | 27.85, missed | 21.56, missed | 14.05, missed | model and extracted |
| CDS gain of the model | 3.92 to 4.08 | 3.9977 | 3.9974 | 3.9978 | 3.9978 | 3.9975 | model |

### Gain 2

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| Settling of the 1.6 V step to 1 mV (us) | at most 1.5 | 0.336 | 0.387 | 0.381 | 0.289 | 0.289 | extracted |
| Phase margin, CDS loop (deg) | at least 55 | 104.5 | 103.2 | 110.2 | 104.1 | 98.4 | extracted |
| Channel CDS gain | 1.96 to 2.04 | 1.9996 | 1.9997 | 1.9997 | 1.9995 | 1.9998 | extracted |
| Signal sample, transfer gate 5 cycles before SHS opens (mV) | at most 1 | 0.011 | 0.028 | 0.011 | 0.005 | 0.013 | extracted |
| Noise after CDS, pixel-referred (uV rms) | at most 400 | 182.2 | 201.3 | 168.8 | 168.1 | 204.4 | extracted |
| Supply rejection at 1 MHz (dB) | at least 25 | 40.6 | 41.3 | 41.2 | 39.6 | 39.5 | extracted |

### Gain 8

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| Settling of the 1.6 V step to 1 mV (us) | at most 1.5 | 0.629 | 0.783 | 0.654 | 0.508 | 0.615 | extracted |
| Phase margin, CDS loop (deg) | at least 55 | 99.5 | 98.3 | 101.7 | 100.2 | 96.9 | extracted |
| Channel CDS gain | 7.84 to 8.16 | 7.9877 | 7.9880 | 7.9885 | 7.9869 | 7.9866 | extracted |
| Signal sample, transfer gate 6 cycles before SHS opens (mV) | at most 1 | 0.521 | 0.827 | 0.540 | 0.331 | 0.574 | extracted |
| Noise after CDS, pixel-referred (uV rms) | at most 100 | 73.2 | 79.9 | 66.6 | 68.1 | 82.8 | extracted |

The gain-2 and gain-8 rows and the rows on pedestal, reset level, gate oxide, late row logic, level shifter, model and gain spread are the project's own. The channel bench runs one transient with the sequencer in d_cosim and a 20 mV ripple of 0.95 us period on VDDA, and steps the gain code through 4, 8, 2 and 4 again, three rows at each and the code changed inside SHS, in a row's last cycle and inside SHR. The first row after each change steps full scale and is counted. Each setting's gain is the least-squares slope of its own rows' CDS output.

At tt alone: analog supply power 0.213 mW (limit 0.6 mW, two rows of the transient), a current of 64.5 uA per column, and channel gains of 3.9989, 1.9996 and 7.9877 (limits of 1 % about 4, 2 and 8). Over 30 fixed-seed mismatch samples at tt, the output offset sigma is 0.75 uV (limit 2 mV), and the reset level lies between -9.47 and +7.93 mV of vref at its mean plus and minus 3 sigma (limit 10 mV each side). At ss_cold with VDDA at 3.6 V, the level shifter's weakest case, its delay is 4.06 ns and its largest gate-oxide voltage 2.58 V. The stretch row, settling in 1 us, is met at every corner at gain 4. The sequencer's reset test in Icarus finds no unknown output, and its self-checking testbench around the model finds no failure in 14200 checks. The sequencer routes with no violation in the stock OpenROAD flow, with a worst setup slack of 38.63 ns and hold slack of 0.365 ns at the slow Liberty corner with the kit's maximum RC, and 39.34 ns and 0.117 ns at the fast one with its minimum RC, with a 5 % derate.

Settling is measured on the hold from the midpoint of a full-scale pixel step to the last exit from a 1 mV band about the final value of a quiet reference run, with the row logic switching. The open-loop gain is taken at output levels that widen the channel's 0.9 to 2.5 V range by 20 mV at each end. The CDS loop's phase margin is the worse of two operating points, out at vref and out at 2.5 V with the summing node at vref. The reset loop runs at vref only, because in RST the output is shorted to the summing node and 2.5 V lies outside the pair's input range.

![Settling](settling.png)

![Loop gain](loop_gain.png)

Below a few hertz the amplify-phase curves show the loop benches' own DC path across the open reset switch. The switched-capacitor loop has no DC path in SHS and lasts 1.7 us, so that part of the curve describes the bench, not the product.

![Channel transfer](channel_transfer.png)

The chart below gives every binding row of the specification at each corner against its limit. It is read from the run's spec/values.csv and the limits file.

![Binding rows at each corner](corners.png)

The settling, loop gain, transfer and corner plots are generated by `make plots` (doc/plots.py) from the same signoff run.

## Rows recorded outside CI

CI aims at 30 minutes on 8 cores, and the model's rows at gains 2 and 8 rank last among the new rows, so they run in `make recorded` (benches/recorded.toml), which writes doc/recorded.md with its command and whole output, failures too. Every other row above is gated by CI. The CI run of ebe3669 took 31.6 minutes on 8 cores from a clean clone, 17.3 of them in the channel's rows and 10.6 in its planted faults, of which the model fault, which reruns the model bench at every corner, is the longest. In that record the model's CDS result holds within 0.206 mV at gains 2 and 8. The early read at gain 2 misses its 5 % limit at every corner (35.6 to 47.7 %), because the model has one slew rate and no delay, while the transistors start late and slow near the top of the swing at the 0.8 V step. It stands in signoff/pending. The early read at gain 8 is 0.45 to 2.48 %, within its 5 %.

## Column fixed-pattern noise

A column's fixed pattern has three parts. The offset after CDS is cancelled, because both samples read one frozen reset level, and its sigma is the simulator's floor (0.75 uV). The reset level itself spreads by 2.90 mV sigma at the output about a mean of -0.77 mV, which cancels in CDS but takes some of the ADC's input range. The gain spread multiplies the signal, so it sets the fixed pattern at full scale.

| Setting | Gain spread, sigma over 30 samples (limit) | Fixed pattern at full scale, pixel-referred | Temporal noise at tt, pixel-referred |
|---|---|---|---|
| Gain 2 | 0.052 % (0.1 %) | 417 uV | 182.2 uV |
| Gain 4 | 0.068 % (0.1 %) | 273 uV | 112.2 uV |
| Gain 8 | 0.091 % (0.15 %) | 182 uV | 73.2 uV |

The spread comes from the bench `spread`, which runs a full-scale pixel step at each setting in turn, in one transient, over 30 fixed-seed mismatch samples at tt. The capacitor units' matching sets most of it (design review R40). At full scale the fixed pattern from the gain spread exceeds the temporal noise, so a sensor that needs less should calibrate each column's gain.

## Supply rejection

The psrr row reports the worse of two figures, both referred to the pixel. The first is the 1 MHz component of the held output in a record with SHS held closed through a 20 mV square ripple, multiplied by 2 sin(pi f T) for the 2.3 us between the two samples and divided by the CDS gain that the quiet rows of the same run measure. The second is the sampled error. Eight consecutive rows of 5.125 us run at each of the dark (no step) and the bright (full-scale step) level, so the 1 MHz ripple walks through eight phases of the row. A row's error is its CDS result minus that of a quiet row at the same level, divided by the quiet rows' CDS gain. The sampled figure is the square's amplitude, 10 mV, over the largest such error. Gain 2 has a row of its own, because the paths at the output (the hold and the sample switch) are divided by a smaller gain there.

| Figure (dB) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 MHz component, SHS held | 43.8 | 45.0 | 44.8 | 42.7 | 42.8 |
| Sampled error, eight phases, dark and bright | 39.8 | 40.8 | 40.6 | 38.7 | 38.7 |

At gain 2:

| Figure (dB) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 MHz component, SHS held | 47.9 | 48.8 | 48.8 | 46.9 | 46.8 |
| Sampled error, eight phases, dark and bright | 40.6 | 41.3 | 41.2 | 39.6 | 39.5 |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise after CDS is an estimate. The .noise density at the op-amp output, in the SHS configuration with a noiseless path across the open reset switch, is weighted by 4 sin^2(pi f T) for the 2.3 us between samples and integrated from 1 Hz to 1 GHz. The two samples' kT/C on the hold is added once, and the sum is divided by the gain from the pixel to the output, which the bench reads from one AC point of the same circuit. The sample switch's own sources are left out of the sum, because the hold's kT/C already holds them, and are printed apart. The pixel's own source resistor is silent in this bench. The gain switch in use sits in series with Cf1 and adds its channel noise, most at gain 2. The limits are 200 uV at gain 4, and the same dynamic range at the other settings: 400 uV at gain 2 and 100 uV at gain 8.

| Term (uV rms, pixel-referred) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Op-amp thermal, with the nulling resistor | 105.8 | 115.8 | 97.6 | 98.5 | 119.1 |
| Op-amp flicker | 26.4 | 30.2 | 24.0 | 23.0 | 29.0 |
| Gain switches, clamp, reset switch, shifters | 13.4 | 16.2 | 12.2 | 10.5 | 16.1 |
| Hold kT/C, two samples | 22.8 | 23.7 | 19.9 | 22.0 | 26.2 |
| Total | 112.2 | 123.1 | 103.2 | 104.1 | 126.4 |
| Sample switch at the op-amp output, not added | 25.4 | 28.2 | 23.1 | 22.2 | 28.8 |

At gain 2 (limit 400 uV):

| Term (uV rms, pixel-referred) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Op-amp thermal, with the nulling resistor | 169.7 | 187.5 | 158.3 | 157.5 | 189.9 |
| Op-amp flicker | 34.7 | 38.2 | 30.3 | 28.9 | 36.5 |
| Gain switches, clamp, reset switch, shifters | 33.2 | 40.8 | 30.3 | 26.1 | 40.1 |
| Hold kT/C, two samples | 45.5 | 47.4 | 39.9 | 44.1 | 52.4 |
| Total | 182.2 | 201.3 | 168.8 | 168.1 | 204.4 |
| Sample switch at the op-amp output, not added | 43.9 | 49.8 | 40.1 | 38.1 | 50.0 |

At gain 8 (limit 100 uV):

| Term (uV rms, pixel-referred) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Op-amp thermal, with the nulling resistor | 68.7 | 74.7 | 62.6 | 64.2 | 77.9 |
| Op-amp flicker | 22.5 | 25.8 | 20.5 | 19.7 | 24.6 |
| Gain switches, clamp, reset switch, shifters | 0.9 | 1.7 | 0.8 | 0.9 | 1.2 |
| Hold kT/C, two samples | 11.4 | 11.9 | 10.0 | 11.0 | 13.1 |
| Total | 73.2 | 79.9 | 66.6 | 68.1 | 82.8 |
| Sample switch at the op-amp output, not added | 15.0 | 16.3 | 13.5 | 13.2 | 16.8 |

## Offset and reset level

With no pixel step, both samples read one output level, frozen when RST opened, so the op-amp's offset and the reset switch's charge and kT/C appear in both and cancel. The offset figure is therefore near zero at every mismatch sample, 0.75 uV sigma at the sign-off's tolerance (reltol 1e-4), which is the simulator's floor rather than a property of the channel (doc/offset_floor.md).

Mismatch moves the reset level instead, by 2.90 mV sigma about a mean of -0.77 mV at tt. The ADC's hold input range is 0.88 to 2.52 V. Less the channel's 0.9 to 2.5 V swing and half the 20 mV ripple, that leaves 10 mV each side, which is the limit of the reset_level row on the mean plus and minus 3 sigma.

## Sample switch

The sample switch is one NMOS (1.25 um by 0.45 um) and one PMOS (3.5 um by 0.4 um) with half-size dummies on the hold side. The sizes are set by the pedestal that the switch leaves on the hold when it opens, not by its on-resistance. The pedestal bench runs two rows, so that the next row's RST swings the output beside the open switch, and compares the held sample at the end of each conversion window with the output just before the switch opened.

| Pedestal (mV, signed) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Dark, 0.9 V | 0.069 | 0.074 | 0.115 | 0.006 | 0.072 |
| Bright, 2.5 V | 0.266 | 0.309 | 0.303 | 0.213 | 0.455 |

The bright pedestal at ff_hot is the thinnest margin of the gain-4 rows.

## Error budget

The systematic part of one CDS result, for a full-scale step at gain 4, is written by `make budget` (model/budget.py) from every corner's parameter file into [doc/budget.md](budget.md), with the capacitor ratio measured apart by an AC run, the finite loop gain through the model's equation, the pedestal difference and the sampled supply ripple as terms of their own. The random part is the noise above: at gain 4 the op-amp's thermal and flicker noise and the hold's kT/C total at most 126.4 uV rms at the pixel against the 200 uV limit.

## Real-number model

`kc_channel_model` (model/kc_channel_model.sv) stands in for the channel where a transistor run would be too long: the sequencer's testbench and the linearity record. It takes rst, smp, en_cf1, en_cf2, the column and VDDA, and gives the op-amp output and the held sample. It picks a parameter set per setting from the enables and reports an enable change while rst is low. Its parameters are written per corner by `python3 -m model.characterise` from block runs (the open-loop op-amp at three levels, Cs/Cf by AC, the feedback factor with the loop broken at the op-amp output, a step of the CDS block at 15/16 of full scale and a held sample under ripple), never from the ramp that it is compared against and at no step size or read time of that ramp. doc/model.md gives its equations, its parameters and how each is measured.

The model bench runs the model and the transistor channel, both with the sequencer, over the same ramp of nine pixel steps on a quiet supply at gain 4. It compares every held sample (the locked model_agreement row, 0.176 mV worst), the CDS results (0.152 mV worst, limit 0.5 mV) and a sample read early in SHS, 100 ns after the step, while the output still moves. The early read misses its 5 % limit at every corner (27.85 % of the step worst), because the model has no delay and takes its rising slew from the steepest 10 ns chord of its step run, while the resized op-amp's output barely moves for 20 to 40 ns after the step and then speeds up. The row stands open in signoff/pending. The settled samples and the CDS results, which the sequencer testbench and the linearity and budget records use, hold. The model's own CDS gain is 3.9974 at worst. A planted slip in the characterisation, the open-loop gain read from dB as a power ratio, fails the CDS-error row, while the model's gain and the sequencer testbench pass.

## Sequencer verification

The self-checking testbench (benches/sequencer_bench.sv) drives kc_sequencer and the model with a pixel column that steps at cycle 57. It holds reset through power-up and releases it between clock edges, runs single rows, back-to-back rows, a row whose start is dropped mid-row and one raised only in the last cycle, asserts reset inside SHS, and runs the gain codes 01, 10, 11, 00 and 01 with the code changed inside SHS, in a row's last cycle and while idle. It checks that no output is unknown after reset, that rst is high while idle, that rst and smp never overlap and stay a whole cycle apart, every window's length and order, busy, that the enables change only as a row begins, and each CDS result against its own setting's gain times the step. The CDS allowance comes from the specification's limits, not from the model's parameters: 2 % of the setting's gain times the step, 1 mV for the pedestals (the pedestal row on each sample) and 1 mV for settling. The run at tt made 14200 checks with no failure. A separate reset test, without the model, counts unknown outputs.

The sequencer goes through the stock OpenROAD flow of the ihp-sg13g2 platform with the slow and fast Liberty corners and a 5 % derate (doc/flow.md). The slow corner is timed with wires extracted by the kit's maximum RC rules and the fast corner with its minimum RC rules.

| Figure | Slow (1.08 V, 125 C, maximum RC) | Fast (1.32 V, -40 C, minimum RC) |
|---|---|---|
| Worst setup slack (ns) | 38.63 | 39.34 |
| Worst hold slack (ns) | 0.365 | 0.117 |

## Op-amp

The op-amp is a two-stage Miller design on sg13_hv MOS: a PMOS pair with its well on the common source, an NMOS mirror load, an NMOS common-source second stage with a PMOS current-source load, and a PMOS bias diode that takes the 10 uA from ibias. An rppd nulling resistor and a cap_cmim Miller capacitor run from the output to the second stage's gate, so the compensation is referred to ground.

The sizer (`python3 -m sizer`) writes `cells/kc_opamp.spice` by a sequence of geometric programs after P. Mandal and V. Visvanathan, "A new Approach for CMOS Op-Amp Synthesis" (sections 4 and 5). Each constraint is written once for each of the five corners, with that corner's own constants, and the objective (gate area in um2 plus 4 times the supply current in uA, because every column pays the current) stays at tt, so the program is a robust one. The three gain settings are sized at once, each with the feedback factor of its own network: the second pole, the nulling zero and the plateau above it against the loop at gain 2, the fastest; settling of the whole 1.6 V step (slewing plus linear settling to 1 mV within a 1 us design target) and the finite-gain error against the loop at gain 8, the slowest; and the integrated noise after CDS at every setting against 0.8 of its own limit. No slew rate is fixed; it follows from the settling constraint. Gain, unity-gain frequency with the nulling zero and both poles, the input range, the output swing and every saturation margin are posynomial constraints as well, and gain and the swing margins hold at output levels of 0.88, 1.70 and 2.52 V.

After each solve the sizer runs ngspice at every corner and refits each device's constants, its local exponents, the thermal noise factor and the flicker constants, and it checks that the operating points of the AC and noise runs match the one that fed the refit. The trust region shrinks after a reversed step or a growing prediction error. A run converges only when its last step lies inside the region, sizes and nodes have stopped moving, and ngspice meets every target at every level and corner. Every width is written as the layout's finger count ng with each finger on a 10 nm grid, and the netlist holds no capacitors, because LVS reads it.

A run from the default start converges after 13 iterations with a largest size move of 0.76 % and a prediction error of 0.04 %. `make sizer-record` reruns it, checks that it writes exactly the committed netlist, and keeps its whole output in doc/sizer_run.txt, from which the figures here are taken. The noise aim at gain 8 binds, and a column draws 63.7 uA at tt (63.3 to 63.9 uA over the corners): 10 uA of bias, 22.0 uA in the tail and 31.8 uA in the second stage. The first three-gain sizing aimed the noise at 0.65 of each limit and drew 85.5 uA (doc/failures/sizer-gain-settings-current.md); the op-amp of the gain-4 channel drew 75.0 uA.

| Corner | Gain predicted (dB) | Gain ngspice (dB) | Unity-gain predicted (MHz) | Unity-gain ngspice (MHz) |
|---|---|---|---|---|
| tt | 77.09 | 77.09 | 28.28 | 28.27 |
| ss_hot | 72.23 | 72.23 | 21.61 | 21.60 |
| ss_cold | 75.17 | 75.17 | 37.56 | 37.55 |
| ff_cold | 77.59 | 77.59 | 34.30 | 34.29 |
| ff_hot | 72.11 | 72.11 | 22.04 | 22.03 |

| Device | W / L (um) | ng |
|---|---|---|
| M1, M2 pair | 41.04 / 1.0 | 6 |
| M3, M4 mirror | 8.96 / 1.465 | 1 |
| M5 tail | 4.59 / 0.5 | 1 |
| M6 second stage | 15.56 / 0.585 | 2 |
| M7 load | 6.73 / 0.5 | 1 |
| M8 bias diode | 2.04 / 0.5 | 1 |
| Cc | 0.96 pF at tt (25.24 um square) | |
| Rz | 10.1 kOhm at tt (rppd, 1 um by 38.755 um) | |

## Layout of the op-amp core

![Layout of kc_opamp](layout.png)

The core is 55.51 um by 49.97 um (2774 um2). `layout/kc_opamp.py` reads the sizes from `cells/kc_opamp.spice` and places the kit's PCells, so the resized op-amp is drawn again without editing the script, and `make` writes build/layout/kc_opamp.gds. From the bottom up, the NMOS row holds the mirror M3 and M4 side by side between dummies, and M6. The PMOS pair is a common-centroid quad between dummies, in its own n-well tied to the tail. The PMOS bias row holds M8, M5 and M7 in one orientation. Cc and the folded rppd Rz sit beside the second stage. The out trunk runs on the side away from the inn strap, because every fF from out to inn adds to Cf. The core does not fit a column pitch yet, and the mirror is not yet interdigitated (design review R28 and R29).

| Check (signoff/kc_opamp.toml) | Result |
|---|---|
| KLayout DRC, the kit's deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| Extracted wiring capacitance | 77.7 fF |
| Extracted inn-to-out capacitance | 0.026 fF (limit 1 fF) |
| Open-loop DC gain, extracted | 72.12 dB worst (ff_hot), at least 66 at every corner |
| LU.b and the wide-line spacing rules, the project's own script | 0 violations of each |

The picture is generated by `make layout-png` (doc/layout_png.py).

## Supplies, bias and reference

- VDDD must be up before VDDA passes 3.3 V. The level shifters protect their oxide with cascodes gated by VDDD, and with VDDD at 0 V those devices see all of VDDA. The standby clamp takes its gate drive from VDDD as well.
- ibias may arrive after VDDA, or be cut for standby. With the bias absent the op-amp drives nothing, and kc_standby_clamp holds out above about 0.7 V and keeps the summing node within a threshold above vref, so no device sees more than 3.07 V at ff_cold and VDDA 3.6 V (the bias_absent_oxide row: the operating point with RST high, and 2 ms after the bias is cut with RST high and with RST low). Hold RST high while the bias is absent. The sequencer does so whenever no row runs. With RST low the summing node has no DC path and is safe only for a bounded time (2 ms in the bench, 400 rows).
- vref must be present whenever VDDA is. It is 0.9 V, driven by the bench through 1 kOhm with 100 nF. Any change of vref between the two samples reaches the pixel scaled by (Cs + Cf + Cp)/Cs, the inverse of the feedback factor times the gain: 1.57 at gain 2, 1.33 at gain 4 and 1.21 at gain 8. vref's own noise and ripple, weighted by the CDS transfer up to the loop's bandwidth and by that factor, adds to the noise rows in quadrature, so it should stay well below 20 uV rms. vref is shared by every column, so what is left of it appears as row noise.
- ibias must sink 10 uA at about VDDA - 1.1 V. Its own noise reaches the output through the tail and load mirrors. On the op-amp of the gain-4 channel the bias diode and Rz each gave about 40 uV of the noise, and a bypass on ibias would have taken about 5 uV off the total (design review, minor items of the third review); the resized op-amp was not rerun for this, and the capacitor it needs to act below the CDS band (tens of nF for a pole under 10 kHz) is far larger than a column, so no bypass is placed in the column. In an array of columns the bypass belongs at the shared bias generator, from ibias to VDDA, never to ground. ibias sets the gate-source voltage of the op-amp's PMOS current sources, and without a capacitor it follows VDDA, so their currents hold still; a capacitor to ground passes VDDA's ripple into those currents and takes the supply rejection below its 25 dB limit.
- The benches power up both supplies together over 1 us. The channel bench's hold picks up charge during its supply ramp, so its largest gate-oxide voltage, 3.14 V at ff_cold, covers a hold that is charged at power-up and a pixel within full scale. A hold still at 0 V when VDDA passes 3.3 V puts all of VDDA across the sample switch's PMOS and its NMOS dummy on the hold side until the first SHR, above 3.3 V, so the ADC should precharge its hold, or the first SHR should come, before VDDA passes 3.3 V. For the same reason the ADC should not clamp its hold to ground with VDDA above 3.3 V.
- Out rises 1.6 V above vref for a full-scale pixel step, so a step beyond 1.5 times the setting's full scale takes out above 3.3 V where VDDA allows, up to VDDA. The off sample switch's NMOS and its PMOS dummy on the hold side then have out across their oxide from the end of SHS to the next RST.
