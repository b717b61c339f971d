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
* inputs and a sense pair, node 2 one output, the feedback cell's and the next stage's
* inputs and a sense pair. f0 = 532 MHz and Q = 0.577 with that cell need 1.071 pF and
* 3.358 pF in total, and the biquad's own node voltages show 11 fF and 39 fF more than the
* sum of the parts.
* The 64 um pair has 22 fF less at each input (175 fF). Both totals are scaled by 0.98,
* because HD3 at ss needs the calibrated overdrive that a little more Gm gives, and 0.98
* keeps the whole circuit under 24 mW at tt. Node 1 needs 1.050 pF and holds 0.774 pF of
* devices and excess, node 2 needs 3.291 pF and holds 0.544 pF.
* The rest is the drawn wiring and the MIM. The MIMs are sized on the extracted biquad
* (two in cascade, bench biquad of signoff/biquad.toml at tt): they bring its f0 and Q at
* the nominal code back to the 510.1 MHz and 0.578 that the schematic with 10 fF of wire
* estimate gave, with each cell's tail sense copy on its inputs (510.7 MHz and 0.578 after
* the refit). The extracted netlist's capacitors sum to 179.5/183.2 fF on n1p/n1n and
* 126.1/134.3 fF on outp/outn, couplings to nets that move with the node included.

* node 1
XC1P n1p vss sky130_fd_pr__cap_mim_m3_1 W=7.725 L=7.725 MF=1
XC1N n1n vss sky130_fd_pr__cap_mim_m3_1 W=7.725 L=7.725 MF=1

* node 2
XC2P outp vss sky130_fd_pr__cap_mim_m3_1 W=35.87 L=35.87 MF=1
XC2N outn vss sky130_fd_pr__cap_mim_m3_1 W=35.87 L=35.87 MF=1

.ends biquad
