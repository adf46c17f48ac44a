* CDS column channel
.include kc_opamp.spice
.include kc_reset_switch.spice
.include kc_sample_switch.spice
.include kc_level_shifter.spice
.include kc_gain_switch.spice
.include kc_standby_clamp.spice

* Capacitor network and switches around the op-amp. Benches that break the loop at the
* op-amp input instantiate this and kc_opamp themselves, so the network is written once.
* Every capacitor is a 0.25 pF unit of one shape, so the gain is a ratio of unit counts:
* Cs is 8 units, and Cf is Cf0 (1 unit) for 8, with Cf1 (1 unit) for 4, and with Cf2 (2 units) for 2.
.subckt kc_cds col sum out hold phi_rst phi_rst_b phi_smp phi_smp_b phi_cf1 phi_cf1_b phi_cf2 phi_cf2_b
+ vdda vss

* sampling capacitor, bottom plates on the column
xcs1 sum col cap_cmim w=12.91u l=12.91u
xcs2 sum col cap_cmim w=12.91u l=12.91u
xcs3 sum col cap_cmim w=12.91u l=12.91u
xcs4 sum col cap_cmim w=12.91u l=12.91u
xcs5 sum col cap_cmim w=12.91u l=12.91u
xcs6 sum col cap_cmim w=12.91u l=12.91u
xcs7 sum col cap_cmim w=12.91u l=12.91u
xcs8 sum col cap_cmim w=12.91u l=12.91u

* feedback units, top plates on the summing node
xcf0 sum out cap_cmim w=12.91u l=12.91u
xcf1 sum unit1 cap_cmim w=12.91u l=12.91u
xcf2a sum unit2 cap_cmim w=12.91u l=12.91u
xcf2b sum unit2 cap_cmim w=12.91u l=12.91u

* Put a switched unit's bottom plate on out when in use and on sum when idle, so an idle unit
* holds no charge and adds only its bottom plate and the switch junctions to the summing node
xgs1 unit1 out sum phi_cf1 phi_cf1_b vdda vss kc_gain_switch
xgs2 unit2 out sum phi_cf2 phi_cf2_b vdda vss kc_gain_switch

* bottom-plate estimates, 3.0 fF a unit (Metal5 area and fringe to substrate)
cbottom_col col vss 24f
cbottom_out out vss 3f
cbottom_unit1 unit1 vss 3f
cbottom_unit2 unit2 vss 6f

* switches
xsrst sum out phi_rst phi_rst_b vdda vss kc_reset_switch
xssmp out hold phi_smp phi_smp_b vdda vss kc_sample_switch

* wire estimates, 0.1 fF per um of route along the 12 units
cwire_col col vss 8f
cwire_sum sum vss 15f
cwire_out out vss 12f
cwire_unit1 unit1 vss 3f
cwire_unit2 unit2 vss 4f
cwire_hold hold vss 4f

.ends kc_cds

.subckt kc_channel vdda vddd vss ibias vref col hold rst smp en_cf1 en_cf2
xcds col sum out hold phi_rst phi_rst_b phi_smp phi_smp_b phi_cf1 phi_cf1_b phi_cf2 phi_cf2_b
+ vdda vss kc_cds
xoa vdda vss ibias vref sum out kc_opamp
xlsr rst vddd vdda vss phi_rst phi_rst_b kc_level_shifter
xlss smp vddd vdda vss phi_smp phi_smp_b kc_level_shifter
xlsg1 en_cf1 vddd vdda vss phi_cf1 phi_cf1_b kc_level_shifter
xlsg2 en_cf2 vddd vdda vss phi_cf2 phi_cf2_b kc_level_shifter
xclamp out sum vref vdda vddd vss kc_standby_clamp

* wire estimates for the phase lines and vref, 0.1 fF per um of route
cwire_phi_rst phi_rst vss 10f
cwire_phi_rst_b phi_rst_b vss 10f
cwire_phi_smp phi_smp vss 10f
cwire_phi_smp_b phi_smp_b vss 10f
cwire_phi_cf1 phi_cf1 vss 10f
cwire_phi_cf1_b phi_cf1_b vss 10f
cwire_phi_cf2 phi_cf2 vss 10f
cwire_phi_cf2_b phi_cf2_b vss 10f
cwire_vref vref vss 5f
.ends kc_channel
