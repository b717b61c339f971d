* escape: the filter at codes 0 and 63 released from forced common-mode states (cm_error_mv by post.py escape)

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
.options klu method=gear reltol=1e-3
.option gmin=1e-15

* parameters
* One run a code. After the supply ramp, four cases follow each other: the second biquad's
* outputs held at 0.15 V, then at 1.6 V, then every signal node at 0 V, then every signal
* node at vdd. A case holds its nodes through switches for 1 us and lets go, and post.py
* escape reads the last 200 ns before the next case starts. The switches are the bench's,
* not the filter's. The common-mode integrators take up to about 3.4 us to come back from
* a rail at code 0 and ss, hence the long waits.
.param code=32
.param b0={code-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
.param b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)} b5={floor(code/32)-2*floor(code/64)}
.param tramp=100n tstart=4u thold=1u tfree=3u
.param ta={tstart} tb={ta+thold+tfree} tc={tb+thold+tfree} td={tc+thold+tfree} tstop={td+thold+tfree}
.csparam tstop={tstop}

* supplies
Vvdd vdd 0 pwl(0 0 {tramp} {vdd})

* code bits, held, through the logic's output resistance
Vc0 c0 0 pwl(0 0 {tramp} {b0*vdd})
Vc1 c1 0 pwl(0 0 {tramp} {b1*vdd})
Vc2 c2 0 pwl(0 0 {tramp} {b2*vdd})
Vc3 c3 0 pwl(0 0 {tramp} {b3*vdd})
Vc4 c4 0 pwl(0 0 {tramp} {b4*vdd})
Vc5 c5 0 pwl(0 0 {tramp} {b5*vdd})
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
Vsrc src 0 pwl(0 0 {tramp} 1.05)
Rsrcp src inp 100
Rsrcn src inn 100

* device under test
XDUT inp inn outp outn itail vcm vbcn vdd 0 lpf

* load, one gm-cell input pair on its own node loop and 30 fF a side
Iload vdd itailload pwl(0 0 {tramp} 167u)
XBIASLOAD itailload vbnload vcm vbcnload vbcpload vbpload vdd 0 lpf_bias
XLOAD outp outn loadp loadn vcmcload vbnload vbcnload vbcpload vbpload vdd 0 gm_cell
XCMLOAD loadp loadn vcm vcmcload vbnload vdd 0 cm_amp
XCLP loadp 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XCLN loadn 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
Coutp outp 0 30f
Coutn outn 0 30f

* forced states
* vforce steps through the cases' levels, from 0 V with the supplies so that the operating
* point at the start is the unpowered one. hold2 closes the output switches in the first two
* cases, holdall every switch in the last two.
Vforce force 0 pwl(0 0 {tramp} 0.15 {tb-10n} 0.15 {tb} 1.6 {tc-10n} 1.6 {tc} 0 {td-10n} 0 {td} {vdd})
Vhold2 hold2 0 pwl(0 0 {ta} 0 {ta+1n} 1 {ta+thold} 1 {ta+thold+1n} 0 {tb} 0 {tb+1n} 1 {tb+thold} 1 {tb+thold+1n} 0)
Vholdall holdall 0 pwl(0 0 {tc} 0 {tc+1n} 1 {tc+thold} 1 {tc+thold+1n} 0 {td} 0 {td+1n} 1 {td+thold} 1 {td+thold+1n} 0)
.model hold sw vt=0.5 vh=0.1 ron=10 roff=1e12
Sop outp force hold2 0 hold
Son outn force hold2 0 hold
Sall1 xdut.xbq1.n1p force holdall 0 hold
Sall2 xdut.xbq1.n1n force holdall 0 hold
Sall3 xdut.midp force holdall 0 hold
Sall4 xdut.midn force holdall 0 hold
Sall5 xdut.xbq2.n1p force holdall 0 hold
Sall6 xdut.xbq2.n1n force holdall 0 hold
Sall7 outp force holdall 0 hold
Sall8 outn force holdall 0 hold

.save v(xdut.xbq1.n1p) v(xdut.xbq1.n1n) v(xdut.midp) v(xdut.midn) v(xdut.xbq2.n1p) v(xdut.xbq2.n1n) v(outp) v(outn) v(vcm)

* control
.control
set num_threads=1
foreach value 0 63
  alterparam code=$value
  reset
  tran 1n $&tstop 0 2n
  wrdata escape_code{$value}.txt v(xdut.xbq1.n1p) v(xdut.xbq1.n1n) v(xdut.midp) v(xdut.midn) v(xdut.xbq2.n1p) v(xdut.xbq2.n1n) v(outp) v(outn) v(vcm)
end
.endc
.end
