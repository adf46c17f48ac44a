# Sequencer lost its schedule in d_cosim

## Symptom

In the first d_cosim run smp fell at cycle 38 instead of 43, and later rows lasted 88 or 89 cycles.

## Cause

The adc_bridge on the clock had a band between in_low (0.4 V) and in_high (0.8 V). A time step that landed on the clock's ramp gave the sequencer 0, then X, then 1, which Verilog counts as two rising edges.

## Fix

Both thresholds of every adc_bridge are set to half of VDDD, so the clock crosses in one step.
