* Tail source, resistive fold, NMOS cascodes, PMOS top sources and the search load
.subckt fold vdd vss tail foldp foldn outp outn tail_bias cas_bias top_bias cmfb_ctrl dhb

xptaila tail tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=8 nf=16 ad=185.6 as=185.6 pd=1289.28 ps=1289.28  $ 160 uA, 32 x bias, two halves
xptailb tail tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=640 l=8 nf=16 ad=185.6 as=185.6 pd=1289.28 ps=1289.28

* folding resistors, 5 units in parallel, about 4.2 kOhm
xrfp0 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7  $ no 1/f noise
xrfp1 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp2 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp3 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp4 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn0 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn1 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn2 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn3 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn4 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7

* cascodes, 40 uA, weak inversion
xncp outp cas_bias foldp vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=20 ad=290 as=290 pd=2011.6 ps=2011.6  $ 20 x replica, low 1/f
xncn outn cas_bias foldn vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=20 ad=290 as=290 pd=2011.6 ps=2011.6

* top sources: fixed part and CMFB part
* The fixed part carries all but about 2.5 uA of the top current, so the CMFB part stays small and quiet.
xptp outp top_bias ftp vdd sky130_fd_pr__pfet_01v8 w=360 l=20 nf=18 ad=104.4 as=104.4 pd=730.44 ps=730.44  $ 36 uA, vdsat near 0.22 V
xrtp vdd ftp vss sky130_fd_pr__res_high_po_1p41 l=15.2  $ 0.13 V of degeneration against the 1/f noise
xptn outn top_bias ftn vdd sky130_fd_pr__pfet_01v8 w=360 l=20 nf=18 ad=104.4 as=104.4 pd=730.44 ps=730.44
xrtn vdd ftn vss sky130_fd_pr__res_high_po_1p41 l=15.2
xpcp outp cmfb_ctrl cdp vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ copy of the CMFB diode, about 2.5 uA
xrcp vdd cdp vss sky130_fd_pr__res_high_po_1p41 l=131.4  $ 30 kOhm, a quarter of its 1/f noise power
xpcn outn cmfb_ctrl cdn vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrcn vdd cdn vss sky130_fd_pr__res_high_po_1p41 l=131.4

* search load, closed while hold is high
* Four load units across the outputs about halve the differential load during the search, so a 16-step
* move swings the outputs about half as far and settles about twice as fast. The switch sits at the output
* common mode with only about 1 V on its gate, where an l=0.5 device barely conducts at ss_cold and
* its resistance then follows the common mode into vod. It is minimum length, which is safe here
* because it is held off with its gate 0.7 V above its source.
xrsp0 outp rsp vss sky130_fd_pr__res_high_po_1p41 l=206.4  $ load unit
xrsp1 rsp rsa vss sky130_fd_pr__res_high_po_1p41 l=206.4
xpsw rsa dhb rsb rsa sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 3.4 kOhm at ss_cold, well on rsa
xrsn1 rsb rsn vss sky130_fd_pr__res_high_po_1p41 l=206.4
xrsn0 rsn outn vss sky130_fd_pr__res_high_po_1p41 l=206.4
.ends fold
