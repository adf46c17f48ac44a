Loop gain at the CDS feedback factor
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param vinj=1 iinj=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
xvref vref 0 bench_vref
ibias ibias 0 10u
xpixel col 0 0 bench_pixel start=1

* amplify phase: reset switch open, sample switch closed onto the 1 pF hold
vrst rst_in 0 0
vsmp smp_in 0 {vdig}
xbuf_rst rst rst_in vddd 0 sg13g2_buf_2
xbuf_smp smp smp_in vddd 0 sg13g2_buf_2
xlsr rst vddd vdda 0 phi_rst phi_rst_b kc_level_shifter
xlss smp vddd vdda 0 phi_smp phi_smp_b kc_level_shifter
xcds col ret out hold phi_rst phi_rst_b phi_smp phi_smp_b vdda 0 kc_cds
xhold hold 0 cap_cmim w=25.77u l=25.77u

* bench-only DC path across the open reset switch, resonant with Cf near 225 Hz
lpath ret out 1e6

* loop broken at the op-amp input for double injection
vprobe fwd ret dc 0 ac {vinj}
iprobe 0 ret dc 0 ac {iinj}
xoa vdda 0 ibias vref fwd out kc_opamp

* Nodes left floating at DC by an off switch get 10 GOhm to ground for the operating point.
.options method=gear reltol=1e-4 rshunt=1e10 itl1=300
* start Newton with the loop at vref, where the check below expects it
.nodeset v(out)=0.9 v(ret)=0.9 v(fwd)=0.9
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
op
if abs(v(out) - v(vref)) > 0.01
  echo "error: the output sits at $&v(out) V, more than 10 mV from vref"
  quit 1
end
ac dec 20 10 1g
wrdata loop_v.dat v(fwd) v(ret) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 1g
wrdata loop_i.dat v(fwd) v(ret) i(vprobe)
.endc
.end
