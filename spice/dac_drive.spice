* Gate drivers for the DAC steering switches

.subckt dac_drive vdd vss code0 code1 code2 code3 code4 code5 hold d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dh dhb

* d5 and db5 drive 32 switch gates and their lines, about 55 fF, and settle within 4 ns at ss_cold.
* The pfets use l=0.25 because an off minimum-length pfet_01v8 with the whole supply across it
* leaks about 30 nA at ff_hot.

* bit 0
xdb0p db0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb0n db0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd0p d0 db0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd0n d0 db0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 1
xdb1p db1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb1n db1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1p d1 db1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1n d1 db1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 2
xdb2p db2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb2n db2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd2p d2 db2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd2n d2 db2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 3
xdb3p db3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb3n db3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p d3 db3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd3n d3 db3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 4
xdb4p db4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb4n db4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd4p d4 db4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd4n d4 db4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bit 5
xdb5p db5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdb5n db5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd5p d5 db5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd5n d5 db5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* half-step unit
xdhbp dhb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdhbn dhb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdhp dh dhb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdhn dh dhb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends dac_drive
