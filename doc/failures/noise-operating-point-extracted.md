# Noise bench lost its operating point on the extracted core

## Symptom

With the drawn op-amp extracted into the channel rows, the noise bench stopped at ss_cold with "the output sits at 0.0298 V, more than 10 mV from vref". Newton, gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point near ground. The other four corners and the loop benches converged.

## Cause

The deck set nodesets on out and the summing node only. The hold sits on out through the closed sample switch, but Newton started it at 0 V, and with the sparse solver that the .noise run needs and the 1 TOhm shunts, the extracted core's extra nodes were enough to keep it from converging at ss_cold.

## Fix

The nodeset now starts the hold at vref too. Shunts of 10 GOhm (as the loop benches use) also converged, but their thermal noise power is 100 times that of the 1 TOhm shunts, and their effect on the figure was not measured, so the nodeset was taken instead. The output check in the deck, which caught this, stays.
