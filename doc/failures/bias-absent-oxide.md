# Switch oxide overstressed with the bias absent

## Symptom

With the 10 uA bias sink cut at ff_cold and VDDA 3.6 V, the op-amp drives nothing and out follows leakage. In a transient, out fell to 0.61 V within 9 ms and then rose again (0.74 V after 200 ms). The operating point, which is where leakage leaves the nodes after seconds, put out at 3.64 V and, with RST low, the summing node at 3.66 V. Either way a switch device reads more than its 3.3 V rating: the reset PMOS with out near ground and its gate at VDDA, or the reset NMOS with its gate at ground and out near VDDA.

## Cause

No node of the channel has a DC level of its own once the bias is gone. out and sum are held only by the op-amp, and every device whose gate sits at VDDA or at ground while its channel follows out or sum can see the whole supply.

## Fix

kc_standby_clamp holds both nodes in a window that no device minds. An NMOS follower from VDDA with its gate on VDDD keeps out above about 0.7 V, a 40 um long NMOS sinks 46 to 195 nA from out so that leakage cannot float it up, and a diode-connected NMOS from sum to vref stops sum from rising more than a threshold above vref. Inside the signal range the follower passes under 0.1 nA (99 pA at 0.88 V, ff_cold, from a DC sweep of the device alone) and the diode none, and the sink only moves current from M6 to itself, so the signed-off rows at tt moved by less than their last printed digit (settling 0.3816 to 0.3818 us, pedestal 0.256 to 0.255 mV, channel gain 3.9986 both, from `signoff sim` runs of the same benches with and without the clamp). The project row bias_absent_oxide runs the standby bench at ff_cold: the operating point with RST high, and 2 ms after the bias is cut with RST high and with RST low. RST low has no end state, because the summing node then has no DC path at all, and the sequencer holds RST high whenever no row runs.
