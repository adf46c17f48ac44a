# Noise constraint under-counted the thermal noise

## Symptom

The sizer's noise constraint modelled 130 uV after CDS while the noise bench read 148.5 uV at ff_hot for the same op-amp.

## Cause

The thermal term used the long-channel factor of 2/3 in 16 kT/(3 gm1) (1 + gm3/gm1). The input-referred white noise of the kit's hv devices, read from the sizer's own .noise run at the operating point, is 1.36 to 1.43 times that at every corner.

## Fix

The sizer reads the input-referred density at 100 Hz, 1 kHz and 1 MHz in the same .noise run as the flicker constants, takes the flicker part of fitted slope off the 1 MHz point, and refits the thermal factor at each corner. The noise constraint is written at each corner's own temperature.
