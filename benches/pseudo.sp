* Baysonde pseudo: small-signal resistance of each gate-bias pseudo-resistor at its operating point
.include ../spice/baysonde.spice
.include dut.inc
.include code.inc
vhold hold 0 0

* Each gate is held 10 mV either side of vicm, and the current into it gives the resistance.
vstep step 0 0
bgatep inp 0 v=v(xdut.vicm)+v(step)
bgaten inn 0 v=v(xdut.vicm)+v(step)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vstep -10m 10m 10m
let currentp = i(bgatep)
let currentn = i(bgaten)
wrdata pseudo.dat currentp currentn
.endc
.end
