Capacitor ratio Cs/Cf of the CDS network at one setting
.include setup.spice

* feedback setting: 2, 4 or 8
.param gain=4

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
vvref vref 0 0.9

* amplify phase: reset switch open, sample switch closed onto the 1 pF hold
xnetwork col sum out hold vref vdda vddd 0 bench_held_network reset=0 sample=1 gain={gain}

* The summing node is held at vref, as the loop holds it, and its current is read. The column and
* the output are each driven alone, so Cs and Cf (with the gain switches and every coupling
* between out and sum) come out apart from the summing node's capacitance to ground.
vsum sum 0 dc 0.9
vcol col 0 dc 2.2 ac 1
vout out 0 dc 1.7 ac 0

.options method=gear reltol=1e-4 rshunt=1e10
.control
set num_threads=1
ac lin 1 100k 100k
let column_real = real(i(vsum))
let column_imag = imag(i(vsum))
print column_real column_imag > ratio.txt
alter @vcol[acmag] = 0
alter @vout[acmag] = 1
ac lin 1 100k 100k
let output_real = real(i(vsum))
let output_imag = imag(i(vsum))
print output_real output_imag >> ratio.txt
.endc
.end
