* Row sequencer d_cosim smoke test

* Drive the clock and controls
* The first row starts at the 100 ns clock edge.
vclk clk_a 0 pulse(0 1.2 0 100p 100p 24.9n 50n)
vrst rst_n_a 0 pwl(0 0 80n 0 80.1n 1.2)
vstart start_a 0 pwl(0 0 80n 0 80.1n 1.2)

* Convert to digital
* Keep in_low equal to in_high. A band between them makes the bridge send X
* when a timestep lands on a clock ramp, and 0-X-1 is two rising edges in Verilog.
aclock [clk_a rst_n_a start_a] [clk rst_n start] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=1n fall_delay=1n

* Run the sequencer
* The path is relative to the folder that ngspice runs in, and lowercase, because ngspice
* lowercases the model's strings.
aseq [clk rst_n start] [rst shr shs smp busy] seq
.model seq d_cosim simulation="ivlng" delay=1n sim_args=["build/rtl/kc_sequencer.vvp"]

* Convert back to analog
aphase [rst shr shs smp busy] [rst_a shr_a shs_a smp_a busy_a] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 t_rise=100p t_fall=100p

.control
set num_threads=1

* Stop here if the sequencer is missing, because Icarus can hang on a file that it cannot open
shell sh benches/need.sh build/rtl/kc_sequencer.vvp
save rst_a shr_a shs_a smp_a busy_a
tran 0.5n 5.2u

* Stop unless the sequencer moved both phases, because a d_cosim whose model does not load
* runs on with no events
let smp_highest = -1
let rst_lowest = 9
meas tran smp_highest max v(smp_a) from=100n
meas tran rst_lowest min v(rst_a) from=100n
if smp_highest < 1.0 | rst_lowest > 0.2
  echo "error: the sequencer moved no phase output, smp peaks at $&smp_highest V and rst falls to $&rst_lowest V"
  quit 1
end

* Preset every figure so a failed measurement reads as -1
let rst_rise = -1
let rst_fall = -1
let smp_rise = -1
let smp_fall = -1
let shs_rise = -1
let shs_fall = -1

* Measure the first edges
meas tran rst_rise when v(rst_a)=0.6 rise=1 td=200n
meas tran rst_fall when v(rst_a)=0.6 fall=1
meas tran smp_rise when v(smp_a)=0.6 rise=1
meas tran smp_fall when v(smp_a)=0.6 fall=1
meas tran shs_rise when v(shs_a)=0.6 rise=1
meas tran shs_fall when v(shs_a)=0.6 fall=1

* Print the edges in ns
let rst_rise_ns = rst_rise * 1e9
let rst_fall_ns = rst_fall * 1e9
let smp_rise_ns = smp_rise * 1e9
let smp_fall_ns = smp_fall * 1e9
let shs_rise_ns = shs_rise * 1e9
let shs_fall_ns = shs_fall * 1e9
print rst_rise_ns rst_fall_ns smp_rise_ns smp_fall_ns shs_rise_ns shs_fall_ns
quit
.endc

.end
