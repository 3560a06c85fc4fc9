* Baysonde noise at 1 kHz, referred to the sensor's open-circuit voltage, at codes 0, 31 and 63
.include ../spice/baysonde.spice
.include dut.inc

.include code.inc
.include hold.inc

* The loss resistor is noiseless, so its own 7 nV/rtHz stays out of the figure.
vsig sense inn dc 0 ac 1
rloss sense sloss 3k noisy=0
csensor sloss inp 1n

* At an end code the DAC unbalances the outputs, so a noiseless 1 GOhm path from vicm sets the
* gate voltage that nulls them, as the die's own offset would. It acts below 1 Hz.
vnull null 0 0
bgatep gatep 0 v=v(xdut.vicm)+v(null)/2
bgaten gaten 0 v=v(xdut.vicm)-v(null)/2
rgatep gatep inp 1e9 noisy=0
rgaten gaten inn 1e9 noisy=0

* KLU gives wrong noise, so the sparse solver is used here.
.options sparse
* as in the dac bench
.options itl1=400 itl2=400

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
dc vnull -16m 16m 1m
meas dc nulled when v(outp)=v(outn)
alter vnull dc=$&nulled
noise v(outp,outn) vsig dec 10 10 100k
setplot previous
wrdata noise_code0.dat inoise_spectrum

* code 31
alter vsel0 dc=1
alter vsel1 dc=1
alter vsel2 dc=1
alter vsel3 dc=1
alter vsel4 dc=1
dc vnull -16m 16m 1m
meas dc nulled when v(outp)=v(outn)
alter vnull dc=$&nulled
noise v(outp,outn) vsig dec 10 10 100k
setplot previous
wrdata noise_code31.dat inoise_spectrum

* code 63
alter vsel5 dc=1
dc vnull -16m 16m 1m
meas dc nulled when v(outp)=v(outn)
alter vnull dc=$&nulled
noise v(outp,outn) vsig dec 10 10 100k
setplot previous
wrdata noise_code63.dat inoise_spectrum
.endc
.end
