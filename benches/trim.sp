* Baysonde trim: supply ramp and trim search, then DC sweeps at the code reached, in one session
.include ../spice/baysonde.spice
.param ramp_us=1
.param reset_us=200
.param t_release={(ramp_us+reset_us)*1u}

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 baysonde
cloadp outp 0 10p
cloadn outn 0 10p
.include fsm.inc

* sensor, quiet during the search
vsig sense inn 0
rloss sense sloss 3k
csensor sloss inp 1n

* DC drive of the gates from the chip's own vicm, open until the DC sweep
vdiff diff 0 0
bgatep gatep 0 v=v(xdut.vicm)+v(diff)/2
bgaten gaten 0 v=v(xdut.vicm)-v(diff)/2
rgatep gatep inp 1e15
rgaten gaten inn 1e15

.tran 0.1u {t_release+200u} 0 2u
.save v(vdd) v(outp) v(outn) v(done) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let last = length(time)-1
let finished = v(done)[last]/v(vdd)[last]
let bits = vector(6)
let bits[0] = v(code0)[last]/v(vdd)[last]
let bits[1] = v(code1)[last]/v(vdd)[last]
let bits[2] = v(code2)[last]/v(vdd)[last]
let bits[3] = v(code3)[last]/v(vdd)[last]
let bits[4] = v(code4)[last]/v(vdd)[last]
let bits[5] = v(code5)[last]/v(vdd)[last]
let reached = 0
let weight = 1
let index = 0
while index < 6
  if bits[index] > 0.5
    let reached = reached + weight
  end
  let weight = weight*2
  let index = index+1
end
echo "search_done = $&finished"
echo "code_reached = $&reached"

* hold the code reached and drive the gates for the DC sweep
if bits[0] > 0.5
  alter vdc0 dc=1
end
if bits[1] > 0.5
  alter vdc1 dc=1
end
if bits[2] > 0.5
  alter vdc2 dc=1
end
if bits[3] > 0.5
  alter vdc3 dc=1
end
if bits[4] > 0.5
  alter vdc4 dc=1
end
if bits[5] > 0.5
  alter vdc5 dc=1
end
alter vdcmode dc=1
alter rgatep resistance=3k
alter rgaten resistance=3k
dc vdiff -12m 12m 0.1m
let vod = v(outp)-v(outn)
wrdata trim.dat vod
.endc
.end
