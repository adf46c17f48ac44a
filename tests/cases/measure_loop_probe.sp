Loop probe on a linear loop of known gain
.param vinj=1 iinj=0
.param gm=1m r1=11meg c1=14.47p rz=1k cz=3.183p rout=10k rin=100k cin=1.167p

* Probe between the return and the amplifier input
vprobe fwd ret dc 0 ac {vinj}
iprobe 0 ret dc 0 ac {iinj}

* Amplifier input load
rin fwd 0 {rin}
cin fwd 0 {cin}

* First pole
g1 0 n1 fwd 0 {gm}
r1 n1 0 {r1}
c1 n1 0 {c1}

* Zero, from the current of cz into a zero-volt source
ez nz 0 n1 0 1
cz nz sense {cz}
vsense sense 0 0
hz nh 0 vsense {rz}

* Inverting driver behind rout
e1 drive middle n1 0 -1
e2 middle 0 nh 0 -1
rout drive ret {rout}

.control
set wr_vecnames
set wr_singlescale
ac dec 50 1 10g
wrdata loop_v.dat v(fwd) v(ret) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 50 1 10g
wrdata loop_i.dat v(fwd) v(ret) i(vprobe)
.endc
.end
