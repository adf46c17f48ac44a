* Loop gain by double injection at the probe between fwd and ret, for the .control block of
* the loop benches, after a check that the output sits at vref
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
