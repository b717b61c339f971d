* biquad_pair: two drawn biquads in cascade at the nominal code, the second loaded as in the filter (gd_var_pct, f0_mhz, q by post.py pair)

* include
* The biquads are sign-off's, from the drawn layout. The bias chain (bias, vcm_ref, the DAC
* at the nominal code and lpf_bias) is the filter's own, drawn in no layout yet, so it
* stands here as a fixture on its schematic.
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice
.include ../circuits/vcm_ref.spice
.include ../circuits/lpf.spice

* options
.option gmin=1e-15

* supplies
Vvdd vdd 0 {vdd}

* nominal code 27 (011011): the tail at 0.49 + 1.20 * 27 / 63 = 1.00 of nominal,
* through the logic's output resistance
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

* references and tuning, as in the filter
Xbias ib_dac ib_vcm ib_cal vdd 0 bias
Xvcm vcm vrp vrn ib_vcm vdd 0 vcm_ref
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd 0 tune_dac
XBIAS itail vbn vcm vbcn vbcp vbp vdd 0 lpf_bias
* replica leg into a copy of the replica's 12-unit diode; the calibration current into vdd
XMrep irep irep 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
Rcal vdd ib_cal 10k

* source, 1.05 V common mode through 100 ohm a side
Vsrcp srcp 0 dc 1.05 ac 0.5
Vsrcn srcn 0 dc 1.05 ac -0.5
Rsrcp srcp inp 100
Rsrcn srcn inn 100

* the two sections, as in lpf
XBQ1 inp inn midp midn vcm vbn vbcn vbcp vbp vdd 0 biquad
XBQ2 midp midn outp outn vcm vbn vbcn vbcp vbp vdd 0 biquad

* the filter's output load: the next stage's input pair, which a third drawn biquad's input
* is, and 30 fF a side as in the whole bench
XBQ3 outp outn lp ln vcm vbn vbcn vbcp vbp vdd 0 biquad
Cloadp outp 0 30f
Cloadn outn 0 30f

* control
* The operating point must be the one the circuit holds: every signal node of both sections
* within 50 mV of vcm. The response is taken against the first section's input pins, so the
* source resistance drops out; the first section alone gives f0 and Q.
.control
set num_threads=1
op
let nodes = vector(8)
let nodes[0] = v(xbq1.n1p)
let nodes[1] = v(xbq1.n1n)
let nodes[2] = v(midp)
let nodes[3] = v(midn)
let nodes[4] = v(xbq2.n1p)
let nodes[5] = v(xbq2.n1n)
let nodes[6] = v(outp)
let nodes[7] = v(outn)
let worst = 1000 * vecmax(abs(nodes - v(vcm)))
echo "pair_cm_offset_mv = $&worst"
if worst > 50
  echo "biquad_pair: the operating point is not the one the circuit holds"
  quit 1
end
ac dec 200 1e6 3e9
let cascade = (v(outp) - v(outn)) / (v(inp) - v(inn))
let first = (v(midp) - v(midn)) / (v(inp) - v(inn))
wrdata pair.txt cascade first
.endc
.end
