* DAC bias filter, bypassed while hold is high
.subckt dac_filter vdd vss dac_bias dac_cas bias_f cas_f dh

* Wells and p-wells sit on the driven side, so no junction leaks onto the held node.
* source line
xpfb1 fbm fbm dac_bias dac_bias sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ pseudo-resistor
xpfb2 fbm fbm bias_f dac_bias sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfb bias_f dh dac_bias dac_bias sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ start-up charge path, isolated p-well in deep n-well on dac_bias
xcfb bias_f vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50  $ 5 pF, under 1 Hz

* cascode line
xpfc1 fcm fcm dac_cas dac_cas sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfc2 fcm fcm cas_f dac_cas sky130_fd_pr__pfet_01v8 w=0.42 l=10 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnfc cas_f dh dac_cas dac_cas sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ isolated p-well in deep n-well on dac_cas
xcfc cas_f vdd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
.ends dac_filter
