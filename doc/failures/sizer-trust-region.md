# Trust region shut out every feasible point

## Symptom

With constants that moved from one iteration to the next, phase one reported the program infeasible and named a size bound (bound_upper_w1), although the same constraints were feasible with larger steps.

## Cause

Each program bounds every variable to within a factor of the last point. When the refitted constants move the feasible set further than that, the intersection is empty.

## Fix

The first fix solved the same program once more without the trust region. That unbounded step is the kind that reversed before, so it let a moved target cycle. The sizer now first checks the program over the whole size box, and stops with the specification named infeasible only if that fails too. Otherwise it takes the point inside the region whose largest violation is least (the bounds held exactly) and grows the region one step for the next iteration. An iteration that ends on such a point never counts as converged.
