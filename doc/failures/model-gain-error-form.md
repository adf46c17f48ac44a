# Model gain error taken at the final level

## Symptom

With its first settling equation, the model stood up to 0.55 mV above the extracted channel in the middle of the nine-step ramp at ss_hot (the 0.25 V step), while it met the channel within 0.01 mV at both ends. The ideal gain that the characteriser took out of the step run came out at 4.0023, above the capacitor ratio. This was seen by running the model in Icarus and the channel ramp deck on the ss_hot netlists outside signoff, before the model bench was entered.

## Cause

The model divided the ideal output rise by 1 + 1/T, with T the loop gain at the final level. The op-amp's input error grows by dv/A along the swing, so the error charge on the summing node is the integral of 1/T from the reset level to the final level. At ss_hot the open-loop gain falls from 79.0 dB at 1.7 V to 72.1 dB at 2.52 V, so taking T at the final level put 2.0 mV of gain error at the bright end where the integral gives 1.15 mV. The ideal gain, calibrated on the bright step, absorbed the difference and carried it into the middle of the range.

## Fix

The model now settles to the level V at which (V - V0) plus the integral of dv/T(v) from V0 to V equals the ideal gain times the column's fall, with T piecewise linear through the three characterised levels. The characteriser takes the ideal gain out of the step run by the same equation, and it now comes out at 4.0003 at ss_hot. The largest difference from the channel at ss_hot fell to 0.094 mV.
