* Input pair, load bridge and trim DAC: the matched devices
.subckt core vdd vss inp inn tail foldp foldn outp outn cm_sense dac_bias dac_cas d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dh dhb

* input pair, 11 x 980 um a side, L = 6 um, body on tail
* Gate area of 64,700 um2 a side is the capacitance match to the 1 nF sensor.
xmpa0 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6  $ 7.4 nA/um, gm/Id near 17
xmpa1 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa2 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa3 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa4 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa5 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa6 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa7 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa8 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa9 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpa10 foldp inn tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb0 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6  $ 7.4 nA/um, gm/Id near 17
xmpb1 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb2 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb3 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb4 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb5 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb6 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb7 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb8 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb9 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6
xmpb10 foldn inp tail tail sky130_fd_pr__pfet_01v8 w=980 l=6 nf=20 ad=284.2 as=284.2 pd=1971.6 ps=1971.6

* load bridge, 2 units a side
xrlp1 outp rlp vss sky130_fd_pr__res_high_po_1p41 l=206.4  $ unit of the bias resistor
xrlp2 rlp cm_sense vss sky130_fd_pr__res_high_po_1p41 l=206.4
xrln1 outn rln vss sky130_fd_pr__res_high_po_1p41 l=206.4
xrln2 rln cm_sense vss sky130_fd_pr__res_high_po_1p41 l=206.4

* DAC of 0.156 uA unit sources, each with its own cascode and its own pair of unit switches;
* code up pushes outp up
* Every unit has the same size, so the bits keep their binary weights in every corner. Each
* switch carries one unit current, so every bit's switches drop the same voltage.
* bit 0, 1 unit
xpu0_0 us0_0 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ unit source, 32 um2 for matching
xpc0_0 uc0 dac_cas us0_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ unit cascode
xpwp0_0 outp db0 uc0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ unit switch in weak inversion, 0.15 V across it at ss_cold with the outputs at vocm
xpwn0_0 outn d0 uc0 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 1, 2 units
xpu1_0 us1_0 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1_0 uc1 dac_cas us1_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu1_1 us1_1 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1_1 uc1 dac_cas us1_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwp1_0 outp db1 uc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp1_1 outp db1 uc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn1_0 outn d1 uc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn1_1 outn d1 uc1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 2, 4 units
xpu2_0 us2_0 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2_0 uc2 dac_cas us2_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2_1 us2_1 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2_1 uc2 dac_cas us2_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2_2 us2_2 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2_2 uc2 dac_cas us2_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu2_3 us2_3 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2_3 uc2 dac_cas us2_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwp2_0 outp db2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp2_1 outp db2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp2_2 outp db2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp2_3 outp db2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn2_0 outn d2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn2_1 outn d2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn2_2 outn d2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn2_3 outn d2 uc2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 3, 8 units
xpu3_0 us3_0 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_0 uc3 dac_cas us3_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_1 us3_1 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_1 uc3 dac_cas us3_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_2 us3_2 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_2 uc3 dac_cas us3_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_3 us3_3 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_3 uc3 dac_cas us3_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_4 us3_4 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_4 uc3 dac_cas us3_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_5 us3_5 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_5 uc3 dac_cas us3_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_6 us3_6 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_6 uc3 dac_cas us3_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu3_7 us3_7 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc3_7 uc3 dac_cas us3_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwp3_0 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_1 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_2 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_3 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_4 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_5 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_6 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp3_7 outp db3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_0 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_1 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_2 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_3 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_4 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_5 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_6 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn3_7 outn d3 uc3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 4, 16 units
xpu4_0 us4_0 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_0 uc4 dac_cas us4_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_1 us4_1 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_1 uc4 dac_cas us4_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_2 us4_2 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_2 uc4 dac_cas us4_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_3 us4_3 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_3 uc4 dac_cas us4_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_4 us4_4 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_4 uc4 dac_cas us4_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_5 us4_5 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_5 uc4 dac_cas us4_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_6 us4_6 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_6 uc4 dac_cas us4_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_7 us4_7 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_7 uc4 dac_cas us4_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_8 us4_8 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_8 uc4 dac_cas us4_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_9 us4_9 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_9 uc4 dac_cas us4_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_10 us4_10 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_10 uc4 dac_cas us4_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_11 us4_11 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_11 uc4 dac_cas us4_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_12 us4_12 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_12 uc4 dac_cas us4_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_13 us4_13 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_13 uc4 dac_cas us4_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_14 us4_14 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_14 uc4 dac_cas us4_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu4_15 us4_15 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc4_15 uc4 dac_cas us4_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwp4_0 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_1 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_2 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_3 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_4 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_5 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_6 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_7 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_8 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_9 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_10 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_11 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_12 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_13 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_14 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp4_15 outp db4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_0 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_1 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_2 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_3 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_4 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_5 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_6 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_7 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_8 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_9 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_10 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_11 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_12 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_13 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_14 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn4_15 outn d4 uc4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* bit 5, 32 units
xpu5_0 us5_0 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_0 uc5 dac_cas us5_0 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_1 us5_1 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_1 uc5 dac_cas us5_1 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_2 us5_2 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_2 uc5 dac_cas us5_2 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_3 us5_3 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_3 uc5 dac_cas us5_3 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_4 us5_4 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_4 uc5 dac_cas us5_4 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_5 us5_5 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_5 uc5 dac_cas us5_5 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_6 us5_6 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_6 uc5 dac_cas us5_6 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_7 us5_7 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_7 uc5 dac_cas us5_7 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_8 us5_8 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_8 uc5 dac_cas us5_8 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_9 us5_9 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_9 uc5 dac_cas us5_9 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_10 us5_10 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_10 uc5 dac_cas us5_10 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_11 us5_11 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_11 uc5 dac_cas us5_11 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_12 us5_12 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_12 uc5 dac_cas us5_12 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_13 us5_13 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_13 uc5 dac_cas us5_13 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_14 us5_14 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_14 uc5 dac_cas us5_14 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_15 us5_15 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_15 uc5 dac_cas us5_15 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_16 us5_16 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_16 uc5 dac_cas us5_16 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_17 us5_17 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_17 uc5 dac_cas us5_17 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_18 us5_18 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_18 uc5 dac_cas us5_18 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_19 us5_19 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_19 uc5 dac_cas us5_19 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_20 us5_20 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_20 uc5 dac_cas us5_20 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_21 us5_21 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_21 uc5 dac_cas us5_21 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_22 us5_22 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_22 uc5 dac_cas us5_22 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_23 us5_23 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_23 uc5 dac_cas us5_23 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_24 us5_24 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_24 uc5 dac_cas us5_24 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_25 us5_25 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_25 uc5 dac_cas us5_25 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_26 us5_26 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_26 uc5 dac_cas us5_26 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_27 us5_27 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_27 uc5 dac_cas us5_27 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_28 us5_28 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_28 uc5 dac_cas us5_28 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_29 us5_29 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_29 uc5 dac_cas us5_29 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_30 us5_30 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_30 uc5 dac_cas us5_30 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpu5_31 us5_31 dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc5_31 uc5 dac_cas us5_31 vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwp5_0 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_1 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_2 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_3 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_4 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_5 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_6 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_7 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_8 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_9 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_10 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_11 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_12 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_13 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_14 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_15 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_16 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_17 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_18 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_19 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_20 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_21 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_22 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_23 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_24 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_25 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_26 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_27 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_28 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_29 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_30 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwp5_31 outp db5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_0 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_1 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_2 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_3 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_4 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_5 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_6 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_7 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_8 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_9 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_10 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_11 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_12 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_13 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_14 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_15 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_16 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_17 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_18 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_19 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_20 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_21 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_22 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_23 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_24 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_25 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_26 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_27 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_28 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_29 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_30 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwn5_31 outn d5 uc5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* half-step unit, into outn while hold is high
xpuh ush dac_bias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=16 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpch uch dac_cas ush vdd sky130_fd_pr__pfet_01v8 w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpwh outn dhb uch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpwd vss dh uch vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42  $ dumped after done
.ends core
