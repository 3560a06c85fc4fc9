* Baysonde preamplifier, parent of every analog block
.include bias.spice
.include gate_bias.spice
.include core.spice
.include dac_filter.spice
.include fold.spice
.include cmfb.spice
.include latch.spice
.include dac_drive.spice

.subckt baysonde vdd vss inp inn outp outn latch_clk cmp hold code0 code1 code2 code3 code4 code5
xbias vdd vss tail_bias cas_bias top_bias dac_bias dac_cas cmfb_bias vicm vocm dh dhb bias
xgate vdd vss inp inn vicm hold gate_bias
xfilter vdd vss dac_bias dac_cas dac_bias_f dac_cas_f dh dac_filter
xcore vdd vss inp inn tail foldp foldn outp outn cm_sense dac_bias_f dac_cas_f d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dh dhb core
xfold vdd vss tail foldp foldn outp outn tail_bias cas_bias top_bias cmfb_ctrl dhb cm_sense fold
xcmfb vdd vss cm_sense vocm cmfb_bias cmfb_ctrl cmfb
xlatch vdd vss outp outn latch_clk cmp latch
xdrive vdd vss code0 code1 code2 code3 code4 code5 hold d0 d1 d2 d3 d4 d5 db0 db1 db2 db3 db4 db5 dh dhb dac_drive

* estimated wire loads between blocks, until the parent is drawn
xwop outp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwon outn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwfp foldp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwfn foldn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwt tail vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xwcm cm_sense vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwcc cmfb_ctrl vss sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xwip inp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xwin inn vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends baysonde
