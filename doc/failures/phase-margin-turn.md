# Phase margin read a whole turn off

## Symptom

With the compensation fault planted, the loop bench printed phase margins of 305 to 313 deg at every corner, so the fault passed as a very stable loop. An earlier run of the same fault had printed -47 to -55 deg.

## Cause

The benches' 1 MH DC path resonates with Cf near 225 Hz, where the loop gain's phase swings by 180 deg within a few points of the sweep. Unwrapping the phase from the low end could then gain or lose a whole turn before the crossing, depending on the shunt resistance used for the operating point.

## Fix

The margin is folded into -180 to 180 deg after the unwrapped phase is read at the crossing. A test puts a whole-turn swing at a resonance below the crossing, in both directions, and expects the same margin.
