# Clamped shifter outputs sank to ground

## Symptom

A first level shifter stopped the low side of its cross-coupled pair with a diode-connected clamp, so that the outputs would swing from VDDA down to about 1 V. At DC the low output sank to 0.01 to 0.14 V, which put up to 3.5 V across the pull-up PMOS gates at VDDA 3.6 V.

## Cause

Once the latch has flipped, no current flows through the clamp, so nothing holds its drop and leakage pulls the low node towards ground.

## Fix

The latch's low side now goes through a PMOS clamp with its bulk on VDDA and an NMOS cascode gated by VDDD, with a weak keeper from VDDD, so it rests at 0.78 to 0.99 V. Buffers between VDDD and VDDA keep every pull-up gate above VDDD, and the outputs are driven from 0 V to VDDA through cascodes gated by VDDD. No device then sees more than 2.6 V in the shifter bench, at any corner or at VDDA 3.6 V. This relies on VDDD being up before VDDA passes 3.3 V.
