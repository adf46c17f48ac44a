* Reset switch
.subckt kc_reset_switch a b phi phi_b vdda vss

* Short the summing node to the output
xn a phi b vss sg13_hv_nmos w=3u l=0.45u ng=2 $ 0.66 kOhm at 0.9 V at ss, -20 C, and kept small since its charge lands on Cf
xp a phi_b b vdda sg13_hv_pmos w=2u l=0.4u ng=2 $ body effect leaves it nearly off at 0.9 V, so it stays small

* Cancel the injected charge on the summing node
xnd a phi_b a vss sg13_hv_nmos w=1.5u l=0.45u ng=1 $ half of xn
xpd a phi a vdda sg13_hv_pmos w=1u l=0.4u ng=1 $ half of xp

* Estimate the routes at 0.1 fF/um
cwire_a a vss 2f $ 20 um
cwire_b b vss 2f
cwire_phi phi vss 3f $ 30 um to both gates
cwire_phi_b phi_b vss 3f
.ends kc_reset_switch
