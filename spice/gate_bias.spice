* Gate bias: pseudo-resistors to vicm, and switches closed while hold is high
.subckt gate_bias vdd vss inp inn vicm hold

* Every junction here sits on vicm, so no leakage current flows into a gate at the operating point.
* inp
xprinp1 minp minp vicm vicm sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58  $ back to back, well on vicm
xprinp2 minp minp inp vicm sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
xnsinp inp hold vicm vicm sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ isolated p-well in deep n-well on vicm, wide for fast differential settling
* inn
xprinn1 minn minn vicm vicm sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
xprinn2 minn minn inn vicm sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58
xnsinn inn hold vicm vicm sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ isolated p-well in deep n-well on vicm
.ends gate_bias
