* tracking: main gm over eight times the replica's through both mirror chains, all 64 codes (tracking_pct by post.py tracking)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice
.include ../circuits/gm_replica.spice

* options
.option gmin=1e-15

* parameters
* vdrain is the pairs' drain under the NMOS cascodes
.param vdrain=0.7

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
Vlv vdd ib_vcm 0.9
Vlc vdd ib_cal 0.9

* input, 1.05 V common mode and +-0.5 mV, flipped for the second sweep
Vcmi vcmi 0 1.05
Vhp vinp0 vcmi dc 0.5m
Vhn vinn0 vcmi dc -0.5m
Rinp vinp0 vinp 50
Rinn vinn0 vinn 50
Vdr vdr 0 {vdrain}

* bias and DAC
Xbias ib_dac ib_vcm ib_cal vdd vss bias
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail_dac irep_dac vdd vss tune_dac
Vleg_main itail_dac itail 0
Vleg_rep irep_dac irep 0

* main side, the tails' diode and eight 1 mA tails under pairs of the main cell
XMDM itail itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
Cwire_itail itail vss 60f
XMT1 t1 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA1 an1 vinp t1 t1 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB1 ap1 vinn t1 t1 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn1 vdr an1 0
Vp1 vdr ap1 0
XMT2 t2 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA2 an2 vinp t2 t2 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB2 ap2 vinn t2 t2 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn2 vdr an2 0
Vp2 vdr ap2 0
XMT3 t3 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA3 an3 vinp t3 t3 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB3 ap3 vinn t3 t3 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn3 vdr an3 0
Vp3 vdr ap3 0
XMT4 t4 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA4 an4 vinp t4 t4 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB4 ap4 vinn t4 t4 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn4 vdr an4 0
Vp4 vdr ap4 0
XMT5 t5 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA5 an5 vinp t5 t5 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB5 ap5 vinn t5 t5 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn5 vdr an5 0
Vp5 vdr ap5 0
XMT6 t6 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA6 an6 vinp t6 t6 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB6 ap6 vinn t6 t6 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn6 vdr an6 0
Vp6 vdr ap6 0
XMT7 t7 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA7 an7 vinp t7 t7 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB7 ap7 vinn t7 t7 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn7 vdr an7 0
Vp7 vdr ap7 0
XMT8 t8 itail vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=288 nf=72 ad=41.8 as=42.9 pd=330 ps=339
XPA8 an8 vinp t8 t8 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
XPB8 ap8 vinn t8 t8 sky130_fd_pr__nfet_01v8_lvt L=0.4 W=64 nf=16 ad=9.28 as=10.44 pd=4.64 ps=13.22
Vn8 vdr an8 0
Vp8 vdr ap8 0

* replica side, its tail, pair and load copy
Xcore vinp vinn rn rp irep gl vss vss gm_replica_core
Vrn vdr rn 0
Vrp vdr rp 0
Vgl gl vss 0.95

* control
.control
set num_threads=1
dc Vcode 0 63 1
alter Vhp dc = -0.5m
alter Vhn dc = 0.5m
dc Vcode 0 63 1
let gm1 = (dc1.i(Vn1) - dc1.i(Vp1) - i(Vn1) + i(Vp1)) / 2m
let gm2 = (dc1.i(Vn2) - dc1.i(Vp2) - i(Vn2) + i(Vp2)) / 2m
let gm3 = (dc1.i(Vn3) - dc1.i(Vp3) - i(Vn3) + i(Vp3)) / 2m
let gm4 = (dc1.i(Vn4) - dc1.i(Vp4) - i(Vn4) + i(Vp4)) / 2m
let gm5 = (dc1.i(Vn5) - dc1.i(Vp5) - i(Vn5) + i(Vp5)) / 2m
let gm6 = (dc1.i(Vn6) - dc1.i(Vp6) - i(Vn6) + i(Vp6)) / 2m
let gm7 = (dc1.i(Vn7) - dc1.i(Vp7) - i(Vn7) + i(Vp7)) / 2m
let gm8 = (dc1.i(Vn8) - dc1.i(Vp8) - i(Vn8) + i(Vp8)) / 2m
let gmrep = (dc1.i(Vrn) - dc1.i(Vrp) - i(Vrn) + i(Vrp)) / 2m
let imain = (i(Vn1) + i(Vp1) + i(Vn2) + i(Vp2) + i(Vn3) + i(Vp3) + i(Vn4) + i(Vp4) + i(Vn5) + i(Vp5) + i(Vn6) + i(Vp6) + i(Vn7) + i(Vp7) + i(Vn8) + i(Vp8)) / 8
let irtail = i(Vrn) + i(Vrp)
wrdata tracking.txt gm1 gm2 gm3 gm4 gm5 gm6 gm7 gm8 gmrep imain irtail i(Vleg_rep)
.endc
.end
