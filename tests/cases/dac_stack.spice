* Two-bit DAC stack in the core's style, devices renumbered as an extraction leaves them
.subckt core vdd vss outp outn dac_bias dac_cas d0 d1 db0 db1 dh dhb
X1 a_1# dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16
X2 a_2# dac_cas a_1# vdd sky130_fd_pr__pfet_01v8 w=1 l=2
X3 outp db0 a_2# vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X4 a_2# d0 outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X5 vdd dac_bias a_5# vdd sky130_fd_pr__pfet_01v8 w=2 l=16
X6 a_6# dac_cas a_5# vdd sky130_fd_pr__pfet_01v8 w=1 l=2
X7 a_7# dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16
X8 a_6# dac_cas a_7# vdd sky130_fd_pr__pfet_01v8 w=1 l=2
X9 outp db1 a_6# vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 mult=2 m=2
X10 outn d1 a_6# vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 mult=2 m=2
X11 a_11# dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16
X12 a_12# dac_cas a_11# vdd
+ sky130_fd_pr__pfet_01v8 w=1 l=2
X13 outn dhb a_12# vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X14 vss dh a_12# vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25
X15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16
.ends
