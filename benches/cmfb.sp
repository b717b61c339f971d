* cmfb: common-mode loop of the node-1 cells of a biquad, Tian probe (pm_deg, ugf_mhz by post.py loopgain)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/gm_cell.spice
.include ../circuits/biquad.spice
.include ../circuits/lpf.spice

* options
.option gmin=1e-15

* parameters
.param vdd=1.8 itail=100u

* supplies and stimuli
Vdd vdd 0 {vdd}
Vcm vcm 0 1.05
Iitail vdd itail {itail}
Vsrc src 0 1.05
Rsrcp src inp 100
Rsrcn src inn 100

* bias
XBIAS itail vbcn vbcp vdd 0 lpf_bias

* biquad with node 1 opened at the sense pins of its three cells
XGIN inp inn n1p n1n s1p s1n vcm vcmc_in itail vbcn vbcp vdd 0 gm_cell
XGDAMP n1p n1n n1n n1p s1n s1p vcm vcmc_damp itail vbcn vbcp vdd 0 gm_cell
XGFB n2p n2n n1n n1p s1n s1p vcm vcmc_fb itail vbcn vbcp vdd 0 gm_cell
XGINT n1p n1n n2p n2n n2p n2n vcm vcmc itail vbcn vbcp vdd 0 gm_cell
XC1P n1p 0 sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1
XC1N n1n 0 sky130_fd_pr__cap_mim_m3_1 W=14.8 L=14.8 MF=1
Cwire_n1p n1p 0 10f
Cwire_n1n n1n 0 10f
XC2P n2p 0 sky130_fd_pr__cap_mim_m3_1 W=32.45 L=32.45 MF=1
XC2N n2n 0 sky130_fd_pr__cap_mim_m3_1 W=32.45 L=32.45 MF=1
Cwire_n2p n2p 0 10f
Cwire_n2n n2n 0 10f

* next stage, the input cell of the following biquad
XNEXT n2p n2n nxp nxn nxp nxn vcm vcmc_nx itail vbcn vbcp vdd 0 gm_cell
Cnxp nxp 0 0.75p
Cnxn nxn 0 0.75p

* Tian probe, in phase on both sides
* The probe's + terminal and the injected current sit on the cells' output node.
Vprobep n1p s1p dc 0 ac 0
Vproben n1n s1n dc 0 ac 0
Iprobep 0 n1p dc 0 ac 0
Iproben 0 n1n dc 0 ac 0

.save v(n1p) i(Vprobep)

* control
.control
set num_threads=1
op
alter Vprobep acmag=1
alter Vproben acmag=1
ac dec 40 1e5 1e10
wrdata voltage_run.txt i(Vprobep) v(n1p)
alter Vprobep acmag=0
alter Vproben acmag=0
alter Iprobep acmag=1
alter Iproben acmag=1
ac dec 40 1e5 1e10
wrdata current_run.txt i(Vprobep) v(n1p)
.endc
.end
