# Supply rejection read with the sample switch held closed

## Symptom

The psrr bench printed 47.2 to 49.2 dB over the corners, while the design review (R15) estimated about 34 dB from the samples themselves.

## Cause

The bench held SHS closed for 300 cycles and took the 1 MHz component of the hold. The sample switch never opened, so the supply's coupling into a held sample (through the PMOS wells and gates on VDDA) was never seen, and the single component averaged away the error that a ripple edge leaves in the samples it lands beside.

## Fix

The bench keeps the component from the held record and adds eight real rows of 5.125 us at the dark and the bright level, so the ripple walks 125 ns a row through eight phases. Each row's CDS result is compared with a quiet row of its level and referred to the pixel by the quiet rows' own gain, and psrr_db is the worse of the two figures. On the first sample switch the sampled figure was 38.8 dB at tt against 48.2 dB for the component. On the resized switch the sampled figure rose to 43.3 dB at tt, and it is still the lower one at every corner, 42.2 dB at worst (ff_cold) against 47.2 dB for the component.
