# Settling reference read after the switch opened

## Symptom

The settle bench reported the step as never settling (1.59 us, the whole window), at every corner.

## Cause

The quiet reference run kept the pixel step for one row only, so the column recovered while SHS was still closed, and its final value was later taken after the sample switch had opened, with the switch's opening step on it.

## Fix

The reference run stretches the row so the pixel step lasts, and stops before SHS opens. Its final value is the mean over the last 0.5 us with the switch closed.
