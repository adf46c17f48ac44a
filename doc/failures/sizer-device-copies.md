# Device copies slowed the sizer's runs

## Symptom

With copies of every device placed in the sizer's deck, each driven by controlled sources from the device's own nodes, the ff_cold run took 5.7 to 7.8 s instead of 0.2 s.

## Cause

Newton failed on the whole deck at ff_cold and ngspice fell back to gmin stepping three times (op, AC and noise), now over 96 more PSP devices.

## Fix

The copies run in a second deck for each corner, on fixed sources at the op point's voltages, after the first deck is read. The second deck solves in about 0.25 s. Each unmoved copy must carry its device's current within 1 %, or the run stops.
