* Baysonde supply: mean supply current after calibration
.include ../spice/baysonde.spice
.include code.inc

* reset and search, then the trimmed state
bhold hold 0 v=v(vdd)*v(holding)
vholding holding 0 pwl(0 1 150u 1 150.01u 0)

vdd vdd 0 pwl(0 0 10u {vdd})
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 baysonde
cloadp outp 0 10p
cloadn outn 0 10p
vsig sense inn 0
rloss sense sloss 3k
csensor sloss inp 1n

.tran 0.5u 300u 0 1u

.control
set num_threads=1
run
meas tran idd avg i(vdd) from=200u to=300u
let idd_ua = abs(idd)*1e6
print idd_ua
.endc
.end
