# Loop bench operating point with out at 2.5 V

## Symptom

With out held at 2.5 V, the loop bench at ss_cold and gain 2 stopped at its operating-point check with out at 3.31 V, above VDDA. Adding node sets for out's DC path and the hold moved the failure to gain 8 with out at vref, where vref itself read 0.84 V.

## Cause

gmin and source stepping both failed and ngspice kept a wrong point. The four level shifters in the held network are latches, and Newton could leave one of them between its states.

## Fix

The loop bench starts each shifter's latch on the side that its logic input sets, by .nodeset from the setting (the low side near 1 V, the high side at VDDA). Every corner and setting then converges at both output levels with no stepping warning (`signoff sim signoff/kohl_column.toml loop --corner tt,ss_hot,ss_cold,ff_cold,ff_hot --at gain=2,4,8`).
