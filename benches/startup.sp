* Baysonde startup: bias settling after a supply ramp of ramp_us
.include ../spice/baysonde.spice
.include code.inc

* in reset, so hold is high
bhold hold 0 v=v(vdd)
.param ramp_us=1

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 baysonde
cloadp outp 0 10p
cloadn outn 0 10p
vsig sense inn 0
rloss sense sloss 3k
csensor sloss inp 1n

.tran 0.2u {ramp_us*1u+300u} 0 0.5u
* a copy of R_b on 10 uA gives its value at this corner
xrref rref 0 0 sky130_fd_pr__res_high_po_1p41 l=206.4
iref 0 rref 10u
.save v(vdd) v(xdut.xbias.rbx) v(rref) i(vdd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let supply = -i(vdd)
* the beta multiplier's current, from its drop across R_b
let ibias = (v(vdd)-v(xdut.xbias.rbx))*10u/v(rref)
wrdata startup.dat supply ibias
.endc
.end
