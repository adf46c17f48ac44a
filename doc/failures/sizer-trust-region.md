# Trust region shut out every feasible point

## Symptom

With constants that moved from one iteration to the next, phase one reported the program infeasible and named a size bound (bound_upper_w1), although the same constraints were feasible with larger steps.

## Cause

Each program bounds every variable to within a factor of 1.6 of the last point. When the refitted constants move the feasible set further than that, the intersection is empty.

## Fix

On an infeasible result the sizer solves the same program once more without the trust region. Only if that fails too does it stop and report the specification infeasible, naming every constraint in the conflict.
