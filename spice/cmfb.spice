* CMFB amplifier: degenerated pair, proportional and integral paths into the CMFB diode
.subckt cmfb vdd vss cm_sense vocm cmfb_bias cmfb_ctrl

* pair with split tails, degenerated between its sources
* The tails carry no current through xrx, so the degeneration costs no headroom.
xntails ts cmfb_bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 2.5 uA, 4 um fingers as in every copy
xntailr tr cmfb_bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xnsense ds cm_sense ts vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ weak inversion, low vgs
xnref dr vocm tr vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrx ts tr vss sky130_fd_pr__res_high_po_1p41 l=78.4  $ 18 kOhm, sets the loop gm
xpls ds ds vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28  $ 1 um fingers, 4 um long as in every copy, for matching
xplr dr dr vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=4 nf=16 ad=4.64 as=4.64 pd=41.28 ps=41.28

* proportional path, folded so that every current into the CMFB diode is a sink
* The diode current then never has to turn negative, and cmfb_ctrl never runs to vdd when the
* outputs saturate.
xpfast nfd dr vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 nf=8 ad=2.32 as=2.32 pd=20.64 ps=20.64  $ half the reference side
xnfd nfd nfd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnfast cmfb_ctrl nfd vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpctrl cmfb_ctrl cmfb_ctrl cds vdd sky130_fd_pr__pfet_01v8 w=32 l=4 nf=2 ad=9.28 as=9.28 pd=65.16 ps=65.16  $ same as the CMFB parts
xrctrl vdd cds vss sky130_fd_pr__res_high_po_1p41 l=98.3

* integral path
* The integrator settles only where the two sides of the pair carry equal currents, so the output
* common mode holds vocm whatever share the fixed part carries. Both copies are one finger of their
* diode, so a corner that moves the finger ratio moves both alike.
xpintr vint dr vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16 of the reference side
xpints nid ds vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1/16 of the sense side
xnid nid nid vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 64 um2 for matching
xnim vint nid vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcint vint vss sky130_fd_pr__cap_mim_m3_1 w=99 l=99  $ 20 pF, sets the margin with hold high
xnint cmfb_ctrl vint nis vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ wide, so vint stays low where the PMOS clamp leaks
xri nis vss vss sky130_fd_pr__res_high_po_1p41 l=65.3  $ 15 kOhm, holds the integrator gain down at cold

* anti-windup clamps
* The PMOS clamp holds vint under about 1.1 V while the outputs sit at a rail, for example while the
* cascode gates come up at power-up, so the loop recovers within tens of microseconds. The weak NMOS
* clamp keeps vint off vss when a DC sweep saturates the outputs. Without it the dac sweep at tt
* lost convergence. Neither conducts more than a few nanoamperes while the loop regulates.
xnclamp vdd vocm vint vss sky130_fd_pr__nfet_01v8 w=0.42 l=16 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpclamp vss vss vint vint sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ well of its own on vint
.ends cmfb
