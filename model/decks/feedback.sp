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

* Start each level shifter's latch on the side that its input sets, because at ss_cold Newton
* otherwise ended on a wrong point with out 17 mV from vref. The low side of a latch sits near 1 V.
.param en1={gain < 6} en2={gain < 3}
.nodeset v(xnetwork.xlsr.latch)=1 v(xnetwork.xlsr.latch_b)={vdd}
.nodeset v(xnetwork.xlss.latch)={vdd} v(xnetwork.xlss.latch_b)=1
.nodeset v(xnetwork.xlsg1.latch)={en1 ? vdd : 1} v(xnetwork.xlsg1.latch_b)={en1 ? 1 : vdd}
.nodeset v(xnetwork.xlsg2.latch)={en2 ? vdd : 1} v(xnetwork.xlsg2.latch_b)={en2 ? 1 : vdd}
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
