* 6-bit current-steering tuning DAC, main and replica legs

.subckt tune_dac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd vss

* code inverters, db drives the output switches and dd the dump switches
* The dump switches return unused current to vss.
XIA0p db0 d0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA0n db0 d0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB0p dd0 db0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB0n dd0 db0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA1p db1 d1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA1n db1 d1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB1p dd1 db1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB1n dd1 db1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA2p db2 d2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA2n db2 d2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB2p dd2 db2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB2n dd2 db2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA3p db3 d3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA3n db3 d3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB3p dd3 db3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB3n dd3 db3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA4p db4 d4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA4n db4 d4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB4p dd4 db4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB4n dd4 db4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIA5p db5 d5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIA5n db5 d5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIB5p dd5 db5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIB5n dd5 db5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* All units of the reference and both legs are placed in one array. Every
* group is split evenly about the array centre and main and replica units
* alternate, so gradients cancel in itail, irep and their ratio.
* A group of k units is one kit device with m=k and mult=k. The kit draws a device's
* mismatch once, scaled by 1/sqrt(W*L*mult), which is the spread of the sum of k
* independent units, and its width terms still see a 1 um unit at every corner.

* reference diode, 22 units fed with 35 uA, so one unit carries 1.59 uA, half an LSB
* The reference is a 35 uA copy rather than more area a unit, because every unit's gate
* hangs on ib_dac and a heavier line would not settle before the loop starts.
XR ib_dac ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=22 mult=22
XCREF ib_dac vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* main leg
* offset units, 51 and a half (two units in series)
XUto nto ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=51 mult=51
XUth_a nth ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUth_b nto ib_dac nth vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on switch keeps the offset drains at the level of the switched groups
XSto itail vss nto vdd sky130_fd_pr__pfet_01v8_lvt W=26 L=0.35 nf=13 ad=3.9 as=4.2 pd=30 ps=32
* bit 0, 2 units
XUt0 nt0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XSt0a itail db0 nt0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSt0b vss dd0 nt0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 4 units
XUt1 nt1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XSt1a itail db1 nt1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSt1b vss dd1 nt1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, 8 units
XUt2 nt2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XSt2a itail db2 nt2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.73 as=0.73 pd=5.16 ps=5.16
XSt2b vss dd2 nt2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.73 as=0.73 pd=5.16 ps=5.16
* bit 3, 16 units
XUt3 nt3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XSt3a itail db3 nt3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.31 as=1.31 pd=10.32 ps=10.32
XSt3b vss dd3 nt3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.31 as=1.31 pd=10.32 ps=10.32
* bit 4, 32 units
XUt4 nt4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XSt4a itail db4 nt4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.47 as=2.47 pd=20.64 ps=20.64
XSt4b vss dd4 nt4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.47 as=2.47 pd=20.64 ps=20.64
* bit 5, 64 units
XUt5 nt5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XSt5a itail db5 nt5 vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=16 ad=4.79 as=4.79 pd=41.28 ps=41.28
XSt5b vss dd5 nt5 vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=16 ad=4.79 as=4.79 pd=41.28 ps=41.28

* replica leg
* offset units, 50 and a half (two units in series)
XUro nro ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=50 mult=50
XUrh_a nrh ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUrh_b nro ib_dac nrh vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on switch keeps the offset drains at the level of the switched groups
XSro irep vss nro vdd sky130_fd_pr__pfet_01v8_lvt W=26 L=0.35 nf=13 ad=3.9 as=4.2 pd=30 ps=32
* bit 0, 2 units
XUr0 nr0 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=2 mult=2
XSr0a irep db0 nr0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSr0b vss dd0 nr0 vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1, 4 units
XUr1 nr1 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=4 mult=4
XSr1a irep db1 nr1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSr1b vss dd1 nr1 vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* bit 2, 8 units
XUr2 nr2 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=8 mult=8
XSr2a irep db2 nr2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.73 as=0.73 pd=5.16 ps=5.16
XSr2b vss dd2 nr2 vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=2 ad=0.73 as=0.73 pd=5.16 ps=5.16
* bit 3, 16 units
XUr3 nr3 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=16 mult=16
XSr3a irep db3 nr3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.31 as=1.31 pd=10.32 ps=10.32
XSr3b vss dd3 nr3 vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=4 ad=1.31 as=1.31 pd=10.32 ps=10.32
* bit 4, 32 units
XUr4 nr4 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=32 mult=32
XSr4a irep db4 nr4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.47 as=2.47 pd=20.64 ps=20.64
XSr4b vss dd4 nr4 vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 nf=8 ad=2.47 as=2.47 pd=20.64 ps=20.64
* bit 5, 64 units
XUr5 nr5 ib_dac vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=64 mult=64
XSr5a irep db5 nr5 vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=16 ad=4.79 as=4.79 pd=41.28 ps=41.28
XSr5b vss dd5 nr5 vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 nf=16 ad=4.79 as=4.79 pd=41.28 ps=41.28

.ends tune_dac
