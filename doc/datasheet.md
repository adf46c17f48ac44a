# Kohl-Column datasheet

Kohl-Column is a correlated-double-sampling column amplifier for a CMOS image sensor on IHP SG13G2. Each column has a switched-capacitor amplifier with a gain of Cs/Cf = 4. In reset the op-amp runs in unity feedback with its output at vref, and Cs charges to the pixel's reset level. After reset the output is sampled onto the column ADC's 1 pF hold capacitor (SHR). When the pixel's transfer gate fires, the column falls by up to 0.4 V, the output rises by up to 1.6 V, and it is sampled again (SHS). The ADC converts each sample while the sample switch is open and subtracts the two, so the op-amp's offset and the reset switch's charge and kT/C noise cancel.

All figures here are on the schematic, with estimated wire loads (0.1 fF per um of route) and MIM bottom-plate estimates. They come from `signoff run signoff/kohl_column.toml` of 2026-12-25 unless a line says otherwise. No layout is drawn yet, so no figure is extracted.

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

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Settling to 1 mV (us) | at most 1.5 | 0.439 | 0.554 | 0.466 | 0.359 | 0.430 |
| Open-loop DC gain, worst of 0.9, 1.7, 2.5 V out (dB) | at least 66 | 80.7 | 69.1 | 75.3 | 81.9 | 69.8 |
| Phase margin, CDS loop (deg) | at least 55 | 96.7 | 95.4 | 99.7 | 97.4 | 93.6 |
| Phase margin, reset loop (deg) | at least 45 | 86.2 | 84.2 | 93.9 | 85.8 | 77.4 |
| Supply rejection at 1 MHz (dB) | at least 25 | 48.2 | 49.2 | 49.2 | 47.2 | 47.2 |
| Noise after CDS (uV rms) | at most 200 | 129.7 | 138.3 | 115.2 | 122.9 | 148.5 |
| Channel CDS gain | 3.92 to 4.08 | 4.0031 | 4.0032 | 4.0028 | 4.0042 | 4.0048 |
| Largest gate-oxide voltage (V) | at most 3.3 | 2.74 | 2.57 | 2.56 | 3.04 | 2.58 |
| Level shifter delay (ns) | at most 10 | 2.60 | 4.78 | 3.91 | 1.61 | 3.04 |
| Signal sample with the transfer gate falling at cycle 84 (mV from final) | at most 1 | 0.197 | 0.380 | 0.229 | 0.105 | 0.206 |

At tt alone: analog supply power 0.189 mW (limit 0.6 mW, two rows of the transient), channel gain 4.0031 (limit 3.96 to 4.04), and an output offset sigma of 0.0028 mV over 30 fixed-seed mismatch samples (limit 2 mV). At ss_cold with VDDA at 3.6 V, the level shifter's weakest case, its delay is 4.14 ns and its largest gate-oxide voltage 2.57 V. The stretch row, settling in 1 us, is met at every corner. The gate-oxide, late row-logic and level-shifter rows are the project's own. The sequencer's reset test in Icarus finds no unknown output.

Settling is measured on the hold from the midpoint of a 0.4 V pixel step to the last exit from a 1 mV band about the final value of a quiet reference run, with the row logic switching. Supply rejection comes from a transient with a 20 mV square ripple of 1 MHz on VDDA, times 2 sin(pi f T) for the 2.3 us between the two samples, referred to the pixel by the gain of 4. The channel gain is the least-squares slope of the CDS output over five rows stepping 0 to 0.4 V, with the sequencer in d_cosim and a 20 mV ripple of 0.95 us period on VDDA. The largest fit residual is 0.82 mV (ff_cold).

![Settling](settling.png)

![Loop gain](loop_gain.png)

Below 1 kHz the amplify-phase curves show the loop benches' own DC path, 1 MH across the open reset switch, resonating with Cf near 225 Hz. The switched-capacitor loop has no DC path in SHS and lasts 1.7 us, so that part of the curve describes the bench, not the product; the crossing near 3.4 MHz is four decades above it.

![Channel transfer](channel_transfer.png)

The plots are generated by `make plots` (doc/plots.py) from the same signoff run.

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise after CDS is an estimate. The .noise density at the op-amp output, in the SHS configuration with a noiseless 1 MH path across the open reset switch, is weighted by 4 sin^2(pi f T) for the 2.3 us between samples and integrated from 1 Hz to 1 GHz. The two samples' kT/C on the hold is added once, and the sum is divided by the gain from the pixel to the output. The bench reads both the hold's capacitance and that gain from one AC point at 30 kHz of the same circuit: the kit's MIM makes the 1 pF hold 0.90 pF at bcs passives and 1.10 pF at wcs, and the gain is 3.998 at tt. The pixel's own source resistor is silent in this bench.

| Term (uV rms, pixel-referred) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Op-amp thermal, with the nulling resistor | 121.7 | 128.6 | 107.8 | 116.3 | 139.6 |
| Op-amp flicker | 32.7 | 37.2 | 29.9 | 28.7 | 35.8 |
| Switches, shifters and other devices | 20.6 | 25.3 | 18.9 | 16.5 | 24.6 |
| Hold kT/C, two samples | 22.8 | 23.7 | 19.9 | 22.0 | 26.2 |
| Total | 129.7 | 138.3 | 115.2 | 122.9 | 148.5 |

## Error budget

The budget below shares the error of one CDS result among the four sources, pixel-referred, at the worst corner of each. The random terms add as root-sum-square against the 200 uV noise limit. The systematic terms are held by the channel gain rows.

| Source | Kind | Worst figure | From |
|---|---|---|---|
| Hold kT/C | random | 26.2 uV rms | noise bench, ff_hot |
| Op-amp noise, thermal and flicker | random | 144 uV rms | noise bench, ff_hot |
| Switches and shifters | random | 25.3 uV rms | noise bench, ss_hot |
| Finite op-amp gain | gain error | 0.18 % of the signal (0.72 mV at a 0.4 V step) | 1/(A beta) with A of 69.1 dB and beta of about 0.195 |
| Supply ripple at 1 MHz, 20 mV square | deterministic | 56 uV (fundamental after CDS) | psrr bench, 47.2 dB at ff_cold |

The noise terms total 148.5 uV against 200 uV. The measured channel gain lies 0.07 % to 0.12 % above 4, so other terms outweigh the finite gain's 0.18 %. They have not been separated yet. The channel stays within 0.12 % of 4 at every corner with the 20 mV ripple on.

## Op-amp

The op-amp is a two-stage Miller design on sg13_hv MOS: a PMOS pair with its well on the common source, an NMOS mirror load, an NMOS common-source second stage with a PMOS current-source load, and a PMOS bias diode that takes the 10 uA from ibias. An rppd nulling resistor and a cap_cmim Miller capacitor run from the output to the second stage's gate, so the compensation is referred to ground.

The sizer (`python3 -m sizer`) writes `cells/kc_opamp.spice` by a sequence of geometric programs after P. Mandal and V. Visvanathan, "A new Approach for CMOS Op-Amp Synthesis" (sections 4 and 5). Gain, unity-gain frequency, slew, the second pole of both the amplify and the reset loop, the nulling zero and its pole, the integrated noise after CDS, the input range, the output swing and every saturation margin are posynomial constraints on the widths, lengths, Cc, Rz and the mirror ratios. Signomial headroom terms are condensed to monomials about the last point, and the objective is gate area in um2 plus supply current in uA. After each solve the sizer runs ngspice on the sized op-amp at tt, 3.0 V and 27 C, at output levels of 0.9, 1.7 and 2.5 V, and refits each device's k', (1 + lambda VDS) factor, lambda L, threshold, gm factor, saturation ratio and capacitances, and the flicker constants of the pair and the mirror. The exponents stay at their square-law values, so the refitted constants make the model exact at each point and the sequence stops at a point consistent with ngspice. It stops when the sizes move by less than 1 % and the node voltages by less than 5 mV, and gives up after 20 iterations.

The last iteration predicts 72.0 dB of worst-case gain and 17.0 MHz of unity-gain frequency, against 73.0 dB and 16.5 MHz from ngspice (10 iterations).

| Device | W / L (um) | Current (uA) | gm (uS) |
|---|---|---|---|
| M1, M2 pair | 12.37 / 1.0 | 4.6 | 48.9 |
| M3, M4 mirror | 1.41 / 2.70 | 4.6 | 21.1 |
| M5 tail | 1.10 / 0.71 | 9.2 | |
| M6 second stage | 3.37 / 0.67 | 37.4 | 211 |
| M7 load | 4.80 / 0.71 | 37.4 | |
| M8 bias diode | 1.21 / 0.71 | 10.0 | |
| Cc | 0.46 pF (17.4 um square) | | |
| Rz | 19.6 kOhm (rppd, 1 um by 75.5 um) | | |

Currents and gm are from the sizer's last ngspice run at 1.7 V out, tt, 3.0 V, 27 C.

## Power-up and limits

- VDDD must be up before VDDA passes 3.3 V. The level shifters protect their oxide with cascodes gated by VDDD, and with VDDD at 0 V those devices see all of VDDA.
- The benches power up both supplies together over 1 us. In the channel bench the largest gate-oxide voltage over the whole run, power-up included, is 3.04 V at ff_cold, on the sample switch's PMOS. A hold capacitor held at 0 V while VDDA is at 3.6 V would put the full 3.6 V across that PMOS, so the ADC should not clamp its hold to ground with VDDA above 3.3 V.
- Each block's shortest bench has not yet been run at the crossings of the ranges (slow and cold against bcs passives, fast and hot at 3.0 V against wcs passives). This stands in signoff/pending.
