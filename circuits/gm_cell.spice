* gm_cell: telescopic transconductor, loads fed forward from the tail, trimmed by its node's common-mode loop

* Each filter node has one common-mode loop: the cm_amp on that node and the trim sinks of
* every cell that drives it, all on the node's vcmc line. The PMOS loads do not take part.
* They are biased from vbp, which lpf_bias derives from the DAC's current, so each side's
* load carries about 0.6 of the tail at every code. The pair takes 0.5 and the trim sink the
* remaining 0.1, and the loop only moves that trim. The trims mirror a diode share (XMRD)
* that every cell puts on its vcmc line, so the mirror ratio is 6 whether a line serves one
* cell (node 2) or three (node 1). The tail stays saturated at every code and corner, so a
* cell's output common mode does not follow its input common mode and the two nodes of a
* biquad cannot close a positive common-mode loop through the cells.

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

* PMOS loads, 8 times the lpf_bias reference
* Standard threshold for output resistance: gm/gds is about 50 here against 12 for the low
* threshold device at the same drain voltage. The width keeps VDSAT near 0.18 V at 1.1 mA.
XML1 sn vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=576 nf=72 ad=83.52 as=85.84 pd=20.88 ps=37.46
XML2 sp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=576 nf=72 ad=83.52 as=85.84 pd=20.88 ps=37.46

* PMOS cascodes
* VDSAT 0.22 V at 1.1 mA, and a small drain on the output node.
XMK1 outn vbcp sn vdd sky130_fd_pr__pfet_01v8 L=0.35 W=256 nf=32 ad=37.12 as=39.44 pd=9.28 ps=25.86
XMK2 outp vbcp sp vdd sky130_fd_pr__pfet_01v8 L=0.35 W=256 nf=32 ad=37.12 as=39.44 pd=9.28 ps=25.86

.ends gm_cell
