* gm_cell: telescopic transconductor with continuous-time CMFB on the load gates

.subckt gm_cell inp inn outp outn senp senn vcm vcmc vbn vbcn vbcp vdd vss

* input pair, 12.8 um2 a device for offset
XMP1 dn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=32 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMP2 dp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=32 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* tail, 80 mirror units
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=120 nf=20 ad=17.4 as=19.1 pd=5.8 ps=18.4

* NMOS cascodes
XMC1 outn vbcn dn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=32 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9
XMC2 outp vbcn dp vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=32 nf=8 ad=4.64 as=5.8 pd=2.32 ps=10.9

* PMOS loads
* The loads are lvt so that vcmc sits high enough for the NMOS sense pairs,
* and long because they see only about 0.4 V.
XML1 sn vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=170 nf=10 ad=24.6 as=29.6 pd=2.9 ps=37.5
XML2 sp vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=170 nf=10 ad=24.6 as=29.6 pd=2.9 ps=37.5

* PMOS cascodes, standard Vt for output resistance
XMK1 outn vbcp sn vdd sky130_fd_pr__pfet_01v8 L=0.6 W=120 nf=10 ad=17.4 as=20.9 pd=2.9 ps=27.5
XMK2 outp vbcp sp vdd sky130_fd_pr__pfet_01v8 L=0.6 W=120 nf=10 ad=17.4 as=20.9 pd=2.9 ps=27.5

* CMFB diode, 1/8 of a load with its own cascode
* At balance it carries the sense pairs' reference halves (about 52 uA) and
* about half of the trim tail (10 uA).
XMD dd vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.8 W=21.3 nf=2 ad=3.09 as=6.18 pd=0.58 ps=22.6
XMDC vcmc vbcp dd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=16 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.2

* CMFB sense pairs
* The sense gates have their own pins (senp, senn), tied to outp and outn at
* every instance, so that a testbench can open the common-mode loop.
* Both pairs are degenerated so that the common-mode loop crosses over well
* below the pole at vcmc. The sense devices are wide so that their sources sit
* high, which lets the resistors steer more current when the outputs are low.
XMS1 vdd senp s1 vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=9.6 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
XMS2 vcmc vcm s2 vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=9.6 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
XMS3 vdd senn s3 vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=9.6 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
XMS4 vcmc vcm s4 vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=9.6 nf=2 ad=1.39 as=2.78 pd=10.2 ps=20.4
XRS1 s1 s2 vss sky130_fd_pr__res_high_po_0p35 L=120
XRS2 s3 s4 vss sky130_fd_pr__res_high_po_0p35 L=120

* sense sources, 26 uA each
XMI1 s1 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XMI2 s2 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XMI3 s3 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58
XMI4 s4 vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3.5 nf=1 ad=1.02 as=1.02 pd=7.58 ps=7.58

* slow CMFB path
* The degenerated pairs alone leave tens of millivolts of common-mode error and
* cannot absorb the load-to-tail mismatch. This small OTA integrates the
* remaining error on XCI and trims the diode current through the XMO pair.
XMA1 gi senp ta vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMA2 gr vcm ta vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB1 gi senn tb vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMB2 gr vcm tb vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMTA ta vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08
XMTB tb vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1.5 nf=1 ad=0.435 as=0.435 pd=2.08 ps=2.08
XMR gr gr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMM gi gr vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XCI gi vdd sky130_fd_pr__cap_mim_m3_1 W=28 L=28 MF=1

* trim pair
* The trim is a share of a tail-mirrored current, so it scales with the code
* and the integrator only corrects the residue. Its reference is gr, so the
* integrator settles with gi near gr (no mirror offset) and starts there
* because XCI and XMR both sit on vdd.
XMO1 vcmc gi to vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMO2 vdd gr to vss sky130_fd_pr__nfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTO to vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.ends gm_cell
