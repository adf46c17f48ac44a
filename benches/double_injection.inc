* Loop gain by double injection at the probe between fwd and ret, for the .control block of
* the loop benches, after operating_point.inc. The deck names the output level in loop_level,
* and the probe is left set for a voltage injection again, for the next level's reset.
set wr_vecnames
set wr_singlescale
ac dec 20 10 1g
wrdata loop_v_{$loop_level}.dat v(fwd) v(ret) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 10 1g
wrdata loop_i_{$loop_level}.dat v(fwd) v(ret) i(vprobe)
alterparam vinj=1
alterparam iinj=0
