# Sizer cycled at a moved target

## Symptom

With the gain-bandwidth target moved to 34 MHz, or the gain target to 78 dB, the sizer reached the 20-iteration cap. Once every corner was in the program, the gain target of 78 dB went on to alternate between two points a few percent apart (the bias group's widths against its length) with the trust region halving at every reversal, and at the end between two points one 5 nm grid step apart in lb.

## Cause

Three causes, each enough on its own to keep the sequence from settling.

- The constants were refitted while the exponents stayed at square law. At the operating points reached, ngspice's gain moved with W3 and L6 three to seven times more than the model, and the unity-gain frequency moved with Rz as much as with gm1, which the model did not see at all. The sequence then overshot its fixed point along those directions.
- The objective is flat along some directions (the bias group's W and L at a fixed W L), so small changes of the constants moved the optimum a long way along them.
- Each program was centred on the snapped sizes that ngspice ran. A solution between two grid values flipped between them, and each flip changed the refitted constants.

## Fix

- Each device is copied, in a second ngspice deck at its own op-point voltages, with its width, its length and its gate voltage moved. The copies give local exponents of gm, gds, the overdrive and Vdsat in W, L and I, which replace the square-law exponents about the fit point. The unity-gain frequency is the crossing of the two-stage transfer with the nulling zero, the second pole and Rz's own pole, scaled to ngspice at the fit point.
- A step that reverses the last one is solved again in a region half as long as the last step, and the region grows again only after a step that the region held back, that goes on the way the last one went and that predicted no worse.
- Each program adds a proximal term, flat at the last point, worth 0.3 of the objective there. It picks the nearest of equally good points and moves no fixed point of the sequence.
- Each program is centred on the last solution, and a drawn size is kept until the solution leaves it by a whole grid step.

The sizer tests run both moved targets with ngspice and expect convergence within the cap.
