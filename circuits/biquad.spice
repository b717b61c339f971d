* biquad: two-integrator gm-C loop, output on node 2

.subckt biquad inp inn outp outn vcm vcmc vbn vbcn vbcp vdd vss

* input, damping, feedback and integrator cells
XGIN inp inn n1p n1n n1p n1n vcm vcmc_in vbn vbcn vbcp vdd vss gm_cell
XGDAMP n1p n1n n1n n1p n1n n1p vcm vcmc_damp vbn vbcn vbcp vdd vss gm_cell
XGFB outp outn n1n n1p n1n n1p vcm vcmc_fb vbn vbcn vbcp vdd vss gm_cell
XGINT n1p n1n outp outn outp outn vcm vcmc vbn vbcn vbcp vdd vss gm_cell

* node 1
* Both MIM values were fitted in simulation of the whole filter for 300 MHz and
* flat group delay at the nominal tail. The fit absorbs the cell parasitics
* (three outputs and two input pairs on node 1), output conductance and excess
* phase.
XC1P n1p vss sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1
XC1N n1n vss sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1
* estimated wire, node 1
Cwire_n1p n1p vss 10f
Cwire_n1n n1n vss 10f

* node 2
XC2P outp vss sky130_fd_pr__cap_mim_m3_1 W=32.45 L=32.45 MF=1
XC2N outn vss sky130_fd_pr__cap_mim_m3_1 W=32.45 L=32.45 MF=1
* estimated wire, node 2
Cwire_n2p outp vss 10f
Cwire_n2n outn vss 10f

.ends biquad
