# Moved gain-bandwidth stopped at the current ceiling

## Symptom

With the three gain settings in the program, the sizer test that moves the gain-bandwidth target to 34 MHz failed twice. First the sizer called the specification infeasible at iteration 3, naming offset_low@ss_hot with current@tt among the conflicting constraints. With a higher ceiling it then ran 20 iterations without converging, although the sizes stopped moving, because one check kept missing: the finite-gain error of gain 8 at ff_hot, 0.250 % against 0.25 %.

## Cause

At 34 MHz the noise of gain 8 holds Cc near 1.5 pF, so gm1 and the tail current double, and M5 and M7 need about 152 uA at tt, above the 140 uA ceiling. The finite-gain constraint was the only one written at its checked limit rather than aimed beyond it, so its converged point sat on the check's edge.

## Fix

The ceiling is 170 uA, which with the 10 uA bias stays inside the power row's 0.6 mW at 3.3 V. The finite-gain error is aimed 1 % inside its limit, as the gain-bandwidth and settling targets are. Both moved-target tests converge again.
