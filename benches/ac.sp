* Baysonde ac: gain at 1 kHz from the gates and -3 dB point into 10 pF
.include ../spice/baysonde.spice
.include dut.inc

.include code.inc
.include hold.inc

* sensor across the inputs
vsig sense inn dc 0 ac 1
rloss sense sloss 3k
csensor sloss inp 1n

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

op
* output common mode against vocm, signed and in magnitude
let out_cm_shift_mv = ((v(outp)+v(outn))/2-v(xdut.vocm))*1e3
let out_cm_error_mv = abs(out_cm_shift_mv)
print out_cm_shift_mv out_cm_error_mv
ac dec 40 10 10meg
let gates = v(inp)-v(inn)
let vod = v(outp)-v(outn)
wrdata ac.dat gates vod
.endc
.end
