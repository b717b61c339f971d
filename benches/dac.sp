* dac: tune_dac into its mirror loads at all 64 codes (dnl_lsb, monotonic, inl_lsb by post.py dac)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice

* options
.option gmin=1e-15

* supplies and stimuli
Vvdd vdd 0 {vdd}
Vvss vss 0 0
Vcode code 0 0
* code bits from the swept code, through the kit buffers' output resistance
Bd0 c0 0 V = {vdd} * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
Bd1 c1 0 V = {vdd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Bd2 c2 0 V = {vdd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Bd3 c3 0 V = {vdd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Bd4 c4 0 V = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Bd5 c5 0 V = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rd0 c0 d0 500
Rd1 c1 d1 500
Rd2 c2 d2 500
Rd3 c3 d3 500
Rd4 c4 d4 500
Rd5 c5 d5 500

* device under test
Xbias ib_dac ib_vcm ib_cal vdd vss bias
Xdac d0 d1 d2 d3 d4 d5 ib_dac ntail nrep vdd vss tune_dac

* mirror loads, the filter's tail diode and the replica's
Vmt ntail dt 0
Vmr nrep dr 0
XMLt dt dt vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
XMLr dr dr vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1

* the other bias outputs into PMOS diodes at their usual level
Vlv vdd ib_vcm 0.9
Vlc vdd ib_cal 0.9

.save i(Vmt) i(Vmr)

* control
.control
set num_threads=1
dc Vcode 0 63 1
let itail = i(Vmt)
let irep = i(Vmr)
wrdata dac.txt itail irep
.endc
.end
