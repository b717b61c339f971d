* sc_res: two-half switched-capacitor resistor with drive reversal

.subckt sc_res vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd

* replica drive reversal, rv low gives rinp = vrp
XRV1 rinp rv vrp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV2 rinp rv_b vrn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV3 rinn rv vrn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRV4 rinn rv_b vrp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* half A, dumps on phi1 and charges on phi2
* Each plate is 28.49 um square (1.641 pF, 6.56 pF for the four). The account of the loop's
* landing at tt puts the whole circuit at gm = 1.0985*Cs*fclk: chord compression +1.32%, tap
* droop +1.43%, switches, X and the integrator +4.65%, and the kit cells as laid, the logic's
* timing and the wiring +2.14% (calibration loop's document, sizing of Cs). For the filter's
* 300 MHz at tt that asks 6.48 pF; 6.56 pF lands tt 1.2% high and keeps ss, whose HD3 needs
* the overdrive of its upper codes, at 299.5 MHz.
* The switches are W = 80 um. At W = 40 um one switch had 297 ohm at ss, so a plate and its
* two switches settled with about 1.0 ns, the plates were still ramping when the 3.7 ns phases
* of the kit cells as laid ended, and the landing followed the cells' delays. Twice the width
* halves that by scaling; no run measured the W = 80 um switch's resistance.
* The bottom plates go to the taps through one switch each, so the
* reversal costs no series resistance. pa_b/na_b already hold the phase.
XCAP ap_t ap_b sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCAN an_t an_b sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XAXP xp phi1_b ap_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XAXN xn phi1_b an_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XACP vcm phi2_b ap_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XACN vcm phi2_b an_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XABP1 vrp pa_b ap_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XABP2 vrn na_b ap_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XABN1 vrn pa_b an_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XABN2 vrp na_b an_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

* half B, dumps on phi2 and charges on phi1
XCBP bp_t bp_b sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCBN bn_t bn_b sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XBXP xp phi2_b bp_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBXN xn phi2_b bn_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBCP vcm phi1_b bp_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBCN vcm phi1_b bn_t vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBBP1 vrp pb_b bp_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBBP2 vrn nb_b bp_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBBN1 vrn pb_b bn_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9
XBBN2 vrp nb_b bn_b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=80 nf=8 ad=11.6 as=14.5 pd=82.3 ps=102.9

.ends sc_res
