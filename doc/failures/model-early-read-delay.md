# Column delay does not bring the early read within 5 %

## Symptom

After the op-amp was resized, model_early_read missed at gain 4 (21.94 % at tt, full-scale row) with the model ahead of the transistors. The model was given a transport delay of its column (`delay_ns`) and a rising slew from the line through 20 % and 80 % of the step run's rise, with the delay where that line leaves the reset level. At tt (`signoff sim signoff/kohl_column.toml model --corner tt`, with `--at gain=8` and `--at gain=2`, on that trial model) the early read came to 18.79 % at gain 4 (row 6), 17.51 % at gain 8 (row 4, 0.45 to 2.5 % before) and 38.03 % at gain 2 (row 2). The settled samples did not move (cds_error_mv 0.111 at gain 4, 0.177 at gain 8).

## Cause

The lag is a large-signal effect, so one delay cannot fit every row. At gain 4 the transistors' rise at the read is 78 % of the output step for steps up to 1.0 V, where the model without a delay already agreed within 1.4 %, because the column's own 20 ns edge and 10 ns lag give the small-signal delay. Above that the rise at the read falls as the step grows (0.982, 0.931 and 0.884 V for steps of 1.20, 1.40 and 1.60 V), and in the step run the rate grows from about 8 V/us to 16.5 V/us as the output nears its level. The fitted 22.3 ns brings the full-scale row to 3.1 %, but it delays the small steps as well and puts them 12 to 13.5 % behind. At gain 8 the rise is nearly exponential, so the 20 % to 80 % rate (7.83 V/us) is well below the initial rate (12.9 V/us before), and the large rows fall behind.

## Fix

Not found yet. The trial model was not kept, because it made gain 8 miss as well, and model_early_read stays open in signoff/pending with the model as it was. A slew limit that depends on how far the output lies below its target, or a delay that applies only while the output slews, matches the shape of the transistors' rise better than a transport delay. This was the second attempt at the row, after the column lag of model-early-read-column-edge.md.
