* Sample switch
.subckt kc_sample_switch a b phi phi_b vdda vss

* Pass the signal
* The pedestal, not the on-resistance, sets these sizes. The share of channel charge that the
* half-size dummies miss was measured at both levels, and the switch was made small enough
* that it stays under 0.25 mV on the hold. Its on-resistance peaks at 3.4 kOhm (1.9 V, ss_hot),
* a 4 ns pole with the hold, far inside the op-amp's settling. One finger each leaves less
* residue than two.
xn a phi b vss sg13_hv_nmos w=1.25u l=0.45u ng=1 $ with xnd, -0.19 to +0.01 mV at 0.9 V, every corner and crossing
xp a phi_b b vdda sg13_hv_pmos w=3.5u l=0.4u ng=1 $ with xpd, +0.03 to +0.23 mV at 2.5 V

* Cancel the injected charge on the hold side
xnd b phi_b b vss sg13_hv_nmos w=0.625u l=0.45u ng=1 $ half of xn
xpd b phi b vdda sg13_hv_pmos w=1.75u l=0.4u ng=1 $ half of xp

* Estimate the routes at 0.1 fF/um
cwire_a a vss 2f $ 20 um
cwire_b b vss 2f
cwire_phi phi vss 3f $ 30 um to both gates
cwire_phi_b phi_b vss 3f
.ends kc_sample_switch
