* gm_cell: telescopic transconductor, loads that follow the cell's own tail, trimmed by its node's common-mode loop

* Each filter node has one common-mode loop: the cm_amp on that node and the trim sinks of
* every cell that drives it, all on the node's vcmc line. The PMOS loads do not take part.
* Each side's load carries about 0.6 of the tail at every code. The pair takes 0.5 and the
* trim sink the remaining 0.1, and the loop only moves that trim. The trims mirror a diode
* share (XMRD) that every cell puts on its vcmc line, so the mirror ratio is 6 whether a line
* serves one cell (node 2) or three (node 1).
* A quarter of each load is biased from vbp, which lpf_bias derives from the DAC's current.
* The other three quarters follow this cell's own tail through a sense copy of the pair, so
* when the inputs fall far enough to take the tail out of saturation, the loads lose their
* current with it. The cell then pushes only 0.15 of its tail a side into its outputs
* against 0.1 of trim, which the node's loop absorbs, so a feedback cell starved by a low
* node 2 cannot drive node 1 to the rail.

.subckt gm_cell inp inn outp outn vcmc vbn vbcn vbcp vbp vdd vss

* input pair
* The width trades HD3 against the tail's voltage. A narrower pair runs at a higher overdrive
* once calibrated, which HD3 at ss needs, but its larger VGS leaves the tails near 0.32 V at ff
* and code 63, where the tail device is no longer stiff. The cells' output common mode then
* follows their input common mode, and node 1 and node 2 oscillate after a code step (56 and
* 60 um both do). 64 um keeps the tails at 0.33 V there and 0.32 V at code 63 at ss.
* 25.6 um2 a device gives about 1.1 mV of offset sigma. The pair sits in its own p-well in a
* deep n-well with the body on the tail, because body effect would cost the tail about 50 mV.
XMP1 dn inp tail tail sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XMP2 dp inn tail tail sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22

* tail, 72 units of the shared mirror
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.76 as=42.92 pd=20.88 ps=29.46

* NMOS cascodes
* Short and wide, so that they keep their saturation margin at code 63 at ff, 2.2 mA a tail.
XMC1 outn vbcn dn vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XMC2 outp vbcn dp vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22

* common-mode trim, 0.1 of the tail a side at the nominal point
* The sinks sit under the cascodes so that they add no conductance at the outputs.
XMR1 dn vcmc vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XMR2 dp vcmc vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=2 ad=0.87 as=1.74 pd=0.58 ps=7.16
XMRD vcmc vcmc vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS loads, a quarter from vbp and three quarters from the tail sense
* Standard threshold for output resistance: gm/gds is about 50 here against 12 for the low
* threshold device at the same drain voltage. The width keeps VDSAT near 0.18 V at 1.1 mA.
XMLA1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=144 nf=18 ad=20.88 as=23.2 pd=5.22 ps=21.8
XMLA2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=144 nf=18 ad=20.88 as=23.2 pd=5.22 ps=21.8
XMLB1 sn vbq vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=432 nf=54 ad=62.64 as=64.96 pd=15.66 ps=32.24
XMLB2 sp vbq vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=432 nf=54 ad=62.64 as=64.96 pd=15.66 ps=32.24

* tail sense
* Four tail units feed a copy of the pair at its current density, one device on each input,
* so the copy's source follows the tail's and its current falls as the tail's does. Its
* 1/18 of the tail runs into a cascoded copy of a load at the loads' density, 8.1 times
* smaller than the 54 fingers a side, which gives 0.45 of the tail a side. Half the sense
* current gave code steps twice the common-mode excursion, because the diode's pole
* with the loads' gates doubles.
XMTS ts vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=16 nf=4 ad=2.32 as=3.48 pd=1.16 ps=9.74
XMS1 vbq inp ts tail sky130_fd_pr__nfet_01v8_lvt L=0.4 W=3.56 nf=1 ad=1.03 as=1.03 pd=7.7 ps=7.7
XMS2 vbq inn ts tail sky130_fd_pr__nfet_01v8_lvt L=0.4 W=3.56 nf=1 ad=1.03 as=1.03 pd=7.7 ps=7.7
XMLD sq vbq vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=53.32 nf=8 ad=7.73 as=9.66 pd=2.32 ps=16.23
XMKD vbq vbcp sq vdd sky130_fd_pr__pfet_01v8 L=0.35 W=23.7 nf=4 ad=3.44 as=5.15 pd=1.16 ps=13.59

* PMOS cascodes
* VDSAT 0.22 V at 1.1 mA, and a small drain on the output node.
XMK1 outn vbcp sn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=256 nf=32 ad=37.12 as=39.44 pd=9.28 ps=25.86
XMK2 outp vbcp sp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=256 nf=32 ad=37.12 as=39.44 pd=9.28 ps=25.86

.ends gm_cell
