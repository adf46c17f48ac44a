* Sample switch
.subckt kc_sample_switch a b phi phi_b vdda vss

* Pass the signal
* The pedestal, not the on-resistance, sets these sizes. Even 6 kOhm with the 1 pF hold is a
* 6 ns pole, far below the op-amp's settling, while the residue that the dummies leave grows
* with the channel charge. The PMOS carries the bright level and the NMOS the dark level, and
* one finger each puts the hold-side charge split near one half at both levels.
xn a phi b vss sg13_hv_nmos w=1.25u l=0.45u ng=1 $ with xnd, -0.20 to +0.07 mV at 0.9 V
xp a phi_b b vdda sg13_hv_pmos w=3.5u l=0.4u ng=1 $ with xpd, +0.03 to +0.24 mV at 2.5 V

* Cancel the injected charge on the hold side
xnd b phi_b b vss sg13_hv_nmos w=0.625u l=0.45u ng=1 $ half of xn
xpd b phi b vdda sg13_hv_pmos w=1.75u l=0.4u ng=1 $ half of xp

* Estimate the routes at 0.1 fF/um
cwire_a a vss 2f $ 20 um
cwire_b b vss 2f
cwire_phi phi vss 3f $ 30 um to both gates
cwire_phi_b phi_b vss 3f
.ends kc_sample_switch
