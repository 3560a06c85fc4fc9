* StrongARM latch with SR hold and output inverter

.subckt latch vdd vss outp outn latch_clk cmp

* Every pfet uses l=0.25 or more because minimum-length pfet_01v8 leaks about
* 30 nA each at ff_hot, and the latch must draw nothing between decisions.

* clock buffers
* The tail is clocked two inverters after the precharge devices, so it never
* conducts while a precharge device is still on. That overlap, which a slow
* latch_clk edge makes long, turns precharge mismatch into offset.
xk1p clk_b latch_clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk1n clk_b latch_clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* drives four precharge gates
xk2p clk_pre clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
xk2n clk_pre clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
* delay for the tail
xk3p clk_d clk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk3n clk_d clk_pre vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk4p clk_tail clk_d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xk4n clk_tail clk_d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* tail
* weak, so the pair integrates longer
xtail tail clk_tail vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair
* 12 um2 each for 1.4 mV sigma
xinp dp outp tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xinn dn outn tail vss sky130_fd_pr__nfet_01v8 w=8 l=1.5 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* cross-coupled pair
* nfet offset is divided by about 12
xcnp lp ln dp vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnn ln lp dn vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* pfets act after the decision
xcpp lp ln vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpn ln lp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* small, reset within 10 ns
xrlp lp clk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrln ln clk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdp dp clk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrdn dn clk_pre vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* buffers
* Two inverters on each side keep the SR latch off lp and ln. Driven directly,
* the NAND whose output is about to switch loads its node more, and the latch
* then favours its previous decision by several mV.
xbp1p lpi lp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp1n lpi lp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn1p lni ln vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn1n lni ln vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbp2p set_n lpi vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbp2n set_n lpi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbn2p reset_n lni vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbn2n reset_n lni vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SR latch, set_n low gives q high
* stacked nfets doubled
xsap q set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsan q set_n sq vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsbn sq qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrap qb reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xran qb reset_n sqb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xrbn sqb q vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output inverter
* drives one logic input
xop cmp qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xon cmp qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends latch
