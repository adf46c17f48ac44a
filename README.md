# Kohl-Column

Kohl-Column is the correlated-double-sampling column amplifier of a CMOS image sensor on IHP SG13G2. Each column has a switched-capacitor amplifier with a gain of 4 (Cs of 2 pF over Cf of 0.5 pF, both cap_cmim), whose output is sampled onto the column ADC's 1 pF hold capacitor once at the pixel's reset level and once at its signal level. The ADC subtracts the two samples, so the amplifier's offset and the reset switch's charge and kT/C noise cancel. The two-stage Miller op-amp on sg13_hv MOS is sized by the project's own sequential convex program, and a SystemVerilog sequencer makes the non-overlapping phases from a 20 MHz clock.

```
                VDDA 3.0 to 3.6 V                       VDDD 1.2 V
                    |                                       |
 pixel --5k--+--||--+------------+           clk --> kc_sequencer --> rst, smp
 column   2p |  Cs  |     Cf     |                          |
            ===     +----||------+               kc_level_shifter x2 (VDDD to VDDA)
             |      |            |                          |
            gnd     +--[S_rst]---+                 phi, phi_b of each switch
                    |            |
               inn -+  kc_opamp  +-- out --[S_smp]-- hold (ADC, 1 pF)
          vref ---- inp          |
          ibias (10 uA sunk) ----+
```

## Results

Every figure below comes from `signoff run signoff/kohl_column.toml` and `signoff run signoff/kc_opamp.toml` on 2026-12-25 at revision 7d92738, and both end in SIGNOFF PASS. The op-amp core is drawn and is simulated extracted from its layout in every row. The switches, level shifters and capacitor network are simulated from their schematics, with estimated wire loads and MIM bottom-plate parasitics. Each figure is the worst over the five corners unless the row names one. The full table per corner is in [doc/datasheet.md](doc/datasheet.md), and [signoff/pending](signoff/pending) is empty.

| Row | Limit | Worst figure | Where | Op-amp |
|---|---|---|---|---|
| Settling of a 1.6 V step to 1 mV | at most 1.5 us (stretch 1 us) | 0.467 us | ss_hot | extracted |
| Open-loop DC gain, 0.88 to 2.52 V out | at least 66 dB | 72.09 dB | ss_hot | extracted |
| Phase margin, CDS loop, 1 pF load | at least 55 deg | 99.4 deg | ff_hot | extracted |
| Phase margin, reset loop | at least 45 deg | 89.5 deg | ff_hot | extracted |
| Supply rejection at 1 MHz, pixel-referred, worse of component and sampled error | at least 25 dB | 42.0 dB | ff_hot | extracted |
| Noise after CDS, pixel-referred (estimate from .noise plus kT/C) | at most 200 uV | 134.1 uV | ff_hot | extracted |
| Output offset sigma, 30 fixed-seed mismatch samples | at most 2 mV | 0.0005 mV, the simulator's floor | tt | extracted |
| Analog supply power | at most 0.6 mW | 0.250 mW | tt | extracted |
| Channel CDS gain with sequencer, ripple and row logic | 3.96 to 4.04 at tt, 3.92 to 4.08 | 3.9985 at tt, 3.9985 worst | tt | extracted |
| Largest gate-oxide voltage in the channel | at most 3.3 V | 3.08 V | ff_cold | extracted |
| Signal sample with a row-logic edge 250 ns before SHS opens | within 1 mV | 0.24 mV | ss_hot | extracted |
| Sample-switch pedestal at 0.9 and 2.5 V | within 0.5 mV | 0.28 mV | ff_hot | extracted |
| Reset level, mean and 3 sigma of 30 mismatch samples | within 10 mV of vref | -9.01 mV | tt | extracted |
| Level shifter delay, and at ss, -20 C, VDDA 3.6 V | at most 10 ns | 4.70 ns, 4.06 ns | ss_hot, ss_cold at 3.6 V | not used |
| Op-amp core: KLayout DRC errors, LVS | 0, match | 0, match | drawn core | drawn |
| Op-amp core: extracted inn-to-out capacitance | at most 1 fF | 0 fF | drawn core | drawn |
| Op-amp core: LU.b and wide-line spacing, the project's own script | 0 of each | 0 | drawn core | drawn |
| Real-number model against the channel's held samples over nine steps, quiet supply | at most 2 mV | 0.145 mV | ff_cold | extracted (channel), model |
| CDS gain of the real-number model, from its characterisation | 3.92 to 4.08 | 3.9980 | ss_hot | model |
| Sequencer testbench around the model: failed checks, and outputs unknown after reset (reset test without the model) | 0, 0 | 0 of 7375, 0 | tt | model |
| Sequencer in the stock OpenROAD flow: route violations | 0 | 0 | routed block | not used |
| Sequencer setup and hold slack, slow and fast Liberty, 5 % derate | at least 0 | 38.91 and 0.338 ns slow, 39.43 and 0.110 ns fast | routed block | not used |

The real-number model ([doc/model.md](doc/model.md)) is characterised at each corner from block runs with the extracted op-amp core, so a model figure follows the layout too. Its linearity over 256 steps at every corner is recorded in [doc/linearity.md](doc/linearity.md), and the sequencer's flow in [doc/flow.md](doc/flow.md). The shortest bench of each block was also run once at the crossings of the ranges, and met every row there ([doc/crossings.md](doc/crossings.md)).

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys with read_slang, OpenROAD with the OpenROAD-flow-scripts flow folder in `$FLOW_HOME`, KLayout's Python module in `$PYTHON_EXE` (for the layout script), Python 3.11 with numpy, scipy and klayout, and the sign-off command `signoff`, which judges every figure and runs the kit's KLayout DRC and Magic and netgen LVS. The project writes no checks of its own for what `signoff` checks, except the two layout rules (LU.b and the spacing beside wide lines) that the specification asks it to measure with its own script as well.

Size the op-amp and run the whole channel with its sequencer at tt:

```
make channel
```

This runs the sizer, which prints its predicted gain and unity-gain frequency against ngspice at every iteration, compiles the sequencer for d_cosim, runs its stock OpenROAD flow, draws the op-amp core (build/layout/kc_opamp.gds), and runs the channel bench. It prints the CDS gain, its intercept (`offset_mv`), the largest fit residual (`inl_mv`) and the largest gate-oxide voltage. `make size` writes the sized netlist to `cells/kc_opamp.spice`, and `make sizer-record` reruns the sizer and keeps its whole output in doc/sizer_run.txt. `make flow` takes the sequencer through the stock OpenROAD flow into build/flow in about a minute, on two cores, and prints the router's violations and the worst setup and hold slack at the slow and fast Liberty corners ([doc/flow.md](doc/flow.md)). `make crossings` runs each block's shortest bench at the crossings of the ranges and records them in doc/crossings.md, `make linearity` records the model's linearity at every corner in doc/linearity.md, and `make plots` and `make layout-png` renew the datasheet's pictures.

Run the tests and the sign-off:

```
make check
```

This installs the Python packages that the project imports, runs pytest, runs `signoff run` on each configuration in `signoff/` (the channel, `kohl_column.toml`, and the drawn op-amp core, `kc_opamp.toml`) and prints `signoff/pending`. CI calls it through `.ci/run`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each block, and the parent `kc_channel` |
| `sizer/` | The sequential convex program that writes `cells/kc_opamp.spice` |
| `layout/` | The KLayout script that draws the op-amp core from `cells/kc_opamp.spice` |
| `rtl/` | The row sequencer |
| `flow/` | The sequencer's ORFS configuration, constraints and timing script |
| `benches/` | ngspice decks, one for each figure, and their fixtures |
| `measure/` | Post-processing of the benches' raw results, and the project's own layout rule script |
| `signoff/` | The sign-off configurations of the channel and the op-amp core, the copies of the locked limits, and the pending list |
| `doc/` | Datasheet, design review, and a note for each design failure met |
| `model/` | The channel's real-number model, its characteriser, its ramp testbench and the decks of its block runs |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
