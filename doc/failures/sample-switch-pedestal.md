# Pedestal of the sample switch at the bright level

## Symptom

The pedestal bench, on the first sample switch (NMOS 4 um and PMOS 8 um, two fingers each, half-size dummies), held the bright sample 1.55 to 2.22 mV above the settled 2.5 V output and the dark sample 0.02 to 0.72 mV below the settled 0.9 V output over the five corners. The CDS result was off by up to 2.5 mV at ff_hot. The settle bench never saw it, because its reference run stops before SHS opens.

## Cause

The half-size dummies take back half of each channel's charge, but the hold does not get exactly half. Without dummies the same switch put +10.8 mV on the hold at the bright level and -4.4 mV at the dark level (tt), so a few percent of split left over is already 1.6 mV. The residue grows with the channel charge, and it moved with the finger count: the same total width in one finger instead of two shifted it by -0.5 mV at both levels. The next row's RST, which swings the output by 1.6 V beside the open switch, moved the held bright sample by 1 uV or less.

## Fix

The switch is now NMOS 1.25 um and PMOS 3.5 um, one finger each, with dummies of exactly half. The pedestal lies between -0.19 and +0.23 mV at the five corners and at both crossing corners. The on-resistance rises to at most 3.4 kOhm (1.9 V, ss_hot), a 4 ns pole with the hold, and settling is unchanged at 0.555 us (ss_hot).
