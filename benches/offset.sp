* offset: filter output offset at the nominal code, one mismatch sample (offset_mv and each node's control voltages by post.py offset)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../circuits/gm_cell.spice
.include ../circuits/cm_amp.spice
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice
.include ../circuits/vcm_ref.spice
.include ../circuits/biquad.spice
.include ../circuits/lpf.spice

* options
.option gmin=1e-15

* supplies
Vvdd vdd 0 {vdd}

* code 27, held, through the logic's output resistance
Vc0 c0 0 {vdd}
Vc1 c1 0 {vdd}
Vc2 c2 0 0
Vc3 c3 0 {vdd}
Vc4 c4 0 {vdd}
Vc5 c5 0 0
Rd0 c0 d0 500
Rd1 c1 d1 500
Rd2 c2 d2 500
Rd3 c3 d3 500
Rd4 c4 d4 500
Rd5 c5 d5 500

* references and tuning
Xbias ib_dac ib_vcm ib_cal vdd 0 bias
Xvcm vcm vrp vrn ib_vcm vdd 0 vcm_ref
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd 0 tune_dac
Cwire_itail itail 0 60f
XMrep irep irep 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
Rcal vdd ib_cal 10k

* source, both inputs on 1.05 V through 100 ohm
Vsrc src 0 1.05
Rsrcp src inp 100
Rsrcn src inn 100

* device under test
XDUT inp inn outp outn itail vcm vbcn vdd 0 lpf

* load, one gm-cell input pair on its own node loop and 30 fF a side
Iload vdd itailload 167u
XBIASLOAD itailload vbnload vcm vbcnload vbcpload vbpload vdd 0 lpf_bias
XLOAD outp outn loadp loadn vcmcload vbnload vbcnload vbcpload vbpload vdd 0 gm_cell
XCMLOAD loadp loadn vcm vcmcload vbnload vdd 0 cm_amp
XCLP loadp 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XCLN loadn 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
Coutp outp 0 30f
Coutn outn 0 30f

* control
.control
set num_threads=1
op
wrdata offset.txt v(vcm) v(outp) v(outn) v(xdut.midp) v(xdut.midn) v(xdut.xbq1.n1p) v(xdut.xbq1.n1n) v(xdut.xbq2.n1p) v(xdut.xbq2.n1n) v(xdut.xbq1.vcmc1) v(xdut.xbq1.vcmc2) v(xdut.xbq2.vcmc1) v(xdut.xbq2.vcmc2) v(xdut.xbq1.xcm1_vi) v(xdut.xbq1.xcm2_vi) v(xdut.xbq2.xcm1_vi) v(xdut.xbq2.xcm2_vi)
.endc
.end
