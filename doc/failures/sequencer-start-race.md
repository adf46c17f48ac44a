# First row started one clock early in the channel bench

## Symptom

The channel bench read its samples inside the wrong windows. The signal samples came out near 0.9 V for every pixel step, and the fitted gain was -0.08.

## Cause

The bench raised start at the same instant as a rising clock edge. The sequencer took the earlier edge as the row boundary, so every phase ran 50 ns ahead of the bench's pixel steps and read times.

## Fix

start now rises 25 ns before the clock edge at 2 us that begins row 0, so the row boundary is the one the bench assumes.
