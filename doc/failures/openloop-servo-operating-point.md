# Open-loop bench lost its operating point with the resized op-amp

## Symptom

With the op-amp sized across the corners, `signoff sim signoff/kohl_column.toml openloop --schematic` stopped at tt, ss_hot, ff_cold and ff_hot with the servo holding the output at 0.02 to 0.72 V instead of the level. Only ss_cold gave a figure (76.36 dB).

## Cause

The bench takes `op` after each `alterparam` and `reset` with no nodeset on its servo. Newton, gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point with the output near ground, the case the sizer's own deck met before its AC run was checked. The earlier sizes happened to converge.

## Fix

The servo needs nodesets at each level (v(out) and v(filtered) at the level, the servo's and inp's node at vref), as the sizer's own deck has. A copy of the bench with those nodesets, one run per level, converged at every corner and level and read a worst gain of 72.09 dB (ss_hot, 2.52 V). The bench belongs to the benches, so the change is theirs to make.
