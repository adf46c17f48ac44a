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

Every figure below comes from `signoff run signoff/kohl_column.toml` on 2026-12-25, on the schematic with estimated wire loads and MIM bottom-plate parasitics (no layout is drawn yet). Each is the worst over the five corners unless the row names one. The full table per corner is in [doc/datasheet.md](doc/datasheet.md).

| Row | Limit | Worst figure | Where |
|---|---|---|---|
| Settling of a 1.6 V step to 1 mV | at most 1.5 us (stretch 1 us) | 0.554 us | ss_hot |
| Open-loop DC gain | at least 66 dB | 69.1 dB | ss_hot |
| Phase margin, CDS loop, 1 pF load | at least 55 deg | 93.6 deg | ff_hot |
| Phase margin, reset loop | at least 45 deg | 77.4 deg | ff_hot |
| Supply rejection at 1 MHz, pixel-referred | at least 25 dB | 47.2 dB | ff_cold |
| Noise after CDS, pixel-referred (estimate from .noise plus kT/C) | at most 200 uV | 148.5 uV | ff_hot |
| Output offset sigma, 30 fixed-seed mismatch samples | at most 2 mV | 0.0028 mV | tt |
| Analog supply power | at most 0.6 mW | 0.189 mW | tt |
| Channel CDS gain with sequencer, ripple and row logic | 3.96 to 4.04 at tt, 3.92 to 4.08 | 4.0031 at tt, 4.0048 worst | tt, ff_hot |
| Largest gate-oxide voltage in the channel | at most 3.3 V | 3.04 V | ff_cold |
| Signal sample with a row-logic edge 250 ns before SHS opens | within 1 mV | 0.38 mV | ss_hot |
| Sequencer outputs unknown after reset, in Icarus | 0 | 0 | one run |
| Level shifter delay, and at ss, -20 C, VDDA 3.6 V | at most 10 ns | 4.78 ns, 4.14 ns | ss_hot, ss_cold at 3.6 V |

The real-number model, the sequencer's self-checking bench around it, the stock OpenROAD flow and the layout are not built yet. They stand in [signoff/pending](signoff/pending), which CI prints, and the model and flow rows fail as not measured until then.

## Use

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Yosys with read_slang, Python 3.11 with numpy and scipy, and the sign-off command `signoff`, which judges every figure. The project writes no checks of its own for what `signoff` checks.

Size the op-amp and run the whole channel with its sequencer at tt:

```
make channel
```

This runs the sizer, which prints its predicted gain and unity-gain frequency against ngspice at every iteration, compiles the sequencer for d_cosim, and runs the channel bench. It prints the CDS gain, its intercept (`offset_mv`), the largest fit residual (`inl_mv`) and the largest gate-oxide voltage. `make size` writes the sized netlist to `cells/kc_opamp.spice`.

Run the tests and the sign-off:

```
make check
```

This installs the Python packages that the project imports, runs pytest, runs `signoff run signoff/kohl_column.toml` and prints `signoff/pending`. CI calls it through `.ci/run`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the pending list.

## Layout of the project

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit for each block, and the parent `kc_channel` |
| `sizer/` | The sequential convex program that writes `cells/kc_opamp.spice` |
| `rtl/` | The row sequencer |
| `benches/` | ngspice decks, one for each figure, and their fixtures |
| `measure/` | Post-processing of the benches' raw results |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and the pending list |
| `doc/` | Datasheet, design review, and a note for each design failure met |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
