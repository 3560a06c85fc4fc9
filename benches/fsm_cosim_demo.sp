Trim FSM in d_cosim with a comparator stand-in

* Run from the project root after building build/trim_fsm.vvp:
* iverilog -g2012 -s trim_fsm_cosim -o build/trim_fsm.vvp rtl/trim_fsm.sv rtl/trim_fsm_cosim.sv
* Without that file ngspice hangs instead of failing, so build it first.

.param supply=1.8
.param offset_steps=37.6

* Clock and reset
vclk clk 0 pulse(0 {supply} 5u 5n 5n 9.995u 20u)
vrst rst_n 0 pwl(0 0 20u 0 20.005u {supply})

* Bridges into the FSM
ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_digital
.model to_digital adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1n fall_delay=1n)

* FSM
* Keep the d_cosim delay above the adc_bridge delay. The reset values leave the
* FSM at 0 s but reach d_cosim only with the first input events, and an equal
* delay leaves no time to schedule them.
afsm [clk_d rst_n_d cmp_d]
+ [code5_d code4_d code3_d code2_d code1_d code0_d latch_clk_d hold_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["build/trim_fsm.vvp"] delay=2n

* Bridges out of the FSM
aout [code5_d code4_d code3_d code2_d code1_d code0_d latch_clk_d hold_d done_d]
+ [code5 code4 code3 code2 code1 code0 latch_clk hold done] to_analog
.model to_analog dac_bridge(out_low=0 out_high={supply} t_rise=5n t_fall=5n)

* Comparator stand-in
* High when the code is above offset_steps, so the search should end on 37.
bcmp cmp 0 v={supply / 2} * (1 + tanh(20 * ((32 * v(code5) + 16 * v(code4) + 8 * v(code3)
+ + 4 * v(code2) + 2 * v(code1) + v(code0)) / {supply} - {offset_steps})))

.control
set num_threads=1
save clk rst_n cmp latch_clk hold done code5 code4 code3 code2 code1 code0
tran 50n 250u

meas tran t_release when v(rst_n)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1

* Rising clock edges after the release, up to and including the one that raises done
let cal_clocks = 0
let count = 1
while count <= 12
  meas tran t_clock when v(clk)=0.9 rise=$&count
  if t_clock > t_release and t_clock < t_done
    let cal_clocks = cal_clocks + 1
  end
  let count = count + 1
end

* Each latch pulse is half a clock period high
meas tran latch_area integ v(latch_clk) from=0 to=250u
let latch_pulses = floor(latch_area / (1.8 * 10u) + 0.5)

let last = length(time) - 1
let final_code = (32 * v(code5)[last] + 16 * v(code4)[last] + 8 * v(code3)[last] + 4 * v(code2)[last] + 2 * v(code1)[last] + v(code0)[last]) / 1.8
echo "cal_clocks = $&cal_clocks"
echo "final_code = $&final_code"
echo "latch_pulses = $&latch_pulses"
.endc

.end
