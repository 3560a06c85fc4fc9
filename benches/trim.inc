* Trim body: supply ramp, the FSM's search, then a slow sweep of the sensor at the code reached.
* One transient in one session, so the mismatch draw and the code stay those of the search.
.include power_up.inc
* post.py trim reads the sweep 320 us to 510 us after the release
.param t_sweep={t_release+250u}
.param sweep=2m

* sensor: quiet through the search, then -sweep, held, and a 200 us ramp to +sweep
vsig sense inn pwl(0 0 {t_sweep} 0 {t_sweep+20u} {-sweep} {t_sweep+60u} {-sweep} {t_sweep+260u} {sweep})
rloss sense sloss 3k
csensor sloss inp 1n

.tran 0.1u {t_sweep+262u} 0 1u
.save v(vdd) v(rst_n) v(outp) v(outn) v(inp) v(inn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

* ngspice cuts trtol from 7 to 1 for any XSPICE A device; the bridges and d_cosim need no less than 7.
.control
set num_threads=1
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let last = length(time)-1
let done_end = v(done)[last]/v(vdd)[last]
let reached = (32*v(code5)[last]+16*v(code4)[last]+8*v(code3)[last]+4*v(code2)[last]+2*v(code1)[last]+v(code0)[last])/v(vdd)[last]
echo "search_done = $&done_end"
echo "code_reached = $&reached"
let vod = v(outp)-v(outn)
let gates = v(inp)-v(inn)
let finished = v(done)
let release = v(rst_n)
wrdata trim.dat vod gates finished release
.endc
