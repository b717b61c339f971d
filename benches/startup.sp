* startup: bias reference on fast and slow supply ramps (settle_ns, startup_on_ua, startup_off_na by post.py startup)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice
.include ../circuits/vcm_ref.spice

* options
.option method=gear

* parameters
.param tfast=10n
.param tslow=10u
.csparam vhi={vdd}
.csparam tfast={tfast}
.csparam tslow={tslow}

* supplies and stimuli
Vvdd vdd 0 PULSE(0 {vdd} 100n {tfast} 1n 1 2)
Vvss vss 0 0
* code 32, bits tied off through the buffer resistance
Rd0 d0 vss 500
Rd1 d1 vss 500
Rd2 d2 vss 500
Rd3 d3 vss 500
Rd4 d4 vss 500
Rd5 d5 vdd 500

* device under test
Xbias nb_dac nb_vcm nb_cal vdd vss bias
Vmd ib_dac nb_dac 0
Vmv ib_vcm nb_vcm 0
Vmc ib_cal nb_cal 0
Xdac d0 d1 d2 d3 d4 d5 ib_dac ntail nrep vdd vss tune_dac
Xvcm vcm vrp vrn ib_vcm vdd vss vcm_ref
* filter and replica mirror diodes
Vmt ntail dt 0
XMLt dt dt vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.5 as=2.9 pd=11.2 ps=23.2
XMLr nrep nrep vss vss sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=2 ad=1.5 as=2.9 pd=11.2 ps=23.2
* calibration loop mirror inputs
XMLc ib_cal ib_cal vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* measures
.save v(vdd) i(Vmd) i(Vmv) i(Vmc) i(Vmt) @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[id]

* control
.control
set num_threads=1
let ramps = vector(2)
let ramps[0] = tfast
let ramps[1] = tslow
let k = 0
foreach name fast slow
  let tr = ramps[k]
  alter @Vvdd[pulse] = [ 0 $&vhi 100n $&tr 1n 1 2 ]
  let tstop = 100n + tr + 3u
  tran 1n $&tstop
  let injector = @m.xbias.xms1.msky130_fd_pr__nfet_01v8_lvt[id]
  wrdata startup_{$name}.txt v(vdd) i(Vmd) i(Vmv) i(Vmc) i(Vmt) injector
  let k = k + 1
end
.endc
.end
