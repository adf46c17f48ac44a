Loop gain at the CDS feedback factor
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4
.param vinj=1 iinj=0 out_level=0.9

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
xvref vref 0 bench_vref
ibias ibias 0 10u
xpixel col 0 0 bench_pixel start=1

* amplify phase: reset switch open, sample switch closed onto the 1 pF hold
xnetwork col ret out hold vref vdda vddd 0 bench_held_network reset=0 sample=1 gain={gain}

* Bench-only DC path across the open reset switch. Its resonance with Cf (1.6 Hz at gain 2,
* 3.2 Hz at 8) lies below the sweep, because at gain 2 a 1 MH path resonated at 159 Hz, where the
* feedback opens and |T| dipped through 1. The source in series holds out at out_level while the
* summing node stays at vref.
lpath ret shift 1e10
vlevel out shift dc {out_level - 0.9}

* loop broken at the op-amp input for double injection
vprobe fwd ret dc 0 ac {vinj}
iprobe 0 ret dc 0 ac {iinj}
xoa vdda 0 ibias vref fwd out kc_opamp

* Nodes left floating at DC by an off switch get 10 GOhm to ground for the operating point.
.options method=gear reltol=1e-4 rshunt=1e10 itl1=300
* start Newton with the loop at vref, where the check expects it
.nodeset v(out)={out_level} v(shift)=0.9 v(hold)={out_level} v(ret)=0.9 v(fwd)=0.9

* Start each level shifter's latch on its side. Without these, Newton failed at ss_cold with
* out at 2.5 V at gain 2, and with out at vref at gain 8, and ended at a wrong point. The low
* side of a latch sits near 1 V, above the clamp.
.param en1={gain < 6} en2={gain < 3}
.nodeset v(xnetwork.xlsr.latch)=1 v(xnetwork.xlsr.latch_b)={vdd}
.nodeset v(xnetwork.xlss.latch)={vdd} v(xnetwork.xlss.latch_b)=1
.nodeset v(xnetwork.xlsg1.latch)={en1 ? vdd : 1} v(xnetwork.xlsg1.latch_b)={en1 ? 1 : vdd}
.nodeset v(xnetwork.xlsg2.latch)={en2 ? vdd : 1} v(xnetwork.xlsg2.latch_b)={en2 ? 1 : vdd}
.control
set num_threads=1

* out at vref, the dark level
set loop_level = dark
.include operating_point.inc
.include double_injection.inc

* out at 2.5 V, the top of the swing, where the second stage's load device has least headroom
alterparam out_level=2.5
reset
set loop_level = bright
set out_target = 2.5
.include operating_point.inc
.include double_injection.inc
.endc
.end
