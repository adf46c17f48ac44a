* Loop gain by double injection at the probe between fwd and ret, for the .control block of
* the loop benches, after operating_point.inc
set wr_vecnames
set wr_singlescale
ac dec 20 10 1g
wrdata loop_v.dat v(fwd) v(ret) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 1g
wrdata loop_i.dat v(fwd) v(ret) i(vprobe)
