* Power-up shared by trim and whole: supply ramp, the parent with its loads, and the FSM.
* reset_us is the minimum rst_n low time after the supply is valid (README), used exactly.
.include ../spice/baysonde.spice
.param ramp_us=1
.param reset_us=100
.param t_release={(ramp_us+reset_us)*1u}

* KLU runs these transients about a third faster. The DC and noise benches keep the default solver,
* because in the dac bench's sweep KLU settled on a dead operating point.
.options klu

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 baysonde
cloadp outp 0 10p
cloadn outn 0 10p
.include fsm.inc
