* Baysonde dac: input-referred span of the trim DAC at its end codes, from DC sweeps
.include ../spice/baysonde.spice
.include dut.inc
.include code.inc
.include hold.inc

* The gates are driven from the chip's own vicm, through the sensor's loss resistance.
vdiff diff 0 0
bgatep gatep 0 v=v(xdut.vicm)+v(diff)/2
bgaten gaten 0 v=v(xdut.vicm)-v(diff)/2
rgatep gatep inp 3k
rgaten gaten inn 3k

* With the default limit each point of the sweep falls back to gmin stepping, ten times slower.
.options itl2=400

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* first operating point with hold high, then hold low
op
let settle_tail = v(xdut.xbias.tail_raw)
let settle_dac_bias = v(xdut.dac_bias)
let settle_dac_cas = v(xdut.dac_cas)
let settle_vicm = v(xdut.vicm)
alterparam settle_tail = $&settle_tail
alterparam settle_dac_bias = $&settle_dac_bias
alterparam settle_dac_cas = $&settle_dac_cas
alterparam settle_vicm = $&settle_vicm
alterparam hold_level = 0
reset

* code 0
alter vsel5 dc=0
dc vdiff -16m 16m 1m
let vod = v(outp)-v(outn)
wrdata dac_code0.dat vod

* code 31
alter vsel0 dc=1
alter vsel1 dc=1
alter vsel2 dc=1
alter vsel3 dc=1
alter vsel4 dc=1
dc vdiff -16m 16m 1m
let vod = v(outp)-v(outn)
wrdata dac_code31.dat vod

* code 32
alter vsel0 dc=0
alter vsel1 dc=0
alter vsel2 dc=0
alter vsel3 dc=0
alter vsel4 dc=0
alter vsel5 dc=1
dc vdiff -16m 16m 1m
let vod = v(outp)-v(outn)
wrdata dac_code32.dat vod

* code 63
alter vsel0 dc=1
alter vsel1 dc=1
alter vsel2 dc=1
alter vsel3 dc=1
alter vsel4 dc=1
dc vdiff -16m 16m 1m
let vod = v(outp)-v(outn)
wrdata dac_code63.dat vod
.endc
.end
