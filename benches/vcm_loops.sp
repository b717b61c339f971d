* vcm_loops: loop gain of the vcm_ref core, ladder regulator and the vcm, vrp and vrn buffers, Tian probe (pm_deg_*, ugf_mhz_* by post.py vcm_loops), operating point with the switched capacitor parked (vcm_op_v, vr_op_mv, vref_op_v)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/vcm_ref.spice
.include ../circuits/sc_res.spice

* options
.option method=gear reltol=1e-4

* parameters
.param isc=0

* supplies and stimuli
Vvdd vdd 0 {vdd}
Vvss vss 0 0
* switched capacitor parked as phase_gen leaves it, phi2 side on
Vphi1 phi1_s 0 {vdd}
Vphi2 phi2_s 0 0
Vbot1 bot1_s 0 {vdd}
Vbot2 bot2_s 0 0
Rphi1 phi1_s phi1_b 50
Rphi2 phi2_s phi2_b 50
Rna bot1_s na_b 50
Rpb bot1_s pb_b 50
Rpa bot2_s pa_b 50
Rnb bot2_s nb_b 50
Rrv rv vss 1k
Rrvb rv_b vdd 1k
Ex vxs 0 VOL='v(vcm)'
Rxp vxs xp 200
Rxn vxs xn 200
* mean current of the running switched capacitor, from vrp into vrn
Isc vrp vrn {isc}

* device under test
Xbias ib_dac ib_vcm ib_cal vdd vss bias
Xvcm vcm vrp vrn ib_vcm vdd vss vcm_ref

* loads
XLdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=2.9 pd=19 ps=23
XLcal ib_cal ib_cal vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
XGP0 vss rinp vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN0 vss rinn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC0 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC1 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC2 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC3 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC4 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC5 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC6 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC7 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC8 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC9 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCL vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
Cwire_vcm vcm vss 0.5p
Cwire_vrp vrp vss 0.2p
Cwire_vrn vrn vss 0.2p

* control
* Each loop is opened at its own probe in vcm_ref, once with the switched capacitor parked and
* once with its running mean current drawn from the taps.
.control
set num_threads=1
let pass = 0
foreach load parked running
  if pass = 1
    alterparam isc=27u
    reset
  end
  op
  if pass = 0
    let vcm_op_v = v(vcm)
    let vr_op_mv = 1000 * (v(vrp) - v(vrn))
    let vref_op_v = v(xvcm.vref)
    echo "vcm_op_v = $&vcm_op_v"
    echo "vr_op_mv = $&vr_op_mv"
    echo "vref_op_v = $&vref_op_v"
  end
  alter v.xvcm.vprobe_core acmag=1
  ac dec 40 1e3 1e10
  wrdata voltage_core_{$load}.txt i(v.xvcm.vprobe_core) v(xvcm.vpga)
  alter v.xvcm.vprobe_core acmag=0
  alter i.xvcm.iprobe_core acmag=1
  ac dec 40 1e3 1e10
  wrdata current_core_{$load}.txt i(v.xvcm.vprobe_core) v(xvcm.vpga)
  alter i.xvcm.iprobe_core acmag=0

  alter v.xvcm.vprobe_ladder acmag=1
  ac dec 40 1e3 1e10
  wrdata voltage_ladder_{$load}.txt i(v.xvcm.vprobe_ladder) v(xvcm.vfb)
  alter v.xvcm.vprobe_ladder acmag=0
  alter i.xvcm.iprobe_ladder acmag=1
  ac dec 40 1e3 1e10
  wrdata current_ladder_{$load}.txt i(v.xvcm.vprobe_ladder) v(xvcm.vfb)
  alter i.xvcm.iprobe_ladder acmag=0

  alter v.xvcm.vprobe_vrp acmag=1
  ac dec 40 1e3 1e10
  wrdata voltage_vrp_{$load}.txt i(v.xvcm.vprobe_vrp) v(vrp)
  alter v.xvcm.vprobe_vrp acmag=0
  alter i.xvcm.iprobe_vrp acmag=1
  ac dec 40 1e3 1e10
  wrdata current_vrp_{$load}.txt i(v.xvcm.vprobe_vrp) v(vrp)
  alter i.xvcm.iprobe_vrp acmag=0

  alter v.xvcm.vprobe_vrn acmag=1
  ac dec 40 1e3 1e10
  wrdata voltage_vrn_{$load}.txt i(v.xvcm.vprobe_vrn) v(vrn)
  alter v.xvcm.vprobe_vrn acmag=0
  alter i.xvcm.iprobe_vrn acmag=1
  ac dec 40 1e3 1e10
  wrdata current_vrn_{$load}.txt i(v.xvcm.vprobe_vrn) v(vrn)
  alter i.xvcm.iprobe_vrn acmag=0

  alter v.xvcm.vprobe_vcm acmag=1
  ac dec 40 1e3 1e10
  wrdata voltage_vcm_{$load}.txt i(v.xvcm.vprobe_vcm) v(vcm)
  alter v.xvcm.vprobe_vcm acmag=0
  alter i.xvcm.iprobe_vcm acmag=1
  ac dec 40 1e3 1e10
  wrdata current_vcm_{$load}.txt i(v.xvcm.vprobe_vcm) v(vcm)
  alter i.xvcm.iprobe_vcm acmag=0
  let pass = pass + 1
end
.endc
.end
