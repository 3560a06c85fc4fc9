* CMFB amplifier: diode-loaded pair, its load mirrored into the top sources
.subckt cmfb vdd vss cm_sense vocm cmfb_bias cmfb_ctrl

xntail ctail cmfb_bias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA
xnsense csense cm_sense nss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnref cmfb_ctrl vocm nrs vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* degeneration: gm / 3.3, so the loop crosses before the far poles with no external load
xrss nss ctail vss sky130_fd_pr__res_high_po_1p41 l=141.5
xrrs nrs ctail vss sky130_fd_pr__res_high_po_1p41 l=141.5
xpsense csense csense vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpref cmfb_ctrl cmfb_ctrl vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ low impedance, pole far out
.ends cmfb
