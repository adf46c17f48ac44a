Level shifter driving a sample switch
.include shifter_load.spice
.include fixtures.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.options method=gear reltol=1e-4

* Ramp VDDD first, then VDDA, since the shifter's cascodes hang on VDDD
vvddd vddd 0 pwl(0 0 10n 0 60n {vdig})
vvdda vdda 0 pwl(0 0 100n 0 300n {vdd})
vsig sig 0 pwl(0 0 100n 0 300n 2.5)

* Hold the input high through the ramp, so the hold follows the source.
* A hold left at 0 V would put all of VDDA across the gates on its side.
vin in 0 pulse({vdig} 0 400n 1n 1n 99n 200n)
xbuf in_buf in vddd 0 sg13g2_buf_2

* The shifter loaded by a sample switch and its hold capacitor
rsig sig a 1k
xdut in_buf vddd vdda 0 out out_b a hold bench_shifter_load
xhold hold 0 bench_hold

.control
tran 0.1n 800n

* Find the mid-swing levels
let logic = -9
let high = -9
let low = -9
let high_b = -9
let low_b = -9
meas tran logic find v(vddd) at=390n
meas tran high find v(out) at=390n
meas tran low find v(out) at=490n
meas tran high_b find v(out_b) at=490n
meas tran low_b find v(out_b) at=390n
let half = logic / 2
let mid = (high + low) / 2
let mid_b = (high_b + low_b) / 2
let missing = (logic lt -1) + (high lt -1) + (low lt -1) + (high_b lt -1) + (low_b lt -1)

* Time the four input edges, each crossed once by in_buf, out and out_b
let delay = 0
let skew = 0
foreach edge 1 2 3 4
  let t_in = -1
  let t_out = -1
  let t_out_b = -1
  meas tran t_in when v(in_buf)=$&half cross=$edge td=350n
  meas tran t_out when v(out)=$&mid cross=$edge td=350n
  meas tran t_out_b when v(out_b)=$&mid_b cross=$edge td=350n
  let missing = missing + (t_in le 0) + (t_out le 0) + (t_out_b le 0)
  let late = (t_out gt t_out_b) * t_out + (t_out le t_out_b) * t_out_b - t_in
  let delay = delay + (late gt delay) * (late - delay)
  let apart = abs(t_out - t_out_b)
  let skew = skew + (apart gt skew) * (apart - skew)
end

* Print the timing only if every level and edge was found
if missing eq 0
  let delay_ns = delay * 1e9
  let skew_ns = skew * 1e9
  print delay_ns skew_ns
else
  echo "delay_ns = failed"
  echo "skew_ns = failed"
end

* the largest gate to source or drain voltage of every device, ramp included
.include ../build/benches/shifter_oxide.inc
.endc
.end
