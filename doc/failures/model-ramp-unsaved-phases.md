# Model ramp stopped for phases it did not save

## Symptom

The model bench ended at tt with "the sequencer moved no phase output, smp peaks at -1 V and rst falls to 9 V", although the sequencer had loaded and run every row (`signoff sim signoff/kohl_column.toml model --corner tt`, at the revision that added the gain code).

## Cause

The ramp deck (model/decks/ramp.sp) checks that rst and smp move, because a d_cosim model that fails to load runs on with no events. Its `save` line kept only v(hold) and v(steps), so the two measures found no vector, kept their starting values and tripped the check.

## Fix

The deck saves v(rst), v(smp), v(en_cf1) and v(en_cf2) as well, and it now also stops when the feedback enables do not hold the setting that the run asks for.
