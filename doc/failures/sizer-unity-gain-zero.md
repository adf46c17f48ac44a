# Nulling zero stood in for gm1

## Symptom

With the unity-gain constraint written on the open-loop crossing that includes the nulling zero, the gain-bandwidth target of 34 MHz converged to nearly the same sizes as the target of 17 MHz. Rz had risen to 31 kOhm while gm1/Cc stayed near 20 MHz.

## Cause

Above the zero the open-loop gain levels off near gm1 Rz. Where gm1 Rz is near one, a larger Rz lifts the open-loop crossing far above gm1/Cc at almost no cost, so the program met the crossing target with Rz instead of gm1. The closed loop does not get faster that way, because the plateau cap holds beta gm1 Rz to 0.5.

## Fix

The program holds gm1/(2 pi Cc) to the gain-bandwidth target at every corner, and the open-loop crossing to the same target at every corner and output level. The sizer's final check reads both from ngspice.
