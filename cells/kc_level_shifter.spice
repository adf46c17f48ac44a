* Level shifter, 1.2 V to VDDA
.subckt kc_level_shifter in vddd vdda vss out out_b
* Every cascode gate is on VDDD, so VDDD must be up whenever VDDA is above 3.3 V.
* With VDDD at 0 V the cascodes see all of VDDA across their oxide.

* Invert the input on VDDD
xinvn in_b in vss vss sg13_lv_nmos w=2u l=0.13u $ drives 10 um of hv gate
xinvp in_b in vddd vddd sg13_lv_pmos w=4u l=0.13u

* Latch between VDDA and a clamped low level
xlpq latch latch_b vdda vdda sg13_hv_pmos w=0.5u l=0.4u $ weak, loses to the pull-down at 1.08 V and VDDA 3.6 V
xlpp latch_b latch vdda vdda sg13_hv_pmos w=0.5u l=0.4u
xlnq clamp clamp latch vdda sg13_hv_pmos w=2u l=0.4u $ bulk on VDDA, body effect stops the low level near 1 V
xlnp clamp_b clamp_b latch_b vdda sg13_hv_pmos w=2u l=0.4u
xlcq clamp vddd foot vss sg13_hv_nmos w=4u l=0.45u $ cascode, keeps the pull-down drain below VDDD
xlcp clamp_b vddd foot_b vss sg13_hv_nmos w=4u l=0.45u
xldq foot in_b vss vss sg13_hv_nmos w=4u l=0.45u
xldp foot_b in vss vss sg13_hv_nmos w=4u l=0.45u
xlkq vddd vddd latch vss sg13_hv_nmos w=0.3u l=1u $ floor at VDDD - Vth should leakage pull the low node down
xlkp vddd vddd latch_b vss sg13_hv_nmos w=0.3u l=1u

* Buffer latch_b between VDDD and VDDA
* Both pull-up gates come from latch_b, so out and out_b follow the same latch edge.
xdpm pullup_mid latch_b vdda vdda sg13_hv_pmos w=1u l=0.4u $ small, loads the latch lightly
xdnm pullup_mid latch_b vddd vss sg13_hv_nmos w=1u l=0.45u $ source on VDDD, so the pull-up gates stay above VDDD
xdpo pullup_out pullup_mid vdda vdda sg13_hv_pmos w=1u l=0.4u
xdno pullup_out pullup_mid vddd vss sg13_hv_nmos w=1u l=0.45u
xdtn pullup_mid vdda pullup_outb vss sg13_hv_nmos w=1u l=0.45u $ always-on pass pair, delays out_b as xdpo delays out
xdtp pullup_mid vddd pullup_outb vdda sg13_hv_pmos w=1u l=0.4u

* Drive out and out_b from 0 V to VDDA through cascodes on VDDD
xoup rise_out pullup_out vdda vdda sg13_hv_pmos w=10u l=0.4u ng=2 $ two in series, sized for the reset switch, the larger of the two switch loads
xouc out vddd rise_out rise_out sg13_hv_pmos w=10u l=0.4u ng=2
xonc out vddd fall_out vss sg13_hv_nmos w=6u l=0.45u ng=2 $ loses to the pull-up, so out waits for the latch and sags little
xond fall_out in_b vss vss sg13_hv_nmos w=6u l=0.45u ng=2
xbup rise_outb pullup_outb vdda vdda sg13_hv_pmos w=10u l=0.4u ng=2
xbuc out_b vddd rise_outb rise_outb sg13_hv_pmos w=10u l=0.4u ng=2
xbnc out_b vddd fall_outb vss sg13_hv_nmos w=6u l=0.45u ng=2
xbnd fall_outb in vss vss sg13_hv_nmos w=6u l=0.45u ng=2

* Estimate the routes at 0.1 fF/um
cwire_in_b in_b vss 3f $ 30 um
cwire_latch latch vss 2f $ 20 um
cwire_latch_b latch_b vss 2f
cwire_clamp clamp vss 2f
cwire_clamp_b clamp_b vss 2f
cwire_foot foot vss 2f
cwire_foot_b foot_b vss 2f
cwire_pullup_mid pullup_mid vss 2f
cwire_pullup_out pullup_out vss 3f
cwire_pullup_outb pullup_outb vss 3f
cwire_rise_out rise_out vss 2f
cwire_rise_outb rise_outb vss 2f
cwire_fall_out fall_out vss 2f
cwire_fall_outb fall_outb vss 2f
cwire_out out vss 4f $ 40 um to the switch
cwire_out_b out_b vss 4f
.ends kc_level_shifter
