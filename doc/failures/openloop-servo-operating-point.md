# Open-loop bench lost its operating point with the resized op-amp

## Symptom

With the op-amp sized across the corners, `signoff sim signoff/kohl_column.toml openloop --schematic` stopped at tt, ss_hot, ff_cold and ff_hot with the servo holding the output at 0.02 to 0.72 V instead of the level. Only ss_cold gave a figure (76.36 dB).

## Cause

The bench takes `op` after each `alterparam` and `reset` with no nodeset on its servo. Newton, gmin stepping and source stepping all failed, and ngspice fell back to a transient operating point with the output near ground, the case the sizer's own deck met before its AC run was checked. The earlier sizes happened to converge.

## Fix

The bench now carries `.nodeset v(out)={level} v(filtered)={level} v(servo)=0.9 v(inp)=0.9`, which `reset` evaluates again at each level, as the sizer's own deck does. With it the bench converges at every corner and level, on the schematic and on the extracted core, and reads a worst gain of 72.09 dB (ss_hot, 2.52 V), the figure that the sizer's last run predicted.
