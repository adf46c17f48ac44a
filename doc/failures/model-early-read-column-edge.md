# Model early in SHS ahead of the transistors

## Symptom

The first model runs with the early read gave 4.65 % at gain 4 and 5.17 % at gain 8 at tt against the 5 % of the model_early_read rows. The model's held sample at cycle 59 was ahead of the transistors' in every row (for example 0.2611 V against 0.2404 V of a 0.3997 V output step at gain 8), while the settled samples agreed within 0.15 mV.

## Cause

The model's ramp testbench drove its column input with the pixel source's 20 ns edge. In the transistor ramp the pixel drives the column line through 5 kOhm into 2 pF, so the column, and the output with it, starts about 10 ns later. The characterised time constants fit the tail of the settling and carry no such delay.

## Fix

The model's ramp testbench (model/kc_model_ramp.sv) passes the column through a first-order lag of 10 ns, the 5 kOhm and 2 pF of the bench's pixel. Cs adds little to that load during the edge, because the summing node follows the column while the loop is five to eight times slower. Recomputed against the same transistor runs, the early read came to 0.90 % at gain 4 and 0.65 % at gain 8. A lag of 20 ns (with the whole Cs as load) would have given 6.5 % and 5.6 %, so the rows do test the settling's timing.
