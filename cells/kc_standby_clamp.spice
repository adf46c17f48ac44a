* Standby clamp
.subckt kc_standby_clamp out sum vref vdda vddd vss
* With the bias absent the op-amp drives nothing, and leakage walks out and sum towards a rail,
* which puts more than 3.3 V across the switches' gate oxide at VDDA 3.6 V. These devices hold
* both nodes inside a safe window and carry only picoamperes inside the signal range.

* Hold out up near VDDD - Vth (0.70 V at ff_cold), below the 0.88 V bottom of the signal range
xpull vdda vddd out vss sg13_hv_nmos w=1u l=0.45u ng=1 $ under 0.1 nA at 0.88 V, every corner

* Sink a little current from out, so that leakage cannot float it up to VDDA with RST low
xsink out vddd vss vss sg13_hv_nmos w=0.3u l=40u ng=1 $ 46 to 195 nA, under 1 % of the second stage

* Stop sum from rising more than a threshold above vref, where it floats with RST low
xsum sum sum vref vss sg13_hv_nmos w=0.3u l=1u ng=1 $ no current at vref, 1.5 fF on sum

* Estimate the routes at 0.1 fF/um
cwire_vddd vddd vss 2f $ 20 um
.ends kc_standby_clamp
