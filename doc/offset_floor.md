# Numerical floor of the offset figure

The channel uses digital CDS. With no pixel step, the reset sample and the signal sample are two reads of one output level, frozen when RST opened, so the op-amp's offset and the reset switch's charge and kT/C appear in both and cancel in their difference. The offset figure (reset sample minus signal sample) is therefore near zero at every mismatch sample, and what remains of it is mostly the simulator's error. Mismatch moves the reset level instead, which the offset bench prints as `reset_level_mv` and the `reset_level` row holds within the hold's input range.

The sign-off runs the offset bench at reltol 1e-4. Its floor was measured once, outside CI, by running the same 30 fixed-seed samples at a tenth of that tolerance and comparing sample by sample:

```
signoff sim signoff/kohl_column.toml offset --corner tt -j 8 --out build/offset_base
signoff sim signoff/kohl_column.toml offset --corner tt -j 8 --at tolerance=1e-5 --out build/offset_floor
```

The bench reads each sample in millivolts about 0.9 V, because `meas` keeps 7 digits, which is 0.1 uV of a 0.9 V sample.

| Figure (tt, 30 samples) | reltol 1e-4 | reltol 1e-5 |
|---|---|---|
| Offset sigma (uV) | 0.500 | 0.061 |
| Offset mean (uV) | -0.36 | -0.11 |
| Offset range (uV) | -1.49 to +0.68 | -0.23 to +0.01 |
| Reset level mean (mV) | -1.500 | -1.495 |
| Reset level sigma (mV) | 2.503 | 2.502 |

Between the two tolerances each sample's offset moves by 0.54 uV rms and 1.26 uV at most, and 8 of the 30 change sign. The offset figure at the sign-off's tolerance (0.50 uV sigma) is therefore the floor itself, and you should read it as "below 0.5 uV" against the 2 mV limit. The reset level moves by 5.5 uV rms between the tolerances, 0.2 % of its sigma, so it is resolved.

The sigmas are signoff's, over the 30 samples with n - 1. The runs were made on the channel with the drawn op-amp core extracted and the sample switch of one finger each (NMOS 1.25 um, PMOS 3.5 um), on 2026-12-25.
