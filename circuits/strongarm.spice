* strongarm: PMOS-input StrongARM comparator with NOR SR latch

.subckt strongarm inp inn clk cmp en vdd vddd vss

* clock, clkd is low while evaluating
XIC1 clk en vss vss vddd vddd clkn sky130_fd_sc_hd__nand2_1
XIC2 clkn vss vss vddd vddd clkd sky130_fd_sc_hd__buf_2

* tail
XM0 ts clkd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* input pair, 24 um2 a device for offset
XM1 a1 inp ts vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7
XM2 a2 inn ts vdd sky130_fd_pr__pfet_01v8 L=1 W=24 nf=4 ad=3.48 as=5.22 pd=25.2 ps=37.7

* regenerative pairs, longer than minimum to keep their offset small
XM3 op on a1 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM4 on op a2 vdd sky130_fd_pr__pfet_01v8 L=0.3 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XM5 op on vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 on op vss vss sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset to ground while the clock is low
XM7 op clkd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM8 on clkd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM9 a1 clkd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM10 a2 clkd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SR latch, cmp goes high when inp is above inn
XL1 op cmpb vss vss vddd vddd q sky130_fd_sc_hd__nor2_1
XL2 on q vss vss vddd vddd cmpb sky130_fd_sc_hd__nor2_1
XL3 q vss vss vddd vddd cmp sky130_fd_sc_hd__buf_2

.ends strongarm
