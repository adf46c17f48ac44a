# Model was not exact at the point it was fitted at

## Symptom

After a step of 1 % the predicted gain at 2.52 V sat 0.2 dB from ngspice at every iteration, in the same direction, and the sizer crept towards its fixed point by steps of 1 to 2 %.

## Cause

The second stage's current was taken from M7 at the middle output level for every level. At 2.52 V, M7's smaller drain-source voltage lowers the current by a few percent, so gm6, gds6 and gds7 at that level were fitted at one current and evaluated at another. At 85 C, M6 also carries 0.06 % less than M7, the difference going to junction leakage, which showed in the hand-worked constraint tests.

## Fix

The second stage's current has a ratio for each output level, and each pair, mirror and second-stage device has its own share of its branch current, so every monomial equals ngspice at the fit point.
