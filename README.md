# Kohl-Column

Kohl-Column is the correlated-double-sampling column amplifier of a CMOS image sensor on IHP SG13G2. Each column has a switched-capacitor amplifier with a gain of 2, 4 or 8, chosen per frame (Cs of 2 pF over Cf of 1, 0.5 or 0.25 pF, all in 0.25 pF cap_cmim units), whose output is sampled onto the column ADC's 1 pF hold capacitor once at the pixel's reset level and once at its signal level. The ADC subtracts the two samples, so the amplifier's offset and the reset switch's charge and kT/C noise cancel. The two-stage Miller op-amp on sg13_hv MOS is sized by the project's own sequential convex program, and a SystemVerilog sequencer makes the non-overlapping phases from a 20 MHz clock and switches the feedback units between rows. Gain 4 is the specification's setting; gains 2 and 8 are the project's own.

```
                VDDA 3.0 to 3.6 V                           VDDD 1.2 V
                    |                                           |
 pixel --5k--+--||--+-----------------+    clk, start, gain --> kc_sequencer
 column   2p |  Cs  |   Cf0, 1 unit   |                         |
            === 8 u +-------||--------+       rst, smp, en_cf1, en_cf2
             |      +--||--[gain sw]--+ Cf1, 1 unit             |
            gnd     +--||--[gain sw]--+ Cf2, 2 units   kc_level_shifter x4
                    +-----[S_rst]-----+                (VDDD to VDDA)
                    |                 |
               inn -+    kc_opamp     +-- out --[S_smp]-- hold (ADC, 1 pF)
          vref ---- inp               |
          ibias (10 uA sunk) ---------+-- kc_standby_clamp on out and inn
```

## Results

Every figure below comes from the CI run of `signoff run signoff/kohl_column.toml` and `signoff run signoff/kc_opamp.toml` at revision ebe3669 on 2026-12-25, which end in SIGNOFF OPEN (the channel, with the open items of signoff/pending) and SIGNOFF PASS (the op-amp core). Only SIGNOFF PASS is signed off. The op-amp core is drawn and is simulated extracted from its layout in every row. The switches, level shifters, standby clamp and capacitor network are simulated from their schematics, with estimated wire loads and MIM bottom-plate parasitics and no coupling between nodes. Each figure is the worst over the five corners unless the row names one. The full table per setting and corner is in [doc/datasheet.md](doc/datasheet.md). Open items are listed in [signoff/pending](signoff/pending), which CI prints.

| Row | Limit | Gain | Worst | Where | From |
|---|---|---|---|---|---|
| Settling of the 1.6 V output step to 1 mV | at most 1.5 us | 4 | 0.390 us | ss_hot | extracted |
| Settling of the 1.6 V output step to 1 mV | at most 1.5 us | 2 | 0.387 us | ss_hot | extracted |
| Settling of the 1.6 V output step to 1 mV | at most 1.5 us | 8 | 0.783 us | ss_hot | extracted |
| Open-loop DC gain, 0.88 to 2.52 V out | at least 66 dB | all | 72.12 dB | ff_hot | extracted |
| Phase margin, CDS loop, out at 0.9 and 2.5 V | at least 55 deg | 4 | 99.6 deg | ff_hot | extracted |
| Phase margin, CDS loop, out at 0.9 and 2.5 V | at least 55 deg | 2 | 98.4 deg | ff_hot | extracted |
| Phase margin, CDS loop, out at 0.9 and 2.5 V | at least 55 deg | 8 | 96.9 deg | ff_hot | extracted |
| Phase margin, reset loop | at least 45 deg | all | 90.8 deg | ff_hot | extracted |
| Supply rejection at 1 MHz, pixel-referred | at least 25 dB | 4 | 38.7 dB | ff_hot | extracted |
| Supply rejection at 1 MHz, pixel-referred | at least 25 dB | 2 | 39.5 dB | ff_hot | extracted |
| Noise after CDS, pixel-referred (.noise estimate plus kT/C) | at most 200, 400 (gain 2), 100 uV (gain 8) | 4 | 126.4 uV | ff_hot | extracted |
| Noise after CDS, pixel-referred (.noise estimate plus kT/C) | at most 200, 400 (gain 2), 100 uV (gain 8) | 2 | 204.4 uV | ff_hot | extracted |
| Noise after CDS, pixel-referred (.noise estimate plus kT/C) | at most 200, 400 (gain 2), 100 uV (gain 8) | 8 | 82.8 uV | ff_hot | extracted |
| Channel CDS gain with sequencer, ripple and row logic, every corner | within 2 % | 4 | 3.9985 | ss_hot | extracted |
| Channel CDS gain with sequencer, ripple and row logic, every corner | within 2 % | 2 | 1.9995 | ff_cold | extracted |
| Channel CDS gain with sequencer, ripple and row logic, every corner | within 2 % | 8 | 7.9866 | ff_hot | extracted |
| Signal sample with a row-logic edge before SHS opens (5, 5 and 6 cycles) | within 1 mV | 4 | 0.250 mV | ss_hot | extracted |
| Signal sample with a row-logic edge before SHS opens (5, 5 and 6 cycles) | within 1 mV | 2 | 0.028 mV | ss_hot | extracted |
| Signal sample with a row-logic edge before SHS opens (5, 5 and 6 cycles) | within 1 mV | 8 | 0.827 mV | ss_hot | extracted |
| Largest gate-oxide voltage in the channel run, hold charged at power-up, pixel within full scale | at most 3.3 V | all | 3.14 V | ff_cold | extracted |
| Largest gate-oxide voltage with the bias absent, VDDA 3.6 V | at most 3.3 V | 4 | 3.07 V | ff_cold | extracted |
| Sample-switch pedestal at the dark and bright levels | within 0.5 mV | 4 | 0.455 mV | ff_hot | extracted |
| Level shifter delay | at most 10 ns | all | 4.70 ns | ss_hot | schematic |
| Model against the channel's held samples, quiet supply | at most 2 mV | 4 | 0.176 mV | ff_cold | model and extracted |
| CDS result of the model against the channel | at most 0.5 mV | 4 | 0.152 mV | ff_cold | model and extracted |
| Early read in SHS, model against channel | at most 5 % of the step | 4 | 27.85 %, missed | ss_cold | model and extracted |
| CDS gain of the model | 3.92 to 4.08 | 4 | 3.9974 | ss_hot | model |
| Output offset sigma, 30 fixed-seed mismatch samples | at most 2 mV | 4 | 0.75 uV, the simulator's floor | tt | extracted |
| Reset level, mean and 3 sigma of 30 mismatch samples | within 10 mV of vref | 4 | -9.47 mV | tt | extracted |
| Column gain spread, sigma of 30 mismatch samples at full scale | at most 0.1, 0.1, 0.15 % | 2, 4, 8 | 0.052, 0.068, 0.091 % | tt | extracted |
| Analog supply power | at most 0.6 mW | 4 | 0.213 mW (64.5 uA a column) | tt | extracted |
| Channel CDS gain at tt | within 1 % | 2, 4, 8 | 1.9996, 3.9989, 7.9877 | tt | extracted |
| Sequencer testbench around the model: failed checks, and outputs unknown after reset | 0, 0 | all | 0 of 14200, 0 | tt | model |
| Sequencer in the stock OpenROAD flow: route violations, setup and hold slack with 5 % derate | 0, at least 0 | | 0; 38.63 and 0.365 ns slow, 39.34 and 0.117 ns fast | routed block | |
| Op-amp core: KLayout DRC errors, LVS, extracted inn-to-out capacitance | 0, match, at most 1 fF | | 0, match, 0.026 fF | drawn core | drawn |
| Op-amp core: LU.b and wide-line spacing, the project's own script | 0 of each | | 0 | drawn core | drawn |

The model's rows at gains 2 and 8 do not fit CI's 30 minutes and are recorded by `make recorded` in [doc/recorded.md](doc/recorded.md), failures too. There the early read at gain 2 misses its 5 % limit (35.6 to 47.7 %), and it stands in signoff/pending. The real-number model ([doc/model.md](doc/model.md)) is characterised at each corner from block runs with the extracted op-amp core, so a model figure follows the layout too. Its linearity over 256 steps at every corner is recorded in [doc/linearity.md](doc/linearity.md), the systematic error budget in [doc/budget.md](doc/budget.md), and the sequencer's flow in [doc/flow.md](doc/flow.md). The shortest bench of each block was also run at the crossings of the ranges, and met every row there ([doc/crossings.md](doc/crossings.md)).

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD-flow-scripts flow folder in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE` (for the layout script), Python 3.11 with numpy, scipy, matplotlib, pytest and klayout (requirements.txt), and the sign-off command `signoff`, which judges every figure and runs the kit's KLayout DRC and Magic and netgen LVS. The project writes no checks of its own for what `signoff` checks, except the two layout rules (LU.b and the spacing beside wide lines) that the specification asks it to measure with its own script as well.

Size the op-amp and run the whole channel with its sequencer at tt:

```
make channel
```

This runs the sizer, which prints its predicted gain and unity-gain frequency against ngspice at every iteration, compiles the sequencer for d_cosim, runs its stock OpenROAD flow, draws the op-amp core (build/layout/kc_opamp.gds), and runs the channel bench. It steps the gain code through 4, 8, 2 and 4 and prints each setting's CDS gain (`gain`, `gain_8`, `gain_2`), its intercept, the largest fit residual and the largest gate-oxide voltage. `make size` writes the sized netlist to `cells/kc_opamp.spice`, and `make sizer-record` reruns the sizer and keeps its whole output in doc/sizer_run.txt. `make flow` takes the sequencer through the stock OpenROAD flow into build/flow in about a minute, on two cores, and prints the router's violations and the worst setup and hold slack at the slow and fast Liberty corners ([doc/flow.md](doc/flow.md)). `make crossings` runs each block's shortest bench at the crossings of the ranges and records them in doc/crossings.md. `make recorded` runs the rows that do not fit in CI (the model at gains 2 and 8) at every corner and records them in doc/recorded.md. `make linearity` records the model's linearity at every corner in doc/linearity.md, `make budget` writes the systematic error budget from every corner's parameter file into doc/budget.md, and `make plots` and `make layout-png` renew the datasheet's pictures.

Run the tests and the sign-off:

```
make check
```

This installs the Python packages that the project imports (CI installs them into a fresh virtual environment first), runs pytest, runs `signoff run` on each configuration in `signoff/` (the channel, `kohl_column.toml`, and the drawn op-amp core, `kc_opamp.toml`) and prints `signoff/pending`. CI calls it through `.ci/run`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each block (op-amp, reset, sample and gain switches, level shifter, standby clamp), and the parent `kc_channel` |
| `sizer/` | The sequential convex program that writes `cells/kc_opamp.spice` |
| `layout/` | The KLayout script that draws the op-amp core from `cells/kc_opamp.spice` |
| `rtl/` | The row sequencer |
| `flow/` | The sequencer's ORFS configuration, constraints and timing script |
| `benches/` | ngspice decks, one for each figure, their fixtures, and the configurations and script of the runs recorded outside CI |
| `measure/` | Post-processing of the benches' raw results, and the project's own layout rule script |
| `signoff/` | The sign-off configurations of the channel and the op-amp core, the copies of the locked limits, and the pending list |
| `doc/` | Datasheet, design review, and a note for each design failure met |
| `model/` | The channel's real-number model, its characteriser, its ramp testbench and the decks of its block runs |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
