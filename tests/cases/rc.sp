* measure package test inputs
* Made with "ngspice -b rc.sp" in this folder. It writes rc_step.dat, rc_sine.dat,
* rc_dc.dat, rc_ac.dat, rc_noise.dat and rc_spaced.dat.

* one-pole RC, 1 us
vstep step 0 pulse(0 1 1u 1n 1n 1 2) ac 1
rstep step ostep 1k
cstep ostep 0 1n

* 6 us pulse into the same RC, with a 1k over 3k divider on its source
vpulse pulse 0 pulse(0 1 1u 1n 1n 6u 1)
rpulse pulse opulse 1k
cpulse opulse 0 1n
rtop pulse mid 1k
rbottom mid 0 3k

* 1 kHz tone into a 1 kHz corner
vsine sine 0 sin(0 1 1k)
rsine sine osine 1k
csine osine 0 159.155n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=7

tran 0.25u 12u
wrdata rc_step.dat v(ostep) v(opulse)

tran 40u 4m
wrdata rc_sine.dat v(osine)

dc vpulse 0 1.8 0.3
wrdata rc_dc.dat v(mid) i(vpulse)

ac dec 10 1k 1meg
wrdata rc_ac.dat v(ostep) v(step)

* noise leaves the integrated plot current, and the spectrum is the one before it
noise v(ostep) vstep dec 5 100 1meg
setplot previous
wrdata rc_noise.dat onoise_spectrum inoise_spectrum

* a spaced expression keeps its spaces in the header, which no reader can split
op
wrdata rc_spaced.dat v(mid) v(pulse) - v(mid)
.endc
.end
