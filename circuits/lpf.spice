* lpf: fourth-order gm-C low-pass, two biquads and their bias

.subckt lpf inp inn outp outn itail vcm vbcn vdd vss

XBIAS itail vbn vcm vbcn vbcp vbp vdd vss lpf_bias

* estimated bias lines running past all eight cells
Cwire_vbn vbn vss 60f
Cwire_vbcn vbcn vss 60f
Cwire_vbcp vbcp vss 60f
Cwire_vbp vbp vss 60f

* signal path
XBQ1 inp inn midp midn vcm vbn vbcn vbcp vbp vdd vss biquad
XBQ2 midp midn outp outn vcm vbn vbcn vbcp vbp vdd vss biquad

* estimated wire between the biquads
Cwire_midp midp vss 10f
Cwire_midn midn vss 10f

.ends lpf

.subckt lpf_bias itail vbn vcm vbcn vbcp vbp vdd vss

* tail mirror diode, 12 units for the cells' 72
XMREF itail itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06

* tail line
* The tails' gates hang on vbn behind 300 ohm, and the load reference takes its gate from
* the diode itself, which carries a zero at the resistor's RC with the tails' 30 pF (9 ns).
* vbp drives a quarter of each cell's loads, 7 pF of gates on the reference's 1/gm (about
* 0.3 kohm at the nominal code), so on a code step that quarter leads the tails by a few
* nanoseconds. The other three quarters follow each cell's tail sense on vbn, behind the
* pole of the cell's sense diode. The tails settle with a time constant near 30 ns.
XRF itail vbn vss sky130_fd_pr__res_high_po_5p73 L=4

* load reference
* Twenty-four units give twice itail, and XMFC, with its gate on vcm, holds their drain near
* the tails' voltage. The PMOS pair is a cascoded copy of the load and its cascode at the
* same 8 um finger, its gate taken from the cascode drain. XMFL at 40 fingers, with a third
* of the tail, sets every load finger on vbp to the density at which a load's 72 fingers
* would carry 0.6 of the tail, so the 18 on vbp carry 0.15 a side at every code.
XMFS fc itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=96 nf=24 ad=13.92 as=15.08 pd=6.96 ps=15.54
XMFC vbp vcm fc vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=96 nf=24 ad=13.92 as=15.08 pd=6.96 ps=15.54
XMFL sr vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=320 nf=40 ad=46.4 as=48.72 pd=11.6 ps=28.18
XMFK vbp vbcp sr vdd sky130_fd_pr__pfet_01v8 L=0.35 W=144 nf=18 ad=20.88 as=23.2 pd=5.22 ps=21.8

* PMOS cascode bias
* XMKC copies the cascodes at their current density and XMKT, a short triode copy of the
* loads, adds the loads' drain voltage under it, so the loads keep about 0.3 V from vdd at
* every code. A plain diode at a higher density fails at code 0 at ss, where the devices
* run near weak inversion and the density step shrinks to tens of millivolts.
XMKT yk vbcp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=4 ad=0.58 as=0.87 pd=1.16 ps=3.74
XMKC vbcp vbcp yk vdd sky130_fd_pr__pfet_01v8 L=0.35 W=24 nf=8 ad=3.48 as=4.35 pd=2.32 ps=8.9
XMKS vbcp vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=16 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74

* cascode line decoupling
* Both cascode lines see the sources of every cell's cascodes through their gate
* capacitance. Without these caps a large common-mode swing after a code step moves
* vbcp by several hundred millivolts and all cells with it. The drawn biquad adds about
* 25 fF a side from each node 1 to vbcp, and with 40 and 30 um plates the step from code
* 27 to 63 at ff then left the second biquad swinging until it latched; twice the area
* settles it within 7 mV.
XCBP vbcp vdd sky130_fd_pr__cap_mim_m3_1 W=57 L=57 MF=1
XCBN vbcn vss sky130_fd_pr__cap_mim_m3_1 W=42.5 L=42.5 MF=1

* NMOS cascode bias
* XMRP copies the input pair at its current density with its gate on vcm, so rt sits at the
* tails' voltage at every code and corner, and its width follows the pair's (64 um). XMCD
* runs at several times the cascodes' density, which puts the pair drains a fixed step above
* the tail.
XMRP vdd vcm rt rt sky130_fd_pr__nfet_01v8_lvt L=0.4 W=6.22 nf=1 ad=1.8 as=1.8 pd=13.02 ps=13.02
XMRS rt vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
XMCD vbcn vbcn rt vss sky130_fd_pr__nfet_01v8_lvt L=0.8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCL sc vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
XMCK vbcn vbcp sc vdd sky130_fd_pr__pfet_01v8 L=0.35 W=32 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74

.ends lpf_bias
