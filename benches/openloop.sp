Open-loop DC gain of kc_opamp
.include ../cells/kc_opamp.spice

.param level=1.7

vdda vdda 0 {vdd}
ibias ibias 0 10u
vinn inn 0 0.9

* DC servo on the non-inverting input holds the output at each level; the 1e9 H and 1 F
* filter keep it out of the AC answer above a few microhertz
lservo out filtered 1e9
cservo filtered 0 1
eservo servo 0 vol='0.9 + 0.3*tanh(1e3*(level - v(filtered))/0.3)'
vstimulus inp servo dc 0 ac 1
xdut vdda 0 ibias inp inn out kc_opamp
cload out 0 1p

* Start Newton at the level, with the servo settled, because from the default guess the loop
* can fall back to a transient operating point that sits far from the level
.nodeset v(out)={level} v(filtered)={level} v(servo)=0.9 v(inp)=0.9

.options method=gear reltol=1e-4
.control
set num_threads=1

* The channel's output runs from its reset level, vref = 0.9 V, to 2.5 V after a 0.4 V pixel
* step times 4. The levels widen that range by 20 mV at each end: the reset level's mean and
* 3 sigma over the 30 mismatch samples (9.0 mV, offset bench at tt), its further shift without
* mismatch at the worst corner (0.3 mV, ss_cold), and half the 20 mV supply ripple, which takes
* 10 mV of the load's headroom at its trough. The sum, 19.3 mV, is rounded up to 20 mV.
set levels = ( 0.88 1.70 2.52 )
foreach target $levels
  alterparam level=$target
  reset
  op
  let held = v(out)
  if abs(held - $target) > 0.01
    echo "error: the servo held the output at $&held V instead of $target V"
    quit 1
  end
  set held = "$&held"
  ac dec 10 0.1 10
  meas ac gain find vdb(out) at=1
  let level = $target
  let held = $held
  print level held gain >> openloop.txt
end

* close the record, so that measure.openloop can tell a finished run from a cut one
echo "levels = $#levels" >> openloop.txt
.endc
.end
