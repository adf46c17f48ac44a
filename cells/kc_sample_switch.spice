* Sample switch
.subckt kc_sample_switch a b phi phi_b vdda vss

* Pass the signal
xn a phi b vss sg13_hv_nmos w=4u l=0.45u ng=2 $ with xp at most 1.5 kOhm, near 2 V at ss, 85 C
xp a phi_b b vdda sg13_hv_pmos w=8u l=0.4u ng=2 $ twice the NMOS for the hole mobility

* Cancel the injected charge on the hold side
xnd b phi_b b vss sg13_hv_nmos w=2u l=0.45u ng=1 $ half of xn, takes back half its channel charge
xpd b phi b vdda sg13_hv_pmos w=4u l=0.4u ng=1 $ half of xp

* Estimate the routes at 0.1 fF/um
cwire_a a vss 2f $ 20 um
cwire_b b vss 2f
cwire_phi phi vss 3f $ 30 um to both gates
cwire_phi_b phi_b vss 3f
.ends kc_sample_switch
