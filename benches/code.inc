* Static code levels. Each selector is 0 or 1, and alter moves it inside one session.
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 1
bcode0 code0 0 v=v(vdd)*v(sel0)
bcode1 code1 0 v=v(vdd)*v(sel1)
bcode2 code2 0 v=v(vdd)*v(sel2)
bcode3 code3 0 v=v(vdd)*v(sel3)
bcode4 code4 0 v=v(vdd)*v(sel4)
bcode5 code5 0 v=v(vdd)*v(sel5)
vclk latch_clk 0 0
