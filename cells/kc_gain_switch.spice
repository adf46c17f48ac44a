* Feedback unit switch
.subckt kc_gain_switch unit out sum en en_b vdda vss
* The switches move only inside RST, while the reset switch holds sum and out together at vref,
* so the charge they inject is cleared by the reset and no dummies are needed.

* Put the unit's bottom plate on the output
* In series with at most 0.5 pF, 2 kOhm is a pole near 160 MHz, far above every loop's crossover.
xun unit en out vss sg13_hv_nmos w=1u l=0.45u ng=1 $ off near 2.5 V, where the PMOS carries
xup unit en_b out vdda sg13_hv_pmos w=2u l=0.4u ng=1 $ small, since its out-side junction loads the output

* Park an idle bottom plate on the summing node
* The summing node stays near vref, so an NMOS alone passes it with 2 V of drive.
xin unit en_b sum vss sg13_hv_nmos w=1u l=0.45u ng=1 $ its sum-side junction adds about 1 fF to sum

* Estimate the routes at 0.1 fF/um
cwire_unit unit vss 2f $ 20 um
cwire_en en vss 2f
cwire_en_b en_b vss 3f $ 30 um to two gates
.ends kc_gain_switch
