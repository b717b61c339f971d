* cal_integrator: gain-boosted common-gate current integrator with commutated Cint

.subckt cal_integrator xp xn sp sn outp outn vcm ib st st_b cr cr_b ys ys_b en vdd vss

* enable
XIEp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPDP ib en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN vbn enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDK vbk enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDC vcf enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias, 20 uA from ib_cal; PMOS unit W=4 L=1 is 10 uA, NMOS unit W=2 L=1 is 10 uA
* The NMOS reference is W=4 L=2 to match the long output sinks.
XMB0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMB1 vbn ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vry ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 0.64 V for the common mode of Cint, which leaves the sink cascodes 0.2 V
XRY vry vss vss sky130_fd_pr__res_high_po_0p35 L=60

* sink cascode gate, about 0.98 V, so the sinks keep 0.3 V
XMB4 vbk ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBK vbk vbk vss vss sky130_fd_pr__nfet_01v8_lvt L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* X sources, 400 uA, feed the common-gate devices
* Each dump moves X by the plate's charge over X's conductance, about twice the common-gate
* device's gm with the boost. At 200 uA a side X was still moving when the shorter phases of
* the kit cells as laid ended at ss, and the landing followed the phase widths. With 400 uA a
* side and the wider plate switches, fixed-code runs at ss put the plain and the extracted
* cells' balance 1.7 codes apart (failure log, landing followed the kit cells' delays at ss).
XMXP xp ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XMXN xn ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* common-gate devices, 400 uA a side
* The body is tied to the source to keep the gate above the follower sink.
XMGP yp gp xp xp sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XMGN yn gn xn xn sky130_fd_pr__pfet_01v8 L=0.15 W=160 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9

* boost amplifiers, 80 uA tail and a 240 uA follower a side
* They sense X through sp/sn, which the top level ties to xp/xn. The
* separate pins let a testbench open the loop for a loop-gain probe.
* The follower drives the common-gate gate, so it scales with that device. The 6x6 um cap
* sets the crossover near 245 MHz with 63 deg margin at tt (calamp); 5x5 gave 60 deg.
XMAP1 op sp tp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAP2 mp vcm tp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAP3 op mp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMAP4 mp mp vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMAP5 tp vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XCAP op vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
XMFP vdd op gp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMSP gp vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.2 ps=73.7

XMAN1 on sn tn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN2 mn vcm tn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAN3 on mn vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMAN4 mn mn vdd vdd sky130_fd_pr__pfet_01v8 L=0.25 W=12 nf=2 ad=1.74 as=3.48 pd=12.6 ps=25.2
XMAN5 tn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=16 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
XCAN on vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1
XMFN vdd on gn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMSN gn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=1 W=48 nf=4 ad=6.96 as=10.44 pd=49.2 ps=73.7

* output sinks, 280 uA fixed and 120 uA from the common-mode loop
* The sinks are long for matching, and their mismatch is cancelled by the commutation.
XMYP zp vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=112 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
XMYN zn vbn vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=112 nf=8 ad=16.24 as=20.3 pd=114.3 ps=142.9
XMQP zp vcf vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=48 nf=4 ad=6.96 as=10.44 pd=49.2 ps=73.7
XMQN zn vcf vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=48 nf=4 ad=6.96 as=10.44 pd=49.2 ps=73.7

* sink cascodes
* They hide the sinks' drain junctions (about 120 fF) from yp and yn. Every swap
* shares the charge on yp and yn with the plates, and the + - - + order cancels that
* only to first order, so a replica offset of 6 mV moved the result by two codes.
XMKP yp vbk zp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8 ad=5.8 as=7.25 pd=42.4 ps=63.6
XMKN yn vbk zn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=80 nf=8 ad=5.8 as=7.25 pd=42.4 ps=63.6

* common-mode loop, one PMOS pair a side against vry
XMCT1 sa ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCT2 sc ib vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCA vss yp sa vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB vcf vry sa vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCC vss yn sc vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCD vcf vry sc vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCF vcf vcf vss vss sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cint, one grounded plate cap a side, 0.82 pF plus the comparator gates
* Twice the size that keeps a packet's step, because the share of charge at each
* swap falls with the parasitics on yp and yn over Cint. A code step still moves
* the held plates by about 19 mV against the comparator's 3 mV.
* A grounded pair holds the plates' common mode against the 120 fC kicks
* that the sc_res top-plate switches send through X at each phase edge,
* and it moves with the plates at a swap, so it adds nothing to the leak.
XCIP outp vss sky130_fd_pr__cap_mim_m3_1 W=20.1 L=20.1 MF=1
XCIN outn vss sky130_fd_pr__cap_mim_m3_1 W=20.1 L=20.1 MF=1

* commutation, each switch two 1 um devices a type
* The signal current crosses the switch on its way to the plate, and the switch's drop sits on
* yp and yn with their parasitics at every swap, so its resistance enters the landing. It
* rises with temperature and falls with the logic supply: with one 1 um device a type the
* loop at 85 C landed about three codes higher at 1.7 V logic supply than at 1.8 V, and two
* halve that (fixed-code runs of the loop, design-failure log, calibration at low supply and
* high temperature). Repeated 1 um devices, as in the reset short, keep the kit's bins.
XSS1na yp st outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS1nb yp st outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS1pa yp st_b outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS1pb yp st_b outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS2na yn st outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS2nb yn st outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS2pa yn st_b outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSS2pb yn st_b outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC1na yp cr outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC1nb yp cr outn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC1pa yp cr_b outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC1pb yp cr_b outn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC2na yn cr outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC2nb yn cr outp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC2pa yn cr_b outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSC2pb yn cr_b outp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset and hold short
* In reset the plates start from the replica's current times this switch's resistance,
* which the chopping does not cancel, so the switch is four 1 um devices. Wider
* fingers at L = 0.15 fall in kit bins that fail their parameter check at ff and 85 C.
XSYn1 yp ys yn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYn2 yp ys yn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYn3 yp ys yn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYn4 yp ys yn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYp1 yp ys_b yn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYp2 yp ys_b yn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYp3 yp ys_b yn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSYp4 yp ys_b yn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cal_integrator
