Feedback factor of the CDS network in the amplify phase
.include setup.spice

* feedback setting: 2, 4 or 8
.param gain=4

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
xvref vref 0 bench_vref
ibias ibias 0 10u
xpixel col 0 0 bench_pixel start=1

* amplify phase: reset switch open, sample switch closed onto the 1 pF hold
xnetwork col sum out hold vref vdda vddd 0 bench_held_network reset=0 sample=1 gain={gain}

* bench-only DC path across the open reset switch, resonant with Cf near 225 Hz
lpath sum out 1e6

* Break the loop at the op-amp output, so that the pair's gate capacitance stays on the summing
* node and loads the divider as it does in the channel
vprobe out drive dc 0 ac 1
xoa vdda 0 ibias vref sum drive kc_opamp

* Nodes left floating at DC by an off switch get 10 GOhm to ground for the operating point.
.options method=gear reltol=1e-4 rshunt=1e10 itl1=300
.nodeset v(out)=0.9 v(sum)=0.9 v(drive)=0.9
.control
set num_threads=1
.include ../../benches/operating_point.inc

* Read the divider from out back to the summing node at 100 kHz, where Cf is 1e5 times below
* the DC path and the op-amp only sets the level of out
ac lin 1 100k 100k
let ratio = v(sum)/v(out)
let feedback_real = real(ratio)
let feedback_imag = imag(ratio)
print feedback_real feedback_imag > feedback.txt
.endc
.end
