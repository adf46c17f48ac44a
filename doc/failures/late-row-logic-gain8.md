# Late row-logic edge at gain 8

## Symptom

With the transfer gate falling 5 cycles (250 ns) before SHS opens, the window that holds at gains 2 and 4, the signal sample at gain 8 was 0.88 mV from its quiet value at tt and 1.32 mV at ss_hot, against 1 mV.

## Cause

At gain 8 Cf is a single 0.25 pF unit, so the feedback factor falls to about 0.105 and the loop is about 1.8 times slower than at gain 4. The kick that the edge couples onto the column has less time to settle out.

## Fix

The row logic must keep 6 cycles (300 ns) free of edges before SHS opens at gain 8. The settling bench takes the window from the setting. The gain-8 sweep over windows of 5 to 8 cycles at every corner (`signoff sim signoff/kohl_column.toml settle --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at gain=8 --at late_window=5,6,7,8`) gave these errors in mV:

| Window (cycles) | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 5 | 0.88 | 1.32 | 0.98 | 0.59 | 0.96 |
| 6 | 0.48 | 0.83 | 0.56 | 0.29 | 0.55 |
| 7 | 0.26 | 0.52 | 0.33 | 0.15 | 0.33 |
| 8 | 0.14 | 0.33 | 0.19 | 0.09 | 0.22 |
