* Baysonde dac: input-referred span of the trim DAC at its end codes, from DC sweeps
.include ../spice/baysonde.spice
.include dut.inc
.include code.inc
vhold hold 0 0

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
