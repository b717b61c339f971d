* cm_startup: common mode of every filter node through start-up, code steps and an input common-mode step (cm_error_mv by post.py cm_startup)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/gm_cell.spice
.include ../circuits/cm_amp.spice
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice
.include ../circuits/vcm_ref.spice
.include ../circuits/biquad.spice
.include ../circuits/lpf.spice

* options
.options klu
.option gmin=1e-15

* parameters
* The supply ramps in 100 ns. Code 27 (nominal) is held to 3.1 us, code 63 to 6.1 us,
* code 0 to 9.1 us, then code 27 again; the input common mode steps up 50 mV at 10.1 us.
* post.py cm_startup reads its windows from these times.
.param tramp=100n tedge=100p
.param t1=3.1u t2=6.1u t3=9.1u tstep=10.1u tstop=10.4u

* supplies, the filter on its own source for its power
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})
Vvdd_lpf vdd_lpf 0 pwl(0 0 {tramp} {vdd})

* code bits through the logic's output resistance: 27, 63, 0, 27
Vc0 c0 0 pwl(0 0 {tramp} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
Vc1 c1 0 pwl(0 0 {tramp} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
Vc2 c2 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
Vc3 c3 0 pwl(0 0 {tramp} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
Vc4 c4 0 pwl(0 0 {tramp} {vdd} {t2} {vdd} {t2+tedge} 0 {t3} 0 {t3+tedge} {vdd})
Vc5 c5 0 pwl(0 0 {t1} 0 {t1+tedge} {vdd} {t2} {vdd} {t2+tedge} 0)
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

* source, 50 MHz and 200 mVpp differential on 1.05 V, 100 ohm a side
Vcmin cmin 0 pwl(0 0 {tramp} 1.05 {tstep} 1.05 {tstep+1n} 1.1)
Vsigp srcp cmin sin(0 50m 50meg)
Vsign srcn cmin sin(0 -50m 50meg)
Rsrcp srcp inp 100
Rsrcn srcn inn 100

* device under test
XDUT inp inn outp outn itail vcm vbcn vdd_lpf 0 lpf

* load, one gm-cell input pair on its own node loop and 30 fF a side
Vddload vddload 0 pwl(0 0 {tramp} {vdd})
Iload vddload itailload pwl(0 0 {tramp} 167u)
XBIASLOAD itailload vbnload vcm vbcnload vbcpload vbpload vddload 0 lpf_bias
XLOAD outp outn loadp loadn vcmcload vbnload vbcnload vbcpload vbpload vddload 0 gm_cell
XCMLOAD loadp loadn vcm vcmcload vbnload vddload 0 cm_amp
XCLP loadp 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XCLN loadn 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
Coutp outp 0 30f
Coutn outn 0 30f

.save v(xdut.xbq1.n1p) v(xdut.xbq1.n1n) v(xdut.midp) v(xdut.midn) v(xdut.xbq2.n1p) v(xdut.xbq2.n1n)
.save v(outp) v(outn) v(vcm) v(vdd_lpf) i(vvdd_lpf)

* control
.control
set num_threads=1
* Steps of at most 2 ns: the code and common-mode edges are the sources' own breakpoints. Against
* 0.5 ns, the cm_error and cm_tracking figures moved by at most 14 uV, the recovery times (which no
* row reads) by up to 10 ns, and the run took 77 s in place of 242 s (tt, by hand, on the circuits
* of commit 58daec8).
tran 0.2n 10.4u 0 2n
let supply = -i(vvdd_lpf)
wrdata cm_startup.txt v(xdut.xbq1.n1p) v(xdut.xbq1.n1n) v(xdut.midp) v(xdut.midn) v(xdut.xbq2.n1p) v(xdut.xbq2.n1n) v(outp) v(outn) v(vcm) v(vdd_lpf) supply
.endc
.end
