* Baysonde cmfb: CMFB loop gain by a Tian probe in cmfb_ctrl, hold high and low, with no load and with 10 pF a side
.include ../build/cmfb/baysonde_cut.spice
.include code.inc
.include hold.inc

vdd vdd 0 {vdd}
xdut vdd 0 inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5 drive ctrl baysonde_cut
cloadp outp 0 10p
cloadn outn 0 10p
vsig sense inn 0
rloss sense sloss 3k
csensor sloss inp 1n

* probe: ctrl - drive is the injected voltage, and the current goes into ctrl
vprobe ctrl drive dc 0 ac 0
iprobe 0 ctrl dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* hold high first, the state of every trim decision
op
let settle_tail = v(xdut.xbias.tail_raw)
let settle_dac_bias = v(xdut.dac_bias)
let settle_dac_cas = v(xdut.dac_cas)
let settle_vicm = v(xdut.vicm)
* nodesets for hold low, from the first point; they act only after reset
alterparam settle_tail = $&settle_tail
alterparam settle_dac_bias = $&settle_dac_bias
alterparam settle_dac_cas = $&settle_dac_cas
alterparam settle_vicm = $&settle_vicm
set hold_high_done = 0
foreach hold high low
  if $hold_high_done = 1
    alterparam hold_level = 0
    reset
    op
  end

  * 10 pF a side
  alter cloadp c=10e-12
  alter cloadn c=10e-12
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 100 100meg
  let vdrive = v(drive)
  let vctrl = v(ctrl)
  wrdata cmfb_$hold{}_10p_voltage.dat vdrive vctrl
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 100 100meg
  let idrive = i(vprobe)
  wrdata cmfb_$hold{}_10p_current.dat idrive

  * no load
  alter cloadp c=1e-18
  alter cloadn c=1e-18
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 100 100meg
  let vdrive = v(drive)
  let vctrl = v(ctrl)
  wrdata cmfb_$hold{}_0p_voltage.dat vdrive vctrl
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 100 100meg
  let idrive = i(vprobe)
  wrdata cmfb_$hold{}_0p_current.dat idrive
  set hold_high_done = 1
end
.endc
.end
