# Noise bench operating point at gain 8, ss_cold

## Symptom

At ss_cold and gain 8 the noise bench stopped at its operating-point check with out at 0.03 V and vref read as 0.80 V. Gains 2 and 4 converged at the same corner.

## Cause

gmin and source stepping failed, and Newton left one of the held network's level-shifter latches between its states, as in the loop bench with out at 2.5 V.

## Fix

The noise bench starts each shifter's latch on the side that its logic input sets, by .nodeset from the setting. Every corner then converges at gains 2, 4 and 8 (`signoff sim signoff/kohl_column.toml noise --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at gain=2,4,8`), with 135.97 uV at gain 4 and ff_hot.
