Input-referred noise after CDS
.include ../cells/kc_channel.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param gain=4

vdda vdda 0 {vdd}
vddd vddd 0 {vdig}
xvref vref 0 bench_vref
ibias ibias 0 10u

* pixel column; the pixel's own noise is not the amplifier's, so its resistor is silent
vpixel pixel 0 dc 2.2 ac 1
rpixel pixel col 5k noisy=0
ccolumn col 0 2p

* amplify phase: reset switch open, sample switch closed onto the 1 pF hold
xnetwork col sum out hold vref vdda vddd 0 bench_held_network reset=0 sample=1 gain={gain}
xoa vdda 0 ibias vref sum out kc_opamp

* bench-only DC path across the open reset switch, noiseless, resonant with Cf near 225 Hz
lpath sum out 1e6

* Nodes left floating at DC by an off switch get 1 TOhm to ground for the operating point.
* The sparse solver is set because KLU breaks .noise.
.options method=gear reltol=1e-4 rshunt=1e12 itl1=300 sparse
* start Newton with the loop and the hold behind the closed sample switch at vref, where the
* check expects them; without the hold the extracted core fell back to a transient point at ss_cold
.nodeset v(out)=0.9 v(sum)=0.9 v(hold)=0.9

* Start each level shifter's latch on the side that its input sets, because at ss_cold and gain 8
* Newton otherwise ended with out at 0.03 V. The low side of a latch sits near 1 V.
.param en1={gain < 6} en2={gain < 3}
.nodeset v(xnetwork.xlsr.latch)=1 v(xnetwork.xlsr.latch_b)={vdd}
.nodeset v(xnetwork.xlss.latch)={vdd} v(xnetwork.xlss.latch_b)=1
.nodeset v(xnetwork.xlsg1.latch)={en1 ? vdd : 1} v(xnetwork.xlsg1.latch_b)={en1 ? 1 : vdd}
.nodeset v(xnetwork.xlsg2.latch)={en2 ? vdd : 1} v(xnetwork.xlsg2.latch_b)={en2 ? 1 : vdd}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
.include operating_point.inc

noise v(out) vpixel dec 50 1 1g 1
setplot noise1
wrdata noise.dat all

* The pixel-to-output gain and the hold's capacitance at one AC point, 30 kHz, where the 1 MH
* path and the loop's finite gain each leave the gain within 0.01 % at tt
ac lin 1 30e3 30e3
let gain = abs(v(out)/v(pixel))
let c_hold = abs(i(v.xnetwork.xhold.vsense)/v(hold)) / (2*pi*30e3)

* samples of CDS are 46 cycles of 50 ns apart
let spacing = 46*50n
let temp_c = $temp
print spacing gain c_hold temp_c > noise.txt
.endc
.end
