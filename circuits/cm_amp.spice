* cm_amp: common-mode amplifier of one filter node, proportional and integral paths

* Two sense pairs compare each side of the node with vcm. The output-side current (x) is
* copied straight into the node's vcmc line, which is the fast proportional path. Tenth
* copies of both halves are subtracted on vi and integrated on XCI, and vi steers a share
* of a code-following current into vcmc, which removes the static error. Both paths share
* the sense pairs, so the node has one loop with one zero point.

.subckt cm_amp senp senn vcm vcmc vbn vdd vss

* sense pairs, gates only on the node
* 8 um2 a device keeps the node offset near 2 mV sigma.
XMA1 x senp sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMA2 y vcm sa vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMB1 x senn sb vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMB2 y vcm sb vss sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16

* sense tails, one unit of the tail mirror each
XMTA sa vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB sb vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* diodes and the proportional copy
* Low threshold, so the sense pairs stay saturated at ss and -20 C.
XMDX x x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMDY y y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48
XMPF vcmc x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=20 nf=10 ad=2.9 as=3.48 pd=2.9 ps=7.48

* integral path, tenth copies, long against their drain voltage
XMPX nx x vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPY vi y vdd vdd sky130_fd_pr__pfet_01v8_lvt L=4 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNX nx nx vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNM vi nx vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 pF puts the integral zero near 5 MHz, below the node loops' 10 to 110 MHz crossovers.
XCI vi vdd sky130_fd_pr__cap_mim_m3_1 W=31.6 L=31.6 MF=1

* integral output
* vi steers a share of twelve tail units against vcm, and the share is mirrored into vcmc.
* The correction is then a fraction of a current that follows the code, so a code step
* does not leave the integrator holding the previous code's current.
XMSI vdd vi si vss sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMSR pd vcm si vss sky130_fd_pr__nfet_01v8_lvt L=1 W=32 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMST si vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
XMPD pd pd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XMPC vcmc pd vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22

.ends cm_amp
