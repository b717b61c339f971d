* biquad: two-integrator gm-C loop, output on node 2

.subckt biquad inp inn outp outn vcm vbn vbcn vbcp vbp vdd vss

* input, damping, feedback and integrator cells
XGIN inp inn n1p n1n vcmc1 vbn vbcn vbcp vbp vdd vss gm_cell
XGDAMP n1p n1n n1n n1p vcmc1 vbn vbcn vbcp vbp vdd vss gm_cell
XGFB outp outn n1n n1p vcmc1 vbn vbcn vbcp vbp vdd vss gm_cell
XGINT n1p n1n outp outn vcmc2 vbn vbcn vbcp vbp vdd vss gm_cell

* common-mode loops, one a node
XCM1 n1p n1n vcm vcmc1 vbn vdd vss cm_amp
XCM2 outp outn vcm vcmc2 vbn vdd vss cm_amp

* node capacitors
* We started from the 72 um cell at tt and the nominal code: Gm 5.86 mS with 91 mrad of
* excess phase at 532 MHz, 8.1 uS of output conductance, 129 fF at each output, 197 fF at
* each input and 27 fF at each sense input of a cm_amp. Node 1 holds three outputs, two
* inputs, a sense pair and 10 fF of wire, node 2 one output, the feedback cell's and the
* next stage's inputs, a sense pair and wire. f0 = 532 MHz and Q = 0.577 with that cell need
* 1.071 pF and 3.358 pF in total, and the biquad's own node voltages show 11 fF and 39 fF
* more than the sum of the parts.
* The 64 um pair has 22 fF less at each input (175 fF). Both totals are scaled by 0.98,
* because HD3 at ss needs the calibrated overdrive that a little more Gm gives, and 0.98
* keeps the whole circuit at 22.9 mW at tt. Node 1 needs 1.050 pF and holds 0.784 pF of
* devices, wire and excess, node 2 needs 3.291 pF and holds 0.554 pF, so the MIMs are
* 0.266 pF and 2.737 pF a side.

* node 1
XC1P n1p vss sky130_fd_pr__cap_mim_m3_1 W=11.37 L=11.37 MF=1
XC1N n1n vss sky130_fd_pr__cap_mim_m3_1 W=11.37 L=11.37 MF=1
* estimated wire, node 1
Cwire_n1p n1p vss 10f
Cwire_n1n n1n vss 10f

* node 2
XC2P outp vss sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XC2N outn vss sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
* estimated wire, node 2
Cwire_n2p outp vss 10f
Cwire_n2n outn vss 10f

.ends biquad
