* gm_replica: one-eighth copy of gm_cell for the calibration loop

.subckt gm_replica inp inn outp outn irep vcmc vbcn en vdd vss

* enable inverter
XIEp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mirror diode, irep sets the tail (1:1.25)
XMDT irep irep vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=10.8 nf=2 ad=1.57 as=3.13 pd=11.4 ps=22.8
XMOFF irep enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail, one eighth of the main tail
XMT tail irep vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=15 nf=3 ad=2.9 as=2.9 pd=21.2 ps=21.2

* input pair, one eighth of the main pair
XMP1 dn inp tail vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2 dp inn tail vss sky130_fd_pr__nfet_01v8_lvt L=0.4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NMOS cascodes on the main cells' gate line
* The cascodes run at the main cells' current density, so the pair drains sit where the
* main pairs' drains sit.
XMC1 outn vbcn dn vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC2 outp vbcn dp vss sky130_fd_pr__nfet_01v8_lvt L=0.3 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS loads on a copy of vcmc
* The PMOS cascodes are left out because the integrator holds outp and outn
* at vcm, and the loads only set the common-mode current.
XSG1 vcmc en gl vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSG2 vcmc enb gl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSGU gl en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML1 outn gl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2
XML2 outp gl vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

.ends gm_replica
