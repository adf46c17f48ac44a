Loop gain in the reset phase
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4
.param vinj=1 iinj=0

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
xvref vref 0 bench_vref
ibias ibias 0 10u
xpixel col 0 0 bench_pixel start=1

* reset phase: reset switch closed, sample switch open, Cs and the column as the load
xnetwork col ret out hold vref vdda vddd 0 bench_held_network reset=1 sample=0 gain={gain}

* loop broken at the op-amp input for double injection
vprobe fwd ret dc 0 ac {vinj}
iprobe 0 ret dc 0 ac {iinj}
xoa vdda 0 ibias vref fwd out kc_opamp

* Nodes left floating at DC by an off switch get 10 GOhm to ground for the operating point.
.options method=gear reltol=1e-4 rshunt=1e10 itl1=300
* start Newton with the loop at vref, where the check expects it
.nodeset v(out)=0.9 v(ret)=0.9 v(fwd)=0.9
.control
set num_threads=1

* Only the dark level is run. In RST the reset switch ties out to the summing node, so out sits
* at vref with the pair's inputs. Out at 2.5 V would put both inputs at 2.5 V, beyond the PMOS
* pair's common-mode range, which no row ever asks of the loop.
set loop_level = dark
.include operating_point.inc
.include double_injection.inc
.endc
.end
