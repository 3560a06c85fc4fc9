* Baysonde pseudo: small-signal resistance of each gate node to vicm, and of a pseudo-resistor alone
.include ../spice/baysonde.spice
.include dut.inc
.include code.inc
.include hold.inc

* Each gate is held 10 mV either side of vicm, and the current into it gives the resistance.
vstep step 0 0
bgatep inp 0 v=v(xdut.vicm)+v(step)
bgaten inn 0 v=v(xdut.vicm)+v(step)

* copy of xprinp1 and xprinp2 in gate_bias, outside the IP, between vicm and a gate of its own
xalone1 amid amid xdut.vicm xdut.vicm sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
xalone2 amid amid alone xdut.vicm sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
valone alone xdut.vicm dc 0 ac 1
.nodeset v(amid)={settle_vicm}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* first operating point with hold high, then hold low
op
let supply = v(vdd)
set hold_high = $&supply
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

dc vstep -10m 10m 10m
let currentp = i(bgatep)
let currentn = i(bgaten)
wrdata pseudo.dat currentp currentn
* The copy passes femtoamperes, so gmin goes far below its default, and its conductance is the
* real part of its admittance, clear of its capacitance. Hold goes high again, because with the
* lowered gmin the nodes that hang on pseudo-resistors leave the operating point undefined.
alterparam hold_level = $hold_high
reset
option gmin=1e-15
ac lin 1 1u 1u
let conductance = real(-i(valone))
wrdata pseudo_alone.dat conductance
.endc
.end
