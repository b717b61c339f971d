* cmfb: common-mode loops of both nodes of a biquad at codes 0 and 63, Tian probe (pm_deg by post.py cmloops)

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
XMrep irep irep 0 0 sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=3.48 ps=12.06
Rcal vdd ib_cal 10k

* source, 1.05 V through 100 ohm a side
Vsrc src 0 1.05
Rsrcp src inp 100
Rsrcn src inn 100

* biquad, each node split into its drivers (n) and the gates it feeds (g)
* A node's drivers are the cell outputs, its MIM and its wire. Its gates are the cell
* inputs and the sense pairs of its cm_amp, so cutting between n and g opens the node's
* own loop and every path through which the cells couple its common mode to the other node.
XGIN inp inn n1p n1n vcmc1 vbn vbcn vbcp vbp vdd 0 gm_cell
XGDAMP g1p g1n n1n n1p vcmc1 vbn vbcn vbcp vbp vdd 0 gm_cell
XGFB g2p g2n n1n n1p vcmc1 vbn vbcn vbcp vbp vdd 0 gm_cell
XGINT g1p g1n n2p n2n vcmc2 vbn vbcn vbcp vbp vdd 0 gm_cell
XCM1 g1p g1n vcm vcmc1 vbn vdd 0 cm_amp
XCM2 g2p g2n vcm vcmc2 vbn vdd 0 cm_amp
* The MIMs are the biquad's. The wire stands for the drawn biquad's wiring: 127 fF a side
* on both nodes is an estimate, what the refit of C1 and C2 on the extracted netlist leaves
* to the wiring once the MIMs and the cells' tail sense copies are subtracted, not a sum
* of extracted capacitors.
XC1P n1p 0 sky130_fd_pr__cap_mim_m3_1 W=7.725 L=7.725 MF=1
XC1N n1n 0 sky130_fd_pr__cap_mim_m3_1 W=7.725 L=7.725 MF=1
Cwire_n1p n1p 0 127f
Cwire_n1n n1n 0 127f
XC2P n2p 0 sky130_fd_pr__cap_mim_m3_1 W=35.87 L=35.87 MF=1
XC2N n2n 0 sky130_fd_pr__cap_mim_m3_1 W=35.87 L=35.87 MF=1
Cwire_n2p n2p 0 127f
Cwire_n2n n2n 0 127f

* next stage
XNEXT g2p g2n nxp nxn vcm vbn vbcn vbcp vbp vdd 0 biquad

* cuts, a Tian probe in phase on both sides, then a hold
* The node under test keeps its gates on its probe (rs 1 mohm). The other node's gates
* leave their drivers (rs 1 Tohm), and both are held by a source at the voltage that the
* closed circuit's operating point gave them. Its loop and the coupling through the cells
* are then open while every device in the loop under test keeps its bias. The held node's
* own integrator may run to a rail, as nothing closes it, but it lies outside the loop
* under test. The values are parameters set before a reset, because elements altered in a
* loaded circuit make the DC operating point fail to converge.
.param rs1=1e-3 rs2=1e-3 rh1=1e12 rh2=1e12 vh1p=1.05 vh1n=1.05 vh2p=1.05 vh2n=1.05
Vprobe1p n1p t1p dc 0 ac 0
Vprobe1n n1n t1n dc 0 ac 0
Iprobe1p 0 n1p dc 0 ac 0
Iprobe1n 0 n1n dc 0 ac 0
Rs1p t1p g1p {rs1}
Rs1n t1n g1n {rs1}
Vh1p h1p 0 {vh1p}
Vh1n h1n 0 {vh1n}
Rh1p h1p g1p {rh1}
Rh1n h1n g1n {rh1}
Rt1p n1p h1p {rh1}
Rt1n n1n h1n {rh1}
Vprobe2p n2p t2p dc 0 ac 0
Vprobe2n n2n t2n dc 0 ac 0
Iprobe2p 0 n2p dc 0 ac 0
Iprobe2n 0 n2n dc 0 ac 0
Rs2p t2p g2p {rs2}
Rs2n t2n g2n {rs2}
Vh2p h2p 0 {vh2p}
Vh2n h2n 0 {vh2n}
Rh2p h2p g2p {rh2}
Rh2n h2n g2n {rh2}
Rt2p n2p h2p {rh2}
Rt2n n2n h2n {rh2}

* control
* The closed circuit's operating point is found first and checked against vcm, then each
* node's loop is measured with the other node held at that point. Every run starts from a
* reloaded circuit and checks its operating point again.
.control
set num_threads=1
foreach code 0 63
  foreach node 0 1 2
    alterparam rs1 = 1e-3
    alterparam rs2 = 1e-3
    alterparam rh1 = 1e12
    alterparam rh2 = 1e12
    if $node = 1
      alterparam rs2 = 1e12
      alterparam rh2 = 1e-3
    end
    if $node = 2
      alterparam rs1 = 1e12
      alterparam rh1 = 1e-3
    end
    foreach drive 1 0
      reset
      let bits = $code
      let bit = 0
      foreach source vc0 vc1 vc2 vc3 vc4 vc5
        let level = vdd_level * (floor(bits / 2^bit) - 2 * floor(bits / 2^(bit + 1)))
        alter $source dc = level
        let bit = bit + 1
      end
      op
      let offset = max(abs((v(n1p) + v(n1n)) / 2 - v(vcm)), abs((v(n2p) + v(n2n)) / 2 - v(vcm)))
      let gates = max(abs(v(g1p) - v(n1p)), abs(v(g2p) - v(n2p)))
      if offset > 0.05 or gates > 0.005
        echo "cmfb: the operating point at code $code is not the one the circuit holds"
        quit 1
      end
      if $node = 0
        alterparam vh1p = $&v(n1p)
        alterparam vh1n = $&v(n1n)
        alterparam vh2p = $&v(n2p)
        alterparam vh2n = $&v(n2n)
        destroy all
        break
      end
      if $drive = 1
        set run = voltage
        alter vprobe{$node}p acmag = 1
        alter vprobe{$node}n acmag = 1
      else
        set run = current
        alter iprobe{$node}p acmag = 1
        alter iprobe{$node}n acmag = 1
      end
      ac dec 40 1 1e10
      wrdata cm_node{$node}_code{$code}_{$run}.txt i(vprobe{$node}p) v(n{$node}p)
      destroy all
    end
  end
end
.endc
.end
