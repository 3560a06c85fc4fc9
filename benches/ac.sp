* Baysonde ac: gain at 1 kHz from the gates and -3 dB point into 10 pF
.include ../spice/baysonde.spice
.include dut.inc

.include code.inc
vhold hold 0 0

* sensor across the inputs
vsig sense inn dc 0 ac 1
rloss sense sloss 3k
csensor sloss inp 1n

* copy of one folding resistor unit on 10 uA gives R_F at this corner
xrfref rfref 0 0 sky130_fd_pr__res_high_po_1p41 l=90.7
irfref 0 rfref 10u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
* share of the pair's signal current that the cascode carries, alpha = gm R_F / (1 + gm R_F)
let gm_r = @m.xdut.xfold.xncp.msky130_fd_pr__nfet_01v8[gm]*v(rfref)/10u/10
let alpha = gm_r/(1+gm_r)
print alpha
* output common mode against vocm, signed and in magnitude
let out_cm_shift_mv = ((v(outp)+v(outn))/2-v(xdut.vocm))*1e3
let out_cm_error_mv = abs(out_cm_shift_mv)
print out_cm_shift_mv out_cm_error_mv
* current of one CMFB part, for the record of the loop's range
let cmfb_part_ua = @m.xdut.xfold.xpcp.msky130_fd_pr__pfet_01v8[id]*1e6
print cmfb_part_ua
ac dec 40 10 10meg
let gates = v(inp)-v(inn)
let vod = v(outp)-v(outn)
wrdata ac.dat gates vod
.endc
.end
