* lpf: fourth-order gm-C low-pass, two biquads and their bias

.subckt lpf inp inn outp outn itail vcm vcmc vbcn vdd vss

XBIAS itail vbcn vbcp vdd vss lpf_bias

* estimated bias lines running past all eight cells
Cwire_vbn itail vss 60f
Cwire_vbcn vbcn vss 60f
Cwire_vbcp vbcp vss 60f

* signal path, vcmc taken from the integrator cell of the first biquad
XBQ1 inp inn midp midn vcm vcmc itail vbcn vbcp vdd vss biquad
XBQ2 midp midn outp outn vcm vcmc_2 itail vbcn vbcp vdd vss biquad

* estimated wire between the biquads
Cwire_midp midp vss 10f
Cwire_midn midn vss 10f

.ends lpf

.subckt lpf_bias itail vbcn vbcp vdd vss

* tail reference, 8 units
* Trimmed to W=11 because the tails run at a lower drain voltage than this diode.
XMREF itail itail vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=11 nf=2 ad=1.6 as=3.19 pd=0.58 ps=12.2

* PMOS cascode bias, 62.5 uA
* The top device is a triode copy of the load, so vbcp sits a load drop and a
* cascode gate drive below vdd.
XMBPS vbcp itail vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1 ad=2.18 as=2.18 pd=8.08 ps=8.08
XMBPL ybp vbcp vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
XMBPK vbcp vbcp ybp vdd sky130_fd_pr__pfet_01v8 L=0.6 W=15 nf=2 ad=2.18 as=4.35 pd=0.58 ps=16.2

* NMOS cascode bias, 62.5 uA
XMBNS vbm itail vss vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=7.5 nf=1 ad=2.18 as=2.18 pd=8.08 ps=8.08
XMBNM vbm vbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMBNO vbcn vbm vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=0.58 ps=9.16
XMBNC vbcn vbcn ybn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=6.58 ps=6.58
XMBNY ybn ybn vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=8.58 ps=8.58

.ends lpf_bias
