* Baysonde under test, its supply and its 10 pF loads
vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 baysonde
cloadp outp 0 10p
cloadn outn 0 10p
