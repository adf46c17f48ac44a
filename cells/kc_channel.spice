* CDS column channel
.include kc_opamp.spice
.include kc_reset_switch.spice
.include kc_sample_switch.spice
.include kc_level_shifter.spice

* Capacitor network and switches around the op-amp. Benches that break the loop at the
* op-amp input instantiate this and kc_opamp themselves, so the network is written once.
.subckt kc_cds col sum out hold phi_rst phi_rst_b phi_smp phi_smp_b vdda vss

* sampling capacitor, four units equal to the feedback unit, bottom plates on the column
xcs1 sum col cap_cmim w=18.2u l=18.2u
xcs2 sum col cap_cmim w=18.2u l=18.2u
xcs3 sum col cap_cmim w=18.2u l=18.2u
xcs4 sum col cap_cmim w=18.2u l=18.2u

* feedback capacitor, bottom plate on the output
xcf sum out cap_cmim w=18.2u l=18.2u

* bottom-plate estimates, 5.3 fF a unit (Metal5 area and fringe to substrate)
cbottom_col col vss 21.2f
cbottom_out out vss 5.3f

* switches
xsrst sum out phi_rst phi_rst_b vdda vss kc_reset_switch
xssmp out hold phi_smp phi_smp_b vdda vss kc_sample_switch

* wire estimates, 0.1 fF per um of route
cwire_col col vss 5f
cwire_sum sum vss 6f
cwire_out out vss 10f
cwire_hold hold vss 4f

.ends kc_cds

.subckt kc_channel vdda vddd vss ibias vref col hold rst smp
xcds col sum out hold phi_rst phi_rst_b phi_smp phi_smp_b vdda vss kc_cds
xoa vdda vss ibias vref sum out kc_opamp
xlsr rst vddd vdda vss phi_rst phi_rst_b kc_level_shifter
xlss smp vddd vdda vss phi_smp phi_smp_b kc_level_shifter

* wire estimates for the phase lines and vref, 0.1 fF per um of route
cwire_phi_rst phi_rst vss 10f
cwire_phi_rst_b phi_rst_b vss 10f
cwire_phi_smp phi_smp vss 10f
cwire_phi_smp_b phi_smp_b vss 10f
cwire_vref vref vss 5f
.ends kc_channel
