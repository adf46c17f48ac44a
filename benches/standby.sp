Gate-oxide stress with the bias absent
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param reset=1 gain=4 cut=1

* Supplies up, vref and the pixel column present. The bias sink ramps up with the supplies
* and is cut at 10 us; an operating point sees it absent.
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vddd vddd 0 dc {vdig} pwl(0 0 1u {vdig})
xvref vref 0 bench_vref
isink ibias 0 dc 0 pwl(0 0 1u 10u 10u 10u 11u {10u*(1 - cut)})
vpixel pixel 0 2.2
rpixel pixel col 5k
ccolumn col 0 2p

* phases held: RST at its level, SHR and SHS open
vrst rst_in 0 {reset*vdig}
vsmp smp_in 0 0
xbuf_rst rst rst_in vddd 0 sg13g2_buf_2
xbuf_smp smp smp_in vddd 0 sg13g2_buf_2
xgain en_cf1 en_cf2 vddd 0 bench_gain gain={gain}

xdut vdda vddd 0 ibias vref col hold rst smp en_cf1 en_cf2 kc_channel
xhold hold 0 bench_hold

.options method=gear reltol=1e-4 itl1=500
.control
set num_threads=1

* End state with RST high, the sequencer's idle state, where leakage alone sets every node
* that the op-amp no longer drives. RST low has no end state, because the summing node then has
* no DC path at all, so it is held for a bounded time below.
alterparam reset=1
reset
op
echo "operating point with rst high: out $&v(xdut.out) V, sum $&v(xdut.sum) V, hold $&v(hold) V"
.include ../build/benches/channel_oxide.inc
destroy all

* The path there: a running channel whose bias is cut at 10 us, held 2 ms with RST high, then
* with RST low
foreach level 1 0
  alterparam reset=$level
  reset
  tran 100n 2m uic
  meas tran out_lowest min v(xdut.out) from=10u
  meas tran sum_highest max v(xdut.sum) from=20u
  .include ../build/benches/channel_oxide.inc
  destroy all
end
.endc
.end
