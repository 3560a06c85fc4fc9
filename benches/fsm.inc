* Trim FSM in Icarus through d_cosim, with the clock, the reset and the bridges around it
.param clock_period=20u

vclk clk_src 0 pulse(0 {vdd} {t_release+5u} 5n 5n {clock_period/2-5n} {clock_period})
rclk clk_src clk 100
cclk clk 0 5f
vrst rst_src 0 pwl(0 0 {t_release} 0 {t_release+5n} {vdd})
rrst rst_src rst_n 100
crst rst_n 0 5f

ain [clk rst_n cmp] [clk_d rst_n_d cmp_d] to_digital
.model to_digital adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1n fall_delay=1n)

* The d_cosim delay must exceed the adc_bridge delay, or the reset values are never scheduled.
afsm [clk_d rst_n_d cmp_d] [c5_d c4_d c3_d c2_d c1_d c0_d latch_clk_d hold_d done_d] fsm
.model fsm d_cosim simulation="ivlng" sim_args=["$ROOT/build/trim_fsm.vvp"] delay=2n

aout [c5_d c4_d c3_d c2_d c1_d c0_d latch_clk_d hold_d done_d] [c5 c4 c3 c2 c1 c0 lclk h dn] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)

* Logic levels follow the ramping supply.
bcode5 code5 0 v=v(vdd)*v(c5)
bcode4 code4 0 v=v(vdd)*v(c4)
bcode3 code3 0 v=v(vdd)*v(c3)
bcode2 code2 0 v=v(vdd)*v(c2)
bcode1 code1 0 v=v(vdd)*v(c1)
bcode0 code0 0 v=v(vdd)*v(c0)
blclk latch_clk 0 v=v(vdd)*v(lclk)
bhold hold 0 v=v(vdd)*v(h)
bdone done 0 v=v(vdd)*v(dn)
