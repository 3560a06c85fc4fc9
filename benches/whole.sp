* Baysonde whole: supply ramp, trim search with the FSM, then a 1 kHz tone through the sensor
.include power_up.inc
.param t_tone={t_release+500u}
.param tone=1m

* sensor, its tone starting after the search
vsig sense inn sin(0 {tone} 1k {t_tone})
rloss sense sloss 3k
csensor sloss inp 1n

.tran 0.1u {t_tone+2.2m} 0 2u
.save v(vdd) v(outp) v(outn) v(inp) v(inn) v(clk) v(latch_clk) v(xdut.vocm) v(rst_n) v(done) v(hold) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* ngspice cuts trtol from 7 to 1 for any XSPICE A device; the bridges and d_cosim need no less than 7.
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let vod = v(outp)-v(outn)
let gates = v(inp)-v(inn)
let clock = v(clk)
let latch = v(latch_clk)
let outcm = (v(outp)+v(outn))/2-v(xdut.vocm)
let release = v(rst_n)
let finished = v(done)
let code = (32*v(code5)+16*v(code4)+8*v(code3)+4*v(code2)+2*v(code1)+v(code0))/(v(vdd)+1e-6)
wrdata whole.dat vod gates clock latch outcm release finished code
.endc
.end
