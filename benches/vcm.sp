* vcm_ref under switched-capacitor load: vcm_v vr_mv vr_idle_mv vr_droop_pct vr_settle_pct ivdd_ua

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/vcm_ref.spice

* options
.option method=gear reltol=1e-4 vntol=1e-7

* parameters
.param vdd=1.8
.param tstart=0.3u
.param tstop={tstart+4u}
.csparam tstop={tstop}
.csparam tstart={tstart}

* supplies and stimuli
Vvdd vdd 0 {vdd}
Vvdda vdda 0 {vdd}
Vvss vss 0 0
* switch clocks, 20 ns so each half is reversed on every 10 ns cycle
* a: half A direct, b: half A crossed, c: half B direct, d: half B crossed
Vcka cka 0 PULSE(0 {vdd} {tstart+0n+0.25n} 100p 100p 4.4n 20n)
Vcba cba 0 PULSE({vdd} 0 {tstart+0n+0.25n} 100p 100p 4.4n 20n)
Vckb ckb 0 PULSE(0 {vdd} {tstart+10n+0.25n} 100p 100p 4.4n 20n)
Vcbb cbb 0 PULSE({vdd} 0 {tstart+10n+0.25n} 100p 100p 4.4n 20n)
Vckc ckc 0 PULSE(0 {vdd} {tstart+5n+0.25n} 100p 100p 4.4n 20n)
Vcbc cbc 0 PULSE({vdd} 0 {tstart+5n+0.25n} 100p 100p 4.4n 20n)
Vckd ckd 0 PULSE(0 {vdd} {tstart+15n+0.25n} 100p 100p 4.4n 20n)
Vcbd cbd 0 PULSE({vdd} 0 {tstart+15n+0.25n} 100p 100p 4.4n 20n)

* device under test
Xbias ib_dac ib_vcm ib_cal vdda vss bias
Vl1 vdda ib_dac 0.9
Vl2 vdda ib_cal 0.9
Vl3 vdda 0.9
Xvcm vcm vrp vrn ib_vcm vdd vss vcm_ref

* switched-capacitor resistor, two 2.2 pF halves
XCSA sa1 sa2 sky130_fd_pr__cap_mim_m3_1 W=33.2 L=33.2 MF=1
XCSB sb1 sb2 sky130_fd_pr__cap_mim_m3_1 W=33.2 L=33.2 MF=1
XSN0 vrp cka sa1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP0 vrp cba sa1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN1 vrn cka sa2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP1 vrn cba sa2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN2 vrn ckb sa1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP2 vrn cbb sa1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN3 vrp ckb sa2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP3 vrp cbb sa2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN4 vrp ckc sb1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP4 vrp cbc sb1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN5 vrn ckc sb2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP5 vrn cbc sb2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN6 vrn ckd sb1 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP6 vrn cbd sb1 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XSN7 vrp ckd sb2 vss sky130_fd_pr__nfet_01v8_lvt W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=11.5 ps=23
XSP7 vrp cbd sb2 vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=0.35 nf=4 ad=2.9 as=3.6 pd=22 ps=26
Cwire_vrp vrp vss 0.2p
Cwire_vrn vrn vss 0.2p
* replica gm cell input pair
XGP0 vss vrp vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XGN0 vss vrn vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=3.6 pd=22 ps=26
* CMFB reference gates and the calibration loop on vcm, long route
XGC0 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC1 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC2 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC3 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC4 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC5 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC6 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC7 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XGC8 vss vcm vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cwire_vcm vcm vss 0.5p

* measures
Bvd vd 0 V=v(vrp)-v(vrn)
.save v(vcm) v(vd) i(Vvdd)

* control
.control
set num_threads=1
tran 20p $&tstop
let t_idle = tstart - 100n
let t_avg = tstart + 3.8u
* half A packet 0.25 ns into a cycle pair, end of its phase at 4.75 ns
let t_pre = tstart + 3.98u + 0.2n
let t_end = tstart + 3.98u + 4.7n
meas tran vr_idle avg v(vd) from=$&t_idle to=$&tstart
meas tran vr_avg avg v(vd) from=$&t_avg to=$&tstop
meas tran vcm_avg avg v(vcm) from=$&t_avg to=$&tstop
meas tran ivdd avg i(Vvdd) from=$&t_avg to=$&tstop
meas tran vr_pre find v(vd) at=$&t_pre
meas tran vr_end find v(vd) at=$&t_end
if vr_avg > 0 and vr_idle > 0 and vr_pre > 0 and vr_end > 0
  let vcm_v = vcm_avg
  let vr_mv = vr_avg * 1000
  let vr_idle_mv = vr_idle * 1000
  let vr_droop_pct = 100 * (vr_end - vr_avg) / vr_end
  let vr_settle_pct = 100 * (vr_pre - vr_end) / vr_pre
  let ivdd_ua = -ivdd * 1e6
  print vcm_v vr_mv vr_idle_mv vr_droop_pct vr_settle_pct ivdd_ua
end
.endc
.end
