* sc_res: two-half switched-capacitor resistor with drive reversal

.subckt sc_res vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd

* replica drive reversal, rv low gives rinp = vrp
XRV1 rinp rv vrp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV2 rinp rv_b vrn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV3 rinn rv vrn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV4 rinn rv_b vrp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half A, dumps on phi1 and charges on phi2
* Each plate is 29.25 um square (1.728 pF, 6.91 pF for the four), which is
* 0.9545*gm_target/fclk for gm_target = 0.724 mS, one eighth of the 5.79 mS that puts the
* biquad's f0 at 532 MHz with its node capacitors at 0.98 of the W = 72 um design's. The
* 0.9545 is the calibration loop's account: chord compression +1.44%, tap droop +0.64%,
* switches, X and the integrator +2.90%, and the replica to main -0.27%.
* The bottom plates go to the taps through one switch each, so the
* reversal costs no series resistance. pa_b/na_b already hold the phase.
XCAP ap_t ap_b sky130_fd_pr__cap_mim_m3_1 W=29.25 L=29.25 MF=1
XCAN an_t an_b sky130_fd_pr__cap_mim_m3_1 W=29.25 L=29.25 MF=1
XAXP xp phi1_b ap_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XAXN xn phi1_b an_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XACP vcm phi2_b ap_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XACN vcm phi2_b an_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XABP1 vrp pa_b ap_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XABP2 vrn na_b ap_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XABN1 vrn pa_b an_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XABN2 vrp na_b an_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

* half B, dumps on phi2 and charges on phi1
XCBP bp_t bp_b sky130_fd_pr__cap_mim_m3_1 W=29.25 L=29.25 MF=1
XCBN bn_t bn_b sky130_fd_pr__cap_mim_m3_1 W=29.25 L=29.25 MF=1
XBXP xp phi2_b bp_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBXN xn phi2_b bn_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBCP vcm phi1_b bp_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBCN vcm phi1_b bn_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBBP1 vrp pb_b bp_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBBP2 vrn nb_b bp_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBBN1 vrn pb_b bn_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7
XBBN2 vrp nb_b bn_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=40 nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7

.ends sc_res
