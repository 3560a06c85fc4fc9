* Constant-gm bias on the load's unit resistor, with start-up and references
.subckt bias vdd vss tail_bias cas_bias top_bias dac_bias dac_cas cmfb_bias vicm vocm dh dhb

* beta multiplier, 2.5 uA a branch at the pair's current density
xmb1 pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=6 nf=8 ad=97.44 as=97.44 pd=676.64 ps=676.64  $ pair density, 1/32 of a pair side
xmb2a nb pb rbx rbx sky130_fd_pr__pfet_01v8 w=735 l=6 nf=15 ad=213.15 as=213.15 pd=1478.7 ps=1478.7  $ K = 8.75 in four quarters, own well
xmb2b nb pb rbx rbx sky130_fd_pr__pfet_01v8 w=735 l=6 nf=15 ad=213.15 as=213.15 pd=1478.7 ps=1478.7
xmb2c nb pb rbx rbx sky130_fd_pr__pfet_01v8 w=735 l=6 nf=15 ad=213.15 as=213.15 pd=1478.7 ps=1478.7
xmb2d nb pb rbx rbx sky130_fd_pr__pfet_01v8 w=735 l=6 nf=15 ad=213.15 as=213.15 pd=1478.7 ps=1478.7
xrb vdd rbx vss sky130_fd_pr__res_high_po_1p41 l=206.4  $ one load unit, gm = ln(K)/R
xnb1a pb nb nb1_s vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS mirror unit, 2.5 uA, long for low 1/f, two in series
xnb1b nb1_s nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2a nb nb nb2_s vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnb2b nb2_s nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up
xms1a stm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ weak pull-up, two in series
xms1b st vss stm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xms2 st nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ holds st low once running
xms3 pb st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ pulls pb down from zero

* tail and replica bias, 5 uA
xnta tail_raw nb nt_s vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 5 uA, two in series
xntb nt_s nb vss vss sky130_fd_pr__nfet_01v8 w=16 l=20 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* The tail diode is five 8 um fingers, as the tail is drawn, so that 196 fingers against 5 give
* 39.2 exactly. A 40 um finger carries about 6% less per um than an 8 um one at the same gate
* voltage, so every copy from tail_raw and tail_bias keeps fingers near 8 um as well.
xpt_0 tail_raw tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ 1/39.2 of the tail, long for low 1/f
xpt_1 tail_raw tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt_2 tail_raw tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt_3 tail_raw tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt_4 tail_raw tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* tail bias filter, bypassed while hold is high
* Bias noise turns differential when the trim unbalances the pair. The tail gates, about
* 60 pF, are the capacitor; wells and p-well sit on the driven side.
xpft1 ftm ftm tail_raw tail_raw sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58  $ pseudo-resistor, as in gate_bias
xpft2 ftm ftm tail_bias tail_raw sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.72 as=0.72 pd=5.58 ps=5.58  $ back to back
xnft tail_bias dh tail_raw tail_raw sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ start-up charge path, isolated p-well in deep n-well on tail_raw

* cascode replica, 1/20 of a fold side
xpr1 cas_bias tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ Ic/20
xpr2 fold_rep tail_bias vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3  $ I1/20, follows the tail ratio
xnr cas_bias cas_bias fold_rep vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16  $ 1/20 of a cascode, 25 um fingers as drawn
xrr0 fold_rep rr1 vss sky130_fd_pr__res_high_po_1p41 l=90.7  $ 2 in series, 20 x R_F
xrr1 rr1 vss vss sky130_fd_pr__res_high_po_1p41 l=90.7

* fast cascode replica while hold is high, ten copies of the replica on 2 x R_F
* Each copy is its own instance with the fingers of xpr1, xpr2 or xnr, because a change of finger
* count shifts the ratio by 0.1% at ss and 85 C, which is 0.5 mV on cas_bias. The sources hang on tail_raw, ahead of the tail
* filter, so the channel charge they give back at shut-down never reaches tail_bias.
* The switch opens on dhb before the footer cuts the branch on dh. cas_fast rises once the footer
* is off, and by then it is isolated.
xpf1_0 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16  $ copy of xpr1
xpf1_1 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_2 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_3 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_4 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_5 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_6 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_7 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_8 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf1_9 cas_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=8 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xpf2_0 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3  $ copy of xpr2
xpf2_1 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_2 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_3 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_4 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_5 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_6 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_7 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_8 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xpf2_9 fold_fast tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=39.2 l=8 nf=5 ad=11.37 as=11.37 pd=81.3 ps=81.3
xnf_0 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16  $ copy of xnr
xnf_1 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_2 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_3 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_4 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_5 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_6 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_7 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_8 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xnf_9 cas_fast cas_fast fold_fast vss sky130_fd_pr__nfet_01v8 w=50 l=10 nf=2 ad=14.5 as=14.5 pd=101.16 ps=101.16
xrf0 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7  $ 2 x 10 units, 2 x R_F
xrf1 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf2 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf3 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf4 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf5 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf6 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf7 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf8 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf9 fold_fast rf_mid vss sky130_fd_pr__res_high_po_1p41 l=90.7
xrf10 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3  $ lower half shorter by the footer
xrf11 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf12 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf13 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf14 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf15 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf16 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf17 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf18 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xrf19 rf_mid rf_foot vss sky130_fd_pr__res_high_po_1p41 l=90.3
xnff_0 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58  $ footer, 9 Ohm in all
xnff_1 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_2 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_3 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_4 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_5 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_6 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_7 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_8 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
xnff_9 rf_foot dh vss vss sky130_fd_pr__nfet_01v8 w=25 l=0.5 nf=1 ad=7.25 as=7.25 pd=50.58 ps=50.58
* cas_bias sits near 0.9 V at ss_cold with the lower fold nodes, where the PMOS alone barely
* conducts, so the switch is a CMOS pair and the PMOS has its own n-well on cas_fast.
xpsc cas_bias dhb cas_fast cas_fast sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32  $ switch, wide because its resistance adds to that of the fast replica
xnsc cas_bias dh cas_fast vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* top source bias, 1/10 of the fixed part with 10 times its degeneration
* It follows the tail diode, as the cascode replica does, so the fixed part tracks the cascode current.
xptc ntd tail_raw vdd vdd sky130_fd_pr__pfet_01v8 w=27.8 l=8 nf=3 ad=8.06 as=8.06 pd=57.34 ps=57.34  $ 3.4 uA, leaves the CMFB part about 4 uA
xntd ntd ntd vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ low density, low vdsat
xntop top_bias ntd vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ top_bias sits near 0.25 V at ss, -20 C, 1.7 V
xptop top_bias top_bias tdeg vdd sky130_fd_pr__pfet_01v8 w=36 l=10 nf=2 ad=10.44 as=10.44 pd=73.16 ps=73.16
xrtop vdd tdeg vss sky130_fd_pr__res_high_po_1p41 l=159.7

* DAC source bias, 2.5 uA
xnd1a dac_bias nb nd1_s vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ NMOS unit, two in series
xnd1b nd1_s nb vss vss sky130_fd_pr__nfet_01v8 w=8 l=20 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpd1_0 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 DAC units, 0.156 uA each
xpd1_1 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_2 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_3 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_4 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_5 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_6 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_7 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_8 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_9 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_10 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_11 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_12 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_13 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_14 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd1_15 dac_bias dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode bias from a replica of the unit and its cascode
* The replica units run in triode and the cascode copy, a diode at 12 times a unit's current, drops
* more than the DAC's cascodes do. The DAC units then keep about 0.3 V across them, and the cascodes
* take the rest down to the outputs. dac_cas falls to 0.23 V at ss_hot_reslow, so the sink is one
* low-density NMOS, not a stacked nb mirror.
xpr_0 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 15 DAC units, in triode at 0.8 of their current
xpr_1 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_2 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_3 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_4 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_5 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_6 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_7 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_8 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_9 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_10 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_11 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_12 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_13 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr_14 dac_rep dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpcr dac_cas dac_cas dac_rep vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit cascode copy, body on vdd as in the DAC
xnd2 dac_cas dac_sink vss vss sky130_fd_pr__nfet_01v8 w=24 l=8 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48  $ 1.9 uA, 12 units, 0.8 of the replica's 15

* sink reference from four DAC units
* The sink is mirrored from copies of the unit, so its ratio to the replica is set by the DAC's own
* devices and dac_cas does not move with the CMFB's bias current.
xps_0 dac_sink dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ DAC unit
xps_1 dac_sink dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps_2 dac_sink dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xps_3 dac_sink dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnds dac_sink dac_sink vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16  $ 1/3 of xnd2, 4 um fingers as in xnd2

* CMFB tail bias
xnc cmfb_bias cmfb_bias vss vss sky130_fd_pr__nfet_01v8 w=32 l=8 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64  $ 2.5 uA, wide for a low vdsat in every copy
xpc cmfb_bias pb vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=6 nf=8 ad=97.44 as=97.44 pd=676.64 ps=676.64  $ copy of mb1

* input common mode: pair replica below a headroom drop
xrm vdd vm vss sky130_fd_pr__res_high_po_1p41 l=381.3  $ 0.35 V for the tail
xpm vicm vicm vm vm sky130_fd_pr__pfet_01v8 w=540 l=6 nf=12 ad=156.6 as=156.6 pd=1086.96 ps=1086.96  $ pair density at 4 uA
xnma vicm nb nm_s vss sky130_fd_pr__nfet_01v8 w=12.8 l=20 nf=1 ad=3.71 as=3.71 pd=26.18 ps=26.18  $ 4 uA sink, two in series
xnmb nm_s nb vss vss sky130_fd_pr__nfet_01v8 w=12.8 l=20 nf=1 ad=3.71 as=3.71 pd=26.18 ps=26.18

* fast input common mode while hold is high, 10 x the reference branch
* The diode is shorter than xpm to keep the gate load light. Its width and the sink's are set so
* that vicm_fast lands within 5 mV of vicm over the corners.
xrmf vdd vm_fast vss sky130_fd_pr__res_high_po_1p41 l=37.36  $ 1/10 of xrm
xpmfa vicm_fast vicm_fast vm_fast vm_fast sky130_fd_pr__pfet_01v8 w=765 l=2 nf=17 ad=221.85 as=221.85 pd=1539.86 ps=1539.86
xpmfb vicm_fast vicm_fast vm_fast vm_fast sky130_fd_pr__pfet_01v8 w=765 l=2 nf=17 ad=221.85 as=221.85 pd=1539.86 ps=1539.86
xnmfa vicm_fast dh nmf_d vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ footer
xnmfb nmf_d nb nmf_s vss sky130_fd_pr__nfet_01v8 w=33.3 l=5 nf=1 ad=9.66 as=9.66 pd=67.18 ps=67.18  $ 40 uA sink, two in series, 4% wider for the short stack
xnmfc nmf_s nb vss vss sky130_fd_pr__nfet_01v8 w=33.3 l=5 nf=1 ad=9.66 as=9.66 pd=67.18 ps=67.18
xnsm vicm dh vicm_fast vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58  $ switch, NMOS because vicm is low

* output common mode at 0.53 of the supply
* The fold nodes sit near 0.33 V hot, so vocm comes down to leave the top sources and the DAC
* stack their flat gds at the high output while the cascodes keep 0.4 V at the low output.
xro1 vdd vocm vss sky130_fd_pr__res_high_po_1p41 l=1220
xro2 vocm vss vss sky130_fd_pr__res_high_po_1p41 l=1376
.ends bias
