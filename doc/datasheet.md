# Kohl-Column datasheet

Kohl-Column is a correlated-double-sampling column amplifier for a CMOS image sensor on IHP SG13G2. Each column has a switched-capacitor amplifier with a gain of Cs/Cf = 4. In reset the op-amp runs in unity feedback with its output at vref, and Cs charges to the pixel's reset level. After reset the output is sampled onto the column ADC's 1 pF hold capacitor (SHR). When the pixel's transfer gate fires, the column falls by up to 0.4 V, the output rises by up to 1.6 V, and it is sampled again (SHS). The ADC converts each sample while the sample switch is open and subtracts the two, so the op-amp's offset and the reset switch's charge and kT/C noise cancel.

The op-amp core (kc_opamp with its compensation and bias mirror) is drawn, and every channel figure below simulates it extracted from its layout. The switches, the level shifters and the capacitor network stay schematic, with estimated wire loads (0.1 fF per um of route) and MIM bottom-plate estimates. The figures come from `signoff run signoff/kohl_column.toml` and `signoff run signoff/kc_opamp.toml` of 2026-12-25 at revision 7d92738 unless a line says otherwise. Both runs end in SIGNOFF PASS. A figure marked model comes from the real-number model, whose parameters are characterised at the same corner from block runs with the extracted op-amp core.

## Ports of kc_channel

| Port | Direction | Description |
|---|---|---|
| vdda | supply | Analog supply, 3.0 to 3.6 V |
| vddd | supply | Logic supply of the phase inputs, 1.08 to 1.32 V |
| vss | supply | Ground |
| ibias | input | Bias node, 10 uA sunk by the user, at about VDDA - 1.1 V |
| vref | input | Reference for the op-amp's non-inverting input and the reset level of the output, 0.9 V |
| col | input | Pixel column |
| hold | output | To the ADC's 1 pF hold capacitor |
| rst | input | Reset phase, VDDD logic, high closes the reset switch |
| smp | input | Sample phase (SHR or SHS), VDDD logic, high closes the sample switch |

The blocks inside are kc_opamp, kc_reset_switch, kc_sample_switch and two kc_level_shifter, one for each switch. Cs is four cap_cmim units equal to the single Cf unit (18.2 um square, 0.5 pF).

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

Every output of the sequencer comes from a flip-flop. Start is sampled at the row boundary, so rows run back to back while it is high and a row once begun always completes.

The benches drive the sensor's row logic as follows, with 3.3 V edges of 1 ns coupled onto the column through 10 fF each. Row select rises at cycle 0 and falls at cycle 90. The transfer gate is high for cycles 57 and 58. The pixel's step starts at cycle 57 and takes 20 ns.

The sensor's row logic must keep the last 5 cycles (250 ns) of SHR and SHS free of edges. An edge couples about 16 mV onto the column, 66 mV at the output, and the loop needs that long to bring it back within 1 mV. The settle bench runs one row with the transfer gate falling at cycle 84, the latest this rule allows, and checks the signal sample against the quiet final value (the late_row_logic row).

## Results by corner

The corners are tt (3.3 V, 27 C), ss_hot (3.0 V, 85 C), ss_cold (3.0 V, -20 C), ff_cold (3.6 V, -20 C) and ff_hot (3.0 V, 85 C), with wcs passives at ss and bcs at ff, and VDDD at 1.2, 1.08 or 1.32 V.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | From |
|---|---|---|---|---|---|---|---|
| Settling to 1 mV (us) | at most 1.5 | 0.382 | 0.467 | 0.404 | 0.315 | 0.367 | extracted |
| Open-loop DC gain, worst of 0.88, 1.70, 2.52 V out (dB) | at least 66 | 78.46 | 72.09 | 75.87 | 79.05 | 72.17 | extracted |
| Phase margin, CDS loop (deg) | at least 55 | 103.6 | 101.9 | 107.6 | 104.4 | 99.4 | extracted |
| Phase margin, reset loop (deg) | at least 45 | 99.8 | 98.2 | 106.0 | 98.5 | 89.5 | extracted |
| Supply rejection at 1 MHz (dB) | at least 25 | 43.1 | 44.0 | 43.9 | 42.0 | 42.0 | extracted |
| Noise after CDS (uV rms) | at most 200 | 118.6 | 128.9 | 108.2 | 110.6 | 134.1 | extracted |
| Channel CDS gain | 3.92 to 4.08 | 3.9985 | 3.9985 | 3.9987 | 3.9986 | 3.9986 | extracted |
| Largest fit residual of the channel (mV) | | 0.21 | 0.18 | 0.18 | 0.24 | 0.20 | extracted |
| Largest gate-oxide voltage (V) | at most 3.3 | 2.88 | 2.71 | 2.64 | 3.08 | 2.57 | extracted |
| Pedestal, larger of 0.9 and 2.5 V (mV) | at most 0.5 | 0.153 | 0.196 | 0.199 | 0.097 | 0.277 | extracted |
| Level shifter delay (ns) | at most 10 | 2.56 | 4.70 | 3.85 | 1.59 | 2.99 | schematic |
| Signal sample with the transfer gate falling at cycle 84 (mV from final) | at most 1 | 0.119 | 0.238 | 0.141 | 0.057 | 0.119 | extracted |
| Model against the channel's held samples, quiet supply (mV) | at most 2 | 0.107 | 0.094 | 0.095 | 0.145 | 0.115 | model and extracted |
| CDS gain of the model over nine steps | 3.92 to 4.08 | 3.9983 | 3.9980 | 3.9984 | 3.9985 | 3.9981 | model |

In the rows marked extracted, the op-amp core is extracted from its layout and the rest of the channel is schematic. The level shifter's bench holds no op-amp.

At tt alone: analog supply power 0.250 mW (limit 0.6 mW, two rows of the transient) and channel gain 3.9985 (limit 3.96 to 4.04). Over 30 fixed-seed mismatch samples at tt, the output offset sigma is 0.50 uV (limit 2 mV), and the reset level lies between -9.01 and +6.01 mV of vref at its mean plus and minus 3 sigma (limit 10 mV each side). At ss_cold with VDDA at 3.6 V, the level shifter's weakest case, its delay is 4.06 ns and its largest gate-oxide voltage 2.58 V. The stretch row, settling in 1 us, is met at every corner. The pedestal, reset-level, gate-oxide, late row-logic and level-shifter rows are the project's own. The sequencer's reset test in Icarus finds no unknown output, and its self-checking testbench around the model finds no failure in 7375 checks. The sequencer routes with no violation in the stock OpenROAD flow, with a worst setup slack of 38.91 ns and hold slack of 0.338 ns at the slow Liberty corner, and 39.43 ns and 0.110 ns at the fast one, with a 5 % derate.

Settling is measured on the hold from the midpoint of a 0.4 V pixel step to the last exit from a 1 mV band about the final value of a quiet reference run, with the row logic switching. The channel gain is the least-squares slope of the CDS output over five rows stepping 0 to 0.4 V, with the sequencer in d_cosim and a 20 mV ripple of 0.95 us period on VDDA. The open-loop gain is taken at output levels that widen the channel's 0.9 to 2.5 V range by 20 mV at each end, which covers the reset level's mean and 3 sigma (9.0 mV), its further shift at the worst corner without mismatch (0.3 mV at ss_cold) and half the ripple.

![Settling](settling.png)

![Loop gain](loop_gain.png)

Below 1 kHz the amplify-phase curves show the loop benches' own DC path, 1 MH across the open reset switch, resonating with Cf near 225 Hz. The switched-capacitor loop has no DC path in SHS and lasts 1.7 us, so that part of the curve describes the bench, not the product.

![Channel transfer](channel_transfer.png)

![Transfer and INL of the model over 256 steps](linearity.png)

The chart below gives every binding row of the specification at each corner against its limit. It is read from the run's spec/values.csv and the limits file.

![Binding rows at each corner](corners.png)

The settling, loop gain, transfer and corner plots are generated by `make plots` (doc/plots.py) from the same signoff run. The model's transfer and INL are generated by `make linearity` (model/linearity.py), as doc/linearity.md records.

## Crossings

Each block's shortest bench has been run once, outside CI, at the two crossings of the ranges that no corner holds: ss at -20 C and 3.0 V with bcs passives, and ff at 85 C and 3.0 V with wcs passives. Every row of those benches is met there. The worst figures are a pedestal of 0.286 mV and a reset-loop margin of 96.1 deg (ss_cold_bcs), and a settling time of 0.455 us and an open-loop gain of 72.17 dB (ff_hot_wcs). `make crossings` reruns them and writes doc/crossings.md with the command and its whole output.

## Supply rejection

The psrr row reports the worse of two figures, both referred to the pixel. The first is the 1 MHz component of the held output in a record with SHS held closed through a 20 mV square ripple, multiplied by 2 sin(pi f T) for the 2.3 us between the two samples and divided by the CDS gain that the quiet rows of the same run measure. The second is the sampled error. Eight consecutive rows of 5.125 us run at each of the dark (no step) and the bright (0.4 V step) level, so the 1 MHz ripple walks through eight phases of the row. A row's error is its CDS result (reset sample minus signal sample, each read 10 ns before its conversion window ends) minus that of a quiet row at the same level, divided by the quiet rows' CDS gain. The sampled figure is the square's amplitude, 10 mV, over the largest such error.

| Figure (dB) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 1 MHz component, SHS held | 48.1 | 49.2 | 49.1 | 47.0 | 47.1 |
| Sampled error, eight phases, dark and bright | 43.1 | 44.0 | 43.9 | 42.0 | 42.0 |

The sampled error is the larger everywhere, 79 uV at ff_cold and ff_hot.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise after CDS is an estimate. The .noise density at the op-amp output, in the SHS configuration with a noiseless 1 MH path across the open reset switch, is weighted by 4 sin^2(pi f T) for the 2.3 us between samples and integrated from 1 Hz to 1 GHz. The two samples' kT/C on the hold is added once, and the sum is divided by the gain from the pixel to the output. The bench reads both the hold's capacitance and that gain from one AC point at 30 kHz of the same circuit. The sample switch's own sources are left out of the sum, because the hold's kT/C already holds them, and are printed apart. The pixel's own source resistor is silent in this bench.

| Term (uV rms, pixel-referred) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Op-amp thermal, with the nulling resistor | 111.9 | 121.3 | 102.2 | 104.7 | 126.7 |
| Op-amp flicker | 32.0 | 36.5 | 29.2 | 28.0 | 35.1 |
| Reset switch, shifters and other devices | 0.5 | 0.6 | 0.4 | 0.4 | 0.6 |
| Hold kT/C, two samples | 22.8 | 23.7 | 19.9 | 22.0 | 26.2 |
| Total | 118.6 | 128.9 | 108.2 | 110.6 | 134.1 |
| Sample switch at the op-amp output, not added | 24.9 | 26.6 | 22.4 | 22.6 | 28.0 |

## Offset and reset level

The ADC subtracts the two samples. With no pixel step, both samples read one output level, frozen when RST opened, so the op-amp's offset and the reset switch's charge and kT/C appear in both and cancel. The offset figure is therefore near zero at every mismatch sample. At the sign-off's tolerance (reltol 1e-4) it is 0.50 uV sigma, and a rerun of the same 30 samples at reltol 1e-5 gives 0.061 uV, so 0.5 uV is the simulator's floor rather than a property of the channel (doc/offset_floor.md).

Mismatch moves the reset level instead, by 2.50 mV sigma about a mean of -1.50 mV at tt. The ADC's hold input range is 0.88 to 2.52 V. Less the channel's 0.9 to 2.5 V swing and half the 20 mV ripple, that leaves 10 mV each side, which is the limit of the reset_level row on the mean plus and minus 3 sigma.

## Sample switch

The sample switch is one NMOS (1.25 um by 0.45 um) and one PMOS (3.5 um by 0.4 um) with half-size dummies on the hold side. The sizes are set by the pedestal that the switch leaves on the hold when it opens, not by its on-resistance, which peaks at 3.4 kOhm (1.9 V, ss_hot) and makes a 4 ns pole with the hold. The pedestal bench runs two rows, so that the next row's RST swings the output beside the open switch, and compares the held sample at the end of each conversion window with the output just before the switch opened.

| Pedestal (mV, signed) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Dark, 0.9 V | -0.012 | +0.017 | +0.052 | -0.097 | -0.007 |
| Bright, 2.5 V | +0.153 | +0.196 | +0.199 | +0.094 | +0.277 |

## Error budget

The table shares the error of one CDS result among its four sources, for a full 0.4 V pixel step and referred to the pixel, each at its own worst corner and from the run that measured it.

| Source | Kind | Worst figure | Corner | Run |
|---|---|---|---|---|
| Hold kT/C, both samples | random | 26.2 uV rms | ff_hot | noise bench |
| Op-amp noise, thermal 126.7 and flicker 35.1 uV rms | random | 131.5 uV rms | ff_hot | noise bench |
| Finite op-amp gain | systematic, in proportion to the step | 297 uV (0.074 % of the step) | ff_hot | loop gains characterised by the model bench, through the model's gain equation |
| Supply ripple, 20 mV square on VDDA | deterministic, set by the ripple's phase at each sample | 79 uV | ff_hot | psrr bench, sampled error |

The reset switch, the level shifters and the other devices add 0.6 uV rms more, so the random terms total 134.1 uV rms against the 200 uV limit. The finite-gain term is the integral of 1/T over the output's swing from 0.90 to 2.50 V, with the loop gain T characterised at 0.88, 1.70 and 2.52 V as the open-loop gain times the feedback factor (at ff_hot, 1407, 1661 and 807). It is 1.19 mV at the output. The transistor channel's gain over the model bench's quiet ramp lies closer to 4 than this term alone gives (3.9978 at ss_hot and ff_hot, 0.055 % low), because the characterised capacitor ratio is 4.0002 to 4.0003 at those corners. With the random terms at one sigma and the other two added in full, one CDS result at the worst corner is within 0.51 mV of 4 times the pixel step, or 2.0 mV at the output.

## Real-number model

`kc_channel_model` (model/kc_channel_model.sv) stands in for the channel where a transistor run would be too long: the sequencer's testbench and the linearity record. It takes rst, smp, the column and VDDA, and gives the op-amp output and the held sample. Its parameters are written per corner by `python3 -m model.characterise` from four block runs (the open-loop op-amp at three levels, the feedback factor, a step of the CDS block and a held sample under ripple), never from the ramp that it is compared against. doc/model.md gives its equations, its parameters and how each is measured.

The model bench runs the model and the transistor channel, both with the sequencer, over the same ramp of nine pixel steps on a quiet supply, and compares every held sample. The largest difference is 0.145 mV (ff_cold) against the 2 mV limit. Over 256 steps, the model's gain error is -0.038 % to -0.049 % and its INL at most 0.09 mV (doc/linearity.md).

| Parameter at tt | Value | Parameter at tt | Value |
|---|---|---|---|
| Reset level | 0.8989 V | Settling time constant | 50.5 ns |
| Capacitor ratio | 4.0001 | Slew, rising and falling | 18.6 and 19.8 V/us |
| Loop gain at 0.88, 1.70, 2.52 V | 1665, 1971, 1669 | Hold time constant | 1.95 ns |
| Pedestal at 0.90 and 2.50 V | -0.013 and +0.153 mV | Supply coupling into the sample | -0.0099 |

## Sequencer verification

The self-checking testbench (benches/sequencer_bench.sv) drives kc_sequencer and the model with a pixel column that steps at cycle 57. It holds reset through power-up and releases it between clock edges, runs single rows, back-to-back rows of 0 to 0.4 V, a row whose start is dropped mid-row and one raised only in the last cycle, and asserts reset inside SHS. It checks that no output is unknown after reset, that rst and smp never overlap and stay a whole cycle apart, every window's length and order, busy, and each CDS result against 4 times the pixel step. The CDS allowance is derived from the parameter file (the gain error at the extreme loop gains, the pedestal difference and 0.5 mV for settling). The run at tt made 7375 checks over 10 rows with no failure. A separate reset test, without the model, counts unknown outputs.

The sequencer goes through the stock OpenROAD flow of the ihp-sg13g2 platform with the slow and fast Liberty corners and a 5 % derate (doc/flow.md). It routes with no violation in a 97 um die, with 12 registers.

| Figure | Slow (1.08 V, 125 C) | Fast (1.32 V, -40 C) |
|---|---|---|
| Worst setup slack (ns) | 38.91 | 39.43 |
| Worst hold slack (ns) | 0.338 | 0.110 |

## Op-amp

The op-amp is a two-stage Miller design on sg13_hv MOS: a PMOS pair with its well on the common source, an NMOS mirror load, an NMOS common-source second stage with a PMOS current-source load, and a PMOS bias diode that takes the 10 uA from ibias. An rppd nulling resistor and a cap_cmim Miller capacitor run from the output to the second stage's gate, so the compensation is referred to ground.

The sizer (`python3 -m sizer`) writes `cells/kc_opamp.spice` by a sequence of geometric programs after P. Mandal and V. Visvanathan, "A new Approach for CMOS Op-Amp Synthesis" (sections 4 and 5). Each constraint is written once for each of the five corners, with that corner's own constants, and the objective (gate area in um2 plus supply current in uA) stays at tt, so the program is a robust one. Gain, unity-gain frequency with the nulling zero and both poles, slew, the second pole of both the amplify and the reset loop, the nulling zero's lower bound with a cap of 0.5 on beta gm1 Rz above it, the integrated noise after CDS, the input range, the output swing and every saturation margin are posynomial constraints. Gain and the swing margins hold at output levels of 0.88, 1.70 and 2.52 V.

After each solve the sizer runs ngspice at every corner and refits each device's constants, its local exponents (from copies of the device nudged in W, L and VGS), the thermal noise factor and the flicker constants. It checks that the operating points of the AC and noise runs match the op point that fed the refit, and stops on a device below its inversion floor. The trust region halves after a reversed step or a growing prediction error, and an infeasible region gives its least-violation point and grows. A run converges only when its last step lies inside the region, sizes and nodes have stopped moving, and ngspice meets every target at every level and corner. Every width is written as the layout's finger count ng with each finger on a 10 nm grid, and the netlist holds no capacitors, because LVS reads it.

A run from the default start converges after 7 iterations. `make sizer-record` reruns it, checks that it writes exactly the committed netlist, and keeps its whole output in doc/sizer_run.txt, from which this table is taken. The trust region is a factor on each size, the move is the largest relative change of a size, and the prediction error is the largest difference between the program's gain or unity-gain frequency and ngspice's, over the five corners.

| Iteration | Trust region | Largest size move (%) | Largest node move (mV) | Prediction error (%) | ngspice checks missed | Gain at tt, predicted / ngspice (dB) |
|---|---|---|---|---|---|---|
| 1 | 1.60 | 60.0, on the region's edge | 213.6 | 41.36 | 2 | 78.35 / 76.34 |
| 2 | 2.02 | 102.4, on the region's edge | 185.5 | 26.90 | 0 | 77.86 / 77.58 |
| 3 | 2.56 | 55.3 | 56.5 | 1.22 | 0 | 77.99 / 77.96 |
| 4 | 2.56 | 13.6 | 16.7 | 0.56 | 0 | 78.28 / 78.25 |
| 5 | 2.56 | 3.5 | 5.5 | 0.13 | 0 | 78.39 / 78.38 |
| 6 | 2.56 | 1.6 | 2.4 | 0.07 | 0 | 78.44 / 78.44 |
| 7 | 2.56 | 0.7 | 0.8 | 0.02 | 0 | 78.47 / 78.46 |

The last iteration predicts, against ngspice:

| Corner | Gain predicted (dB) | Gain ngspice (dB) | Unity-gain predicted (MHz) | Unity-gain ngspice (MHz) |
|---|---|---|---|---|
| tt | 78.47 | 78.46 | 25.52 | 25.52 |
| ss_hot | 72.09 | 72.09 | 19.59 | 19.59 |
| ss_cold | 75.87 | 75.87 | 31.64 | 31.63 |
| ff_cold | 79.05 | 79.05 | 31.05 | 31.05 |
| ff_hot | 72.17 | 72.17 | 20.79 | 20.78 |

| Device | W / L (um) | ng | Current (uA) | gm (uS) |
|---|---|---|---|---|
| M1, M2 pair | 25.16 / 1.0 | 4 | 9.8 | 102.7 |
| M3, M4 mirror | 2.82 / 1.73 | 1 | 9.8 | 54.6 |
| M5 tail | 4.77 / 0.5 | 1 | 19.6 | |
| M6 second stage | 6.11 / 0.655 | 1 | 45.5 | 304.9 |
| M7 load | 11.14 / 0.5 | 2 | 45.5 | |
| M8 bias diode | 2.40 / 0.5 | 1 | 10.0 | |
| Cc | 0.747 pF at tt (22.27 um square) | | | |
| Rz | 12.7 kOhm at tt (rppd, 1 um by 49.03 um) | | | |

Currents and gm are from the sizer's tt run at 1.7 V out. The tightest saturation margin at the top of the swing is M7's 191 mV at 2.52 V, ss_hot.

## Layout of the op-amp core

![Layout of kc_opamp](layout.png)

The core is 48.95 um by 45.41 um (2223 um2). `layout/kc_opamp.py` reads the sizes from `cells/kc_opamp.spice` and places the kit's PCells, so a resized op-amp is drawn again without editing the script, and `make` writes build/layout/kc_opamp.gds. From the bottom up, the NMOS row holds the mirror M3 and M4 side by side between dummies, and M6. The PMOS pair is a common-centroid ABBA quad between dummies, in its own n-well tied to the tail. The PMOS bias row holds M8, M5 and M7 in one orientation. Cc and the folded rppd Rz sit beside the second stage. Substrate ties ring the NMOS, and an n-well tie rings each PMOS group. The out trunk runs on the side away from the inn strap, because every fF from out to inn adds to Cf.

| Check (signoff/kc_opamp.toml) | Result |
|---|---|
| KLayout DRC, the kit's deck | 0 errors (density and antenna rules not run) |
| LVS, Magic and netgen | match |
| Extracted wiring capacitance | 62.1 fF |
| Extracted inn-to-out capacitance | 0 fF (limit 1 fF) |
| Open-loop DC gain, extracted | 72.09 dB worst (ss_hot), at least 66 at every corner |
| LU.b and the wide-line spacing rules, the project's own script | 0 violations of each |

The picture is generated by `make layout-png` (doc/layout_png.py).

## Power-up and limits

- VDDD must be up before VDDA passes 3.3 V. The level shifters protect their oxide with cascodes gated by VDDD, and with VDDD at 0 V those devices see all of VDDA.
- The benches power up both supplies together over 1 us. In the channel bench the largest gate-oxide voltage over the whole run, power-up included, is 3.08 V at ff_cold, on the sample switch's PMOS. A hold capacitor held at 0 V while VDDA is at 3.6 V would put the full 3.6 V across that PMOS, so the ADC should not clamp its hold to ground with VDDA above 3.3 V.
