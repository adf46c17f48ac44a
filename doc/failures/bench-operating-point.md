# Benches started from a failed operating point

## Symptom

At ss_cold and ff_cold the channel bench read vref drifting by up to 142 mV across the rows, the supply rejection fell to 12.7 dB at ff_cold, and the loop_reset and noise benches found the output at 0.02 to 0.19 V instead of vref.

## Cause

Transient benches took an operating point at time zero with the supplies at 0 V and the full 10 uA bias already sunk, which has no solution. ngspice fell back to a transient operating point, which starts every capacitor at 0 V, so vref's 100 nF started empty. In the small-signal benches the hold and some shifter nodes float at DC behind off switches, and gmin and source stepping both failed.

## Fix

Transient benches skip the operating point (tran with uic), power up from a 1 us supply ramp with the bias current ramped alongside, and start vref's capacitor at 0.9 V by its initial condition. The .ac and .noise benches give every node a shunt to ground (rshunt) for the operating point, 1 TOhm in the noise bench and 10 GOhm in the two loop benches, start Newton from the loop at vref with .nodeset, and allow 300 DC iterations. With 1 TOhm alone, loop_reset at ss_cold still fell back to ngspice's transient operating point, and the loop bench with the planted compensation fault settled on an output of 0.05 V at ss_cold.
