* Tail source, resistive fold, NMOS cascodes, PMOS top sources and the search load
.subckt fold vdd vss tail foldp foldn outp outn tail_bias cas_bias top_bias cmfb_ctrl dhb cm_sense

xptaila tail tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=784 l=8 nf=98 ad=227.36 as=227.36 pd=1624.84 ps=1624.84  $ 196 uA, 39.2 x bias in its 8 um fingers, two halves; the extra gm1 makes up alpha
xptailb tail tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=784 l=8 nf=98 ad=227.36 as=227.36 pd=1624.84 ps=1624.84

* folding resistors, 10 units in parallel, about 2.1 kOhm
xrfp0 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7  $ no 1/f noise; fold node near 0.33 V hot, so the cascode keeps 0.4 V at the low output
xrfp1 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp2 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp3 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp4 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp5 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp6 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp7 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp8 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfp9 foldp vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn0 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn1 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn2 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn3 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn4 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn5 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn6 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn7 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn8 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrfn9 foldn vss vss sky130_fd_pr__res_high_po_1p41 l=90.7

* cascodes, 40 uA, weak inversion
xncp outp cas_bias foldp vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2  $ 20 x replica in its 25 um fingers, low 1/f
xncn outn cas_bias foldn vss sky130_fd_pr__nfet_01v8 w=1000 l=10 nf=40 ad=290 as=290 pd=2023.2 ps=2023.2

* top sources: fixed part and CMFB part
* The fixed part carries all but about 4 uA of the top current, so the CMFB part stays small and quiet.
* The proportional path alone sinks about 1.3 uA from the CMFB diode, and the CMFB part needs
* enough above that for the integrator to absorb the fixed part's mismatch (0.5 uA rms).
* At ss_cold the CMFB part needs a large Vsg, so it is wide and lightly degenerated. That keeps
* cmfb_ctrl high enough for the integrator's sink to stay in saturation, and leaves the loop room
* for a few uA more on one side.
xptp outp top_bias ftp vdd sky130_fd_pr__pfet_01v8 w=360 l=10 nf=18 ad=104.4 as=104.4 pd=730.44 ps=730.44  $ 34.6 uA, vdsat near 0.16 V so its gds stays flat at the high output
xrtp vdd ftp vss sky130_fd_pr__res_high_po_1p41 l=15.2  $ 0.13 V of degeneration against the 1/f noise
xptn outn top_bias ftn vdd sky130_fd_pr__pfet_01v8 w=360 l=10 nf=18 ad=104.4 as=104.4 pd=730.44 ps=730.44
xrtn vdd ftn vss sky130_fd_pr__res_high_po_1p41 l=15.2
xpcp outp cmfb_ctrl cdp vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16  $ copy of the CMFB diode, about 4 uA
xrcp vdd cdp vss sky130_fd_pr__res_high_po_1p41 l=98.3  $ 22.5 kOhm against the 1/f noise, 0.09 V at 4 uA
xpcn outn cmfb_ctrl cdn vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16
xrcn vdd cdn vss sky130_fd_pr__res_high_po_1p41 l=98.3

* search load, closed while hold is high
* Four load units across the outputs halve the differential load during the search, so a 16-step move
* swings vod half as far and settles twice as fast. It carries no current at vod = 0, so the code found
* does not move. The switch is minimum length because at ss_cold an l=0.5 device barely conducts with
* about 1 V on its gate, and its resistance then follows the common mode into vod. Its n-well is on
* cm_sense, at the common mode of its source and drain, so it has no body effect and neither junction
* opens for one sign of vod alone.
xrsp0 outp rsp vss sky130_fd_pr__res_high_po_1p41 l=206.4  $ load unit
xrsp1 rsp rsa vss sky130_fd_pr__res_high_po_1p41 l=206.4
xpsw rsa dhb rsb cm_sense sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ about 3.4 kOhm at ss_cold
xrsn1 rsb rsn vss sky130_fd_pr__res_high_po_1p41 l=206.4
xrsn0 rsn outn vss sky130_fd_pr__res_high_po_1p41 l=206.4
.ends fold
