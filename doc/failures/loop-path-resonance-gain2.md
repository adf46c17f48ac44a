# Phase margin of 40 deg at gain 2 from the bench's DC path

## Symptom

At gain 2 the loop bench (`signoff sim signoff/kohl_column.toml loop --corner tt --at gain=2,4,8`) printed a phase margin of 40.0 deg at tt, with |T| crossing 1 at 157 Hz, while gains 4 and 8 read 103 and 99 deg near 4.5 and 2.3 MHz.

## Cause

The bench's 1 MH DC path across the open reset switch is in parallel with Cf. At gain 2 Cf is 1 pF, so the pair resonates at 159 Hz, where the feedback path opens and |T| dips through 1. The dip was shallower with the 0.5 pF Cf of gain 4 and never reached 1. The crossing is the bench's, not the circuit's.

## Fix

The DC path is 1e10 H, which resonates with Cf at 1.6 Hz (gain 2) to 3.2 Hz (gain 8), below the sweep's 10 Hz start. The margin at gain 2 then reads 101.7 deg at 8.0 MHz at tt (`signoff sim signoff/kohl_column.toml loop --corner tt --at gain=2`).
