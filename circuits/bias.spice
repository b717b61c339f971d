* Constant-gm bias reference with start-up

.subckt bias ib_dac ib_vcm ib_cal vdd vss

* beta-multiplier core, 10 uA a branch, K = 4
* nfet_01v8_lvt W=8 L=4 is the 5 uA unit of every NMOS below, large for matching
XMN1a vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMN1b vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMN2a vbp vbn vsr vss sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=37.2 ps=46.3
XMN2b vbp vbn vsr vss sky130_fd_pr__nfet_01v8_lvt W=32 L=4 nf=8 ad=4.64 as=5.8 pd=37.2 ps=46.3
* sets gm of MN1 to about 1/R, so bias gm tracks the poly resistor
XRS vsr vss vss sky130_fd_pr__res_high_po_0p69 L=14.6

* PMOS mirror, long L for supply rejection
XMP1 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=4 nf=8 ad=5.8 as=5.8 pd=46 ps=46
XMP2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=4 nf=8 ad=5.8 as=5.8 pd=46 ps=46

* start-up
* MS3 is a weak pull-up. Once the core runs, MS2 holds node stx low and
* the injector MS1 is off.
XMS3 stx vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS2 stx vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 vbp stx vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCS vbn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* output sinks, unit 5 uA
XMO_dac1 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_dac2 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_dac3 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_dac4 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_dac5 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_dac6 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_dac7 ib_dac vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_cal1 ib_cal vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_cal2 ib_cal vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_cal3 ib_cal vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_cal4 ib_cal vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMO_vcm1 ib_vcm vbn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

.ends bias
