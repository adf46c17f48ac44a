# Current rose when the op-amp was sized for three gains

## Symptom

The first sizing for gains 2, 4 and 8 at once converged with a supply current of 114.1 uA a column at tt, against 75 uA for the gain-4 op-amp, although the fixed 20 V/us slew target was gone. The tail took 35.8 uA and the second stage 68.3 uA.

## Cause

Two new constraints bind where none did before. The noise of gain 8 (65 uV after CDS) needs a larger Cc and gm1, so the tail current rises. The nulling zero and the plateau above it, both taken at gain 2 (feedback factor 0.32, 1.7 pF load), together ask gm6 of at least 2 beta gm1 (1 + CL/Cc), about twice the gain-4 figure. With a microamp priced as 1 um2 of gate, the program bought that gm6, and the mirror that the noise made long, with current rather than width, because the offset constraint ties the second stage's overdrive to the mirror's.

## Fix

The objective now prices a microamp as 4 um2 of gate, since every column pays the current and gate area is a small share of the core beside Cc and Rz. The same constraints then converge at 85.0 uA (tail 32.8 uA, second stage 42.2 uA) with 174 um2 of gate instead of 125 um2, and at 85.5 uA in the recorded run after the changes in sizer-moved-gbw-ceiling.md. Weights of 2 and 8 gave 94.9 uA with 147 um2 and 80.4 uA with 198 um2.

The noise aim was still 0.65 of each limit (65 uV at gain 8), a margin carried over from the gain-4 sizing, and the gain-8 noise then measured 68 uV at ss_hot against 100 uV. Aiming at 0.8 of each limit (320, 160 and 80 uV) leaves the gain-8 noise as the binding constraint and brings the current to 63.7 uA at tt (tail 22.0 uA, second stage 31.8 uA), below the gain-4 op-amp's 75 uA, with Cc at 0.96 pF instead of 1.44 pF (doc/sizer_run.txt, `make sizer-record`).
