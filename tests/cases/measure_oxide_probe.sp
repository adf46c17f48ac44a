Oxide fragment on known waveforms
.include measure_oxide_probe.spice
.param gate_swing=0.1

* Resistive stand-ins for the kit devices
.subckt sg13_hv_nmos d g s b w=1u l=1u ng=1 m=1
rchannel d s 1meg
.ends sg13_hv_nmos
.subckt sg13_hv_pmos d g s b w=1u l=1u ng=1 m=1
rchannel d s 1meg
.ends sg13_hv_pmos
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1 m=1
rchannel d s 1meg
.ends sg13_lv_nmos

vg1 g1 0 sin(0 2 1meg)
vg2 g2 0 sin(0 {gate_swing} 1meg)
vd1 d1 0 1
vs1 s1 0 pwl(0 0 1u -0.5)
xdut g1 g2 d1 s1 probe_cell

.control
tran 1n 3u
.include probe_oxide.inc
.endc
.end
