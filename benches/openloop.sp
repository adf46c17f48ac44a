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

.options method=gear reltol=1e-4
.control
set num_threads=1
set worst = 1e9
foreach target 0.9 1.7 2.5
  alterparam level=$target
  reset
  op
  if abs(v(out) - $target) > 0.01
    echo "error: the servo held the output at $&v(out) V instead of $target V"
    quit 1
  end
  ac dec 10 0.1 10
  meas ac gain find vdb(out) at=1
  echo "gain at $target V is $&gain dB"
  if gain < $worst
    set worst = "$&gain"
  end
end
echo "gain_db = $worst"
.endc
.end
