# Reset time constant fitted on the slew recovery

## Symptom

The model bench stopped at ff_cold and ff_hot with "v(out) in RST leaves the 2 mV band again, so no single time constant fits". At tt, ss_hot and ss_cold it ran, and reported a reset time constant of 7.6 to 7.9 ns.

## Cause

When RST closes on a bright output, the output first drops by charge sharing with Cs, is lifted again by the column's recovery, slews down, undershoots the reset level by 4 to 8 mV and only then settles with the reset loop's own time constant. The fit ran from the last exit above 100 mV to the first entry below 2 mV, which is the end of the slew. At the fast corners the undershoot took the output out of that band again, and at the other corners the fit timed the slew recovery instead of the tail.

## Fix

The fit now takes the last tail of one sign, from its peak or from 100 mV, whichever is later, down to a 20 uV floor, and it needs at least two time constants of decay. The reset time constant is now 18.2 to 23.1 ns over the corners. The amplify-phase time constant, whose tail has no undershoot, moved by less than 0.2 %.
