* biquad: one biquad with its next stage at codes 0, nominal and 63 (f0_mhz, q, gain_db, a0_db by post.py biquad; tail_v at code 63)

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
.option gmin=1e-15

* parameters
.csparam vdd_level = {vdd}

* supplies
Vvdd vdd 0 {vdd}

* code bits, held, through the logic's output resistance
Vc0 c0 0 0
Vc1 c1 0 0
Vc2 c2 0 0
Vc3 c3 0 0
Vc4 c4 0 0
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
XBIAS itail vbn vcm vbcn vbcp vbp vdd 0 lpf_bias
Cwire_itail itail 0 60f
Cwire_vbn vbn 0 60f
Cwire_vbcn vbcn 0 60f
Cwire_vbcp vbcp 0 60f
Cwire_vbp vbp 0 60f
* replica leg into a copy of the replica's 12-unit diode; the calibration current into vdd
XMrep irep irep 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
Rcal vdd ib_cal 10k

* source, 1.05 V common mode through 100 ohm a side
Vsrcp srcp 0 dc 1.05 ac 0.5
Vsrcn srcn 0 dc 1.05 ac -0.5
Rsrcp srcp inp 100
Rsrcn srcn inn 100

* device under test, loaded by the next biquad
XDUT inp inn outp outn vcm vbn vbcn vbcp vbp vdd 0 biquad
XNEXT outp outn nxp nxn vcm vbn vbcn vbcp vbp vdd 0 biquad

* lone cell on its own node loop, loaded by a next cell, for the cell's DC gain
XCELL inp inn cp cn vcmc_cell vbn vbcn vbcp vbp vdd 0 gm_cell
XCMCELL cp cn vcm vcmc_cell vbn vdd 0 cm_amp
XC2CP cp 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XC2CN cn 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XLOAD cp cn lp ln vcmc_load vbn vbcn vbcp vbp vdd 0 gm_cell
XCMLOAD lp ln vcm vcmc_load vbn vdd 0 cm_amp
XC2LP lp 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1
XC2LN ln 0 sky130_fd_pr__cap_mim_m3_1 W=36.84 L=36.84 MF=1

* control
* tail_v is the input cell's tail, whose gates sit at the source's 1.05 V. The other cells
* take their common mode from vcm_ref, so tail_node_v moves with its error.
* The response is taken against the biquad's own input pins, so the source resistance
* and the input capacitance drop out of f0 and Q.
.control
set num_threads=1
set names = ( code0 nominal code63 )
set index = 1
foreach code 0 27 63
  set name = $names[$index]
  let bits = $code
  let bit = 0
  foreach source vc0 vc1 vc2 vc3 vc4 vc5
    let level = vdd_level * (floor(bits / 2^bit) - 2 * floor(bits / 2^(bit + 1)))
    alter $source dc = level
    let bit = bit + 1
  end
  op
  let offset = abs((v(xdut.n1p) + v(xdut.n1n) + v(outp) + v(outn)) / 4 - v(vcm))
  if offset > 0.05
    echo "biquad: the operating point at code $code is not the one the circuit holds"
    quit 1
  end
  if $code = 63
    let headroom = v(xdut.xgin_tail)
    let tails = vector(4)
    let tails[0] = v(xdut.xgdamp_tail)
    let tails[1] = v(xdut.xgfb_tail)
    let tails[2] = v(xdut.xgint_tail)
    let tails[3] = v(xnext.xgin_tail)
    let lowest = vecmin(tails)
    echo "tail_v = $&headroom"
    echo "tail_node_v = $&lowest"
  end
  ac dec 100 1e4 3e9
  let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
  let cell = (v(cp) - v(cn)) / (v(inp) - v(inn))
  wrdata biquad_{$name}.txt response cell
  destroy all
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
