# Sizer servo ran the input to kilovolts

## Symptom

In the first sizing run the operating point at the 2.5 V output level came back with the output at 0.04 V and the non-inverting input at 2458 V. The gain there read -83 dB and the operating-point file had no unity-gain frequency.

## Cause

The DC servo that holds the output at each level was a linear source of gain 1000. At an iterate where the output did not respond in the first Newton steps, the servo drove the input far beyond the supply, and ngspice settled on a non-physical solution of the PMOS input device.

## Fix

The servo is bounded to 0.3 V either side of vref with a tanh. The sizer also rejects an operating point whose output misses its level by more than 10 mV, or that has no unity-gain crossing, and names the level.
