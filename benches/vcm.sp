* vcm: vcm_ref under its switched-capacitor load and a stepped vcm current (vcm_v, vcm_error_mv, vr_mv, vr_peak_mv, droop_pct, vcm_load_mv, ivdd_ua by post.py vcm)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/vcm_ref.spice
.include ../circuits/sc_res.spice

* options
.options klu
.option method=gear reltol=1e-4

* parameters
.param tramp=10n
.param tsc=200n
.param iload=20u
.param tstop=4u
.param voff=0
.csparam tstop={tstop}

* supplies and stimuli
Vvdd vdd 0 PWL(0 0 {tramp} {vdd})
Vvss vss 0 0
* vcm_ref alone on its own supply for the current reading
Vvref vddr vdd 0
* Every phase source follows vdd through its high level, so the PMOS switches
* stay off during the ramp. The switches park like phase_gen (phi2 side on)
* until tsc, then run at 100 MHz with 0.4 ns gaps and the bottom plates 0.2 ns late.
Ephi1 phi1_s 0 VOL='v(vdd)*v(ck1)'
Ephi2 phi2_s 0 VOL='v(vdd)*v(ck2)'
Ebot1 bot1_s 0 VOL='v(vdd)*v(ck3)'
Ebot2 bot2_s 0 VOL='v(vdd)*v(ck4)'
Vck1 ck1 0 PULSE(1 0 {tsc+0.3n} 100p 100p 4.4n 10n)
Vck2 ck2 0 PULSE(0 1 {tsc} 100p 100p 5.3n 10n)
Vck3 ck3 0 PULSE(1 0 {tsc+0.5n} 100p 100p 4.4n 10n)
Vck4 ck4 0 PULSE(0 1 {tsc+0.2n} 100p 100p 5.3n 10n)
Rphi1 phi1_s phi1_b 50
Rphi2 phi2_s phi2_b 50
Rna bot1_s na_b 50
Rpb bot1_s pb_b 50
Rpa bot2_s pa_b 50
Rnb bot2_s nb_b 50
* replica drive not reversed
Rrv rv vss 1k
Rrvb rv_b vdd 1k
* integrator virtual grounds, held at vcm plus its offset
Ex vxs 0 VOL='v(vcm)+{voff}'
Rxp vxs xp 200
Rxn vxs xn 200

* vcm sources iload from 3.0 us and sinks it from 3.4 us
* The taps take about 2 us to settle at ss, so the figures are read from 2.5 us on.
Iload vcm 0 PWL(0 0 3000n 0 3001n {iload} 3400n {iload} 3401n {-iload})

* device under test
Xbias ib_dac ib_vcm ib_cal vdd vss bias
Xvcm vcm vrp vrn ib_vcm vddr vss vcm_ref

* loads
* tuning DAC and integrator mirror inputs on the other bias outputs
XLdac ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=4 nf=4 ad=2.32 as=2.9 pd=19 ps=23
XLcal ib_cal ib_cal vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
* replica input pair
XGP0 vss rinp vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGN0 vss rinn vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* CMFB references of the eight cells and the integrator boost pairs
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
* decoupling placed on vcm at the filter
XCL vcm vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1
* vcm runs across the filter and the calibration loop
Cwire_vcm vcm vss 0.5p
Cwire_vrp vrp vss 0.2p
Cwire_vrn vrn vss 0.2p

* measures
.save v(vcm) v(vrp) v(vrn) v(phi1_b) v(phi2_b) i(Vvref)

* control
.control
set num_threads=1
tran 0.5n $&tstop
let ivref = -i(Vvref)
wrdata vcm.txt v(vcm) v(vrp) v(vrn) v(phi1_b) v(phi2_b) ivref
.endc
.end
