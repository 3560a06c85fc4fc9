* Hold, high for a first operating point and low from then on
* The nodes that hang on pseudo-resistors while hold is low get their driven side's values from the
* first point as nodesets. Without them ngspice can leave such a node anywhere that its current
* tolerance allows (design notes, "False operating point with hold low").
.param hold_level={vdd} settle_tail=0.6 settle_dac_bias=1 settle_dac_cas=0.5 settle_vicm=0.5
vhold hold 0 {hold_level}
.nodeset v(xdut.tail_bias)={settle_tail} v(xdut.xbias.ftm)={settle_tail}
.nodeset v(xdut.dac_bias_f)={settle_dac_bias} v(xdut.xfilter.fbm)={settle_dac_bias}
.nodeset v(xdut.dac_cas_f)={settle_dac_cas} v(xdut.xfilter.fcm)={settle_dac_cas}
.nodeset v(inp)={settle_vicm} v(inn)={settle_vicm} v(xdut.xgate.minp)={settle_vicm} v(xdut.xgate.minn)={settle_vicm}
