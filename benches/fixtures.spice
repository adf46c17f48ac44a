* Bench fixtures

* Reference from the bench, 1 kOhm into 100 nF. The capacitor starts at 0.9 V, because its
* 100 us time constant would outlast every run; transient benches start with uic.
.subckt bench_vref vref vss
vsource source vss 0.9
rsource source vref 1k
cfilter vref vss 100n ic=0.9
.ends bench_vref

* Supplies ramped from zero over 1 us. Transient benches skip the operating point (uic) and
* power up from 0 V, so no run relies on an operating point of the latches.
.subckt bench_supplies vdda vddd vss
vanalog vdda vss pwl(0 0 1u {vdd})
vdigital vddd vss pwl(0 0 1u {vdig})
.ends bench_supplies

* The 10 uA bias sunk by the bench, ramped with the supplies, since a full 10 uA with VDDA
* still at 0 V would drive the bias node far below ground.
.subckt bench_bias ibias vss
isink ibias vss pwl(0 0 1u 10u)
.ends bench_bias

* Row phases from the bench, through the kit's buffer as in the whole channel. One row starts at
* start and the next at start + row. SHS lasts shs_cycles, longer in the settling reference run,
* which also stretches the row so that no pulse outlasts its period.
.subckt bench_phases rst smp vddd vss start=2u rows=1 shs_cycles=34 row=5u
.param tclk=50n
vrst rst_in vss pulse(0 {vdig} {start} 1n 1n {10*tclk - 1n} {row} {rows})
vshr shr_in vss pulse(0 {vdig} {start + 11*tclk} 1n 1n {32*tclk - 1n} {row} {rows})
vshs smp_in shr_in pulse(0 {vdig} {start + 55*tclk} 1n 1n {shs_cycles*tclk - 1n} {row} {rows})
xbuf_rst rst rst_in vddd vss sg13g2_buf_2
xbuf_smp smp smp_in vddd vss sg13g2_buf_2
.ends bench_phases

* The column ADC's 1 pF hold capacitor: 25.77 um square of cap_cmim is 1.0003 pF at typical.
* vsense carries the hold's current at 0 V, for a bench that reads the capacitance.
.subckt bench_hold hold vss
vsense hold plate 0
xcap plate vss cap_cmim w=25.77u l=25.77u
.ends bench_hold

* Pixel column: the pixel's source follower through 5 kOhm into 2 pF of column line, with the
* row-select and transfer edges of the sensor's row logic (3.3 V, 1 ns) coupled in through
* 10 fF each. Row select rises at cycle 0 and falls at cycle 90, transfer is high from cycle 57
* for transfer_cycles (two), and the column falls by step over 20 ns from cycle 57 and recovers
* at the next cycle 0.
* A bench that steps each row differently drives ref and sets step to zero.
.subckt bench_pixel col ref vss start=2u rows=1 step=0.4 level=2.2 rowlogic=1 noisy=1 row=5u
+ transfer_cycles=2
.param tclk=50n
vpixel pixel ref pulse({level} {level - step} {start + 57*tclk} 20n 20n {row - 57*tclk - 20n} {row} {rows})
rpixel pixel col 5k noisy={noisy}
ccolumn col vss 2p
vselect select vss pulse(0 {3.3*rowlogic} {start} 1n 1n {90*tclk - 1n} {row} {rows})
vtransfer transfer vss pulse(0 {3.3*rowlogic} {start + 57*tclk} 1n 1n {transfer_cycles*tclk - 1n} {row} {rows})
cselect select col 10f
ctransfer transfer col 10f
.ends bench_pixel

* The gain code as kc_channel's feedback enables, through the kit's buffer as the phases are:
* gain 4 uses Cf0 and Cf1, gain 8 Cf0 alone, gain 2 every unit
.subckt bench_gain en_cf1 en_cf2 vddd vss gain=4
ven1 en1_in vss {gain < 6 ? vdig : 0}
ven2 en2_in vss {gain < 3 ? vdig : 0}
xbuf_en1 en_cf1 en1_in vddd vss sg13g2_buf_2
xbuf_en2 en_cf2 en2_in vddd vss sg13g2_buf_2
.ends bench_gain

* The capacitor network, switches and shifters of kc_channel with the phases held, for the
* small-signal benches that reach the op-amp's inverting input themselves. reset and sample
* are the logic levels (0 or 1) of rst and smp.
.subckt bench_held_network col sum out hold vref vdda vddd vss reset=0 sample=1 gain=4
vrst rst_in vss {reset*vdig}
vsmp smp_in vss {sample*vdig}
xbuf_rst rst rst_in vddd vss sg13g2_buf_2
xbuf_smp smp smp_in vddd vss sg13g2_buf_2
xgain en_cf1 en_cf2 vddd vss bench_gain gain={gain}
xlsr rst vddd vdda vss phi_rst phi_rst_b kc_level_shifter
xlss smp vddd vdda vss phi_smp phi_smp_b kc_level_shifter
xlsg1 en_cf1 vddd vdda vss phi_cf1 phi_cf1_b kc_level_shifter
xlsg2 en_cf2 vddd vdda vss phi_cf2 phi_cf2_b kc_level_shifter
xcds col sum out hold phi_rst phi_rst_b phi_smp phi_smp_b phi_cf1 phi_cf1_b phi_cf2 phi_cf2_b
+ vdda vss kc_cds
xclamp out sum vref vdda vddd vss kc_standby_clamp
xhold hold vss bench_hold
.ends bench_held_network
