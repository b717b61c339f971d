* Common-mode reference 1.05 V with the calibration drive taps

.subckt vcm_ref vcm vrp vrn ibias vdd vss

* bias mirrors, 5 uA unit
XMPB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN vnb ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* The NMOS side uses short units (W=2 L=1) to keep vnb light. With the older
* L=4 units and the vcm sink on it, vnb took about 200 ns to charge from 5 uA.
XMNB vnb vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* core, Vbe falls and I*R rises with temperature
* R is trimmed for a flat vref near 27 C
XMPR vref ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRR vref vbe vss sky130_fd_pr__res_high_po_0p35 L=117.5
XQR vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40
* small filter cap, about 40 ns with the 107 kohm leg
XCR vref vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1

* ladder regulator
* Wide loads and pass keep vga near 1.18 V, well above the floor set by vta,
* so MAP has drive left when vref overshoots at start-up. MAK discharges the
* ladder after the supply ramp has pulled it up.
XMAT vta vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1 vla vfb vta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 vga vref vta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA3 vla vla vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMA4 vga vla vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
XMAP vfb vga vdd vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=2 nf=4 ad=4.64 as=5.8 pd=37.2 ps=46.3
XMAK vfb vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCAC vfb vga sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* resistor ladder, 5 kohm unit, 5 uA
* vfb is held at vref. Nine units lower is rtop, then vmid and rbot one unit
* apart, then 41 units to vss, so vmid = vref*42/52 and the taps are vmid +- vmid/42.
XRL_a vfb ra01 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a01 ra01 ra02 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a02 ra02 ra03 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a03 ra03 ra04 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a04 ra04 ra05 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a05 ra05 ra06 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a06 ra06 ra07 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a07 ra07 ra08 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_a08 ra08 rtop vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_t rtop vmid vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_b vmid rbot vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_00 rbot rl01 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_01 rl01 rl02 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_02 rl02 rl03 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_03 rl03 rl04 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_04 rl04 rl05 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_05 rl05 rl06 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_06 rl06 rl07 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_07 rl07 rl08 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_08 rl08 rl09 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_09 rl09 rl10 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_10 rl10 rl11 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_11 rl11 rl12 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_12 rl12 rl13 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_13 rl13 rl14 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_14 rl14 rl15 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_15 rl15 rl16 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_16 rl16 rl17 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_17 rl17 rl18 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_18 rl18 rl19 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_19 rl19 rl20 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_20 rl20 rl21 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_21 rl21 rl22 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_22 rl22 rl23 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_23 rl23 rl24 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_24 rl24 rl25 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_25 rl25 rl26 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_26 rl26 rl27 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_27 rl27 rl28 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_28 rl28 rl29 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_29 rl29 rl30 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_30 rl30 rl31 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_31 rl31 rl32 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_32 rl32 rl33 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_33 rl33 rl34 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_34 rl34 rl35 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_35 rl35 rl36 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_36 rl36 rl37 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_37 rl37 rl38 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_38 rl38 rl39 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_39 rl39 rl40 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL_40 rl40 vss vss sky130_fd_pr__res_high_po_0p35 L=5

* vrp buffer, PMOS pass sources the switched-capacitor current
XMBT vtb vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 vlb vrp vtb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2 vgb rtop vtb vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB3 vlb vlb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4 vgb vlb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP vrp vgb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=6.4 pd=46 ps=50
XCBC vrp vgb sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1

* vrn buffer, PMOS input for the low pass gate, NMOS pass sinks the current
XMCT vtc ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMC1 vlc vrn vtc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=2.9 pd=19 ps=23
XMC2 vgc rbot vtc vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 nf=4 ad=2.32 as=2.9 pd=19 ps=23
XMC3 vlc vlc vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 vgc vlc vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP vrn vgc vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=6.4 pd=46 ps=50
XCCC vrn vgc sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1

* tap bleed, 2.5 kohm
* It carries 20 uA from vrp to vrn, so each tap buffer can correct in both
* directions through its own pass device instead of a 5 uA counter source.
XRBL1 vrp vrn vss sky130_fd_pr__res_high_po_0p35 L=5
XRBL2 vrp vrn vss sky130_fd_pr__res_high_po_0p35 L=5

* vcm buffer, 10 uA pair and 60 uA output stage
* MDK sets the sink capability (about 60 uA), MDP sources far more.
XMDT vtd vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDT2 vtd vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD1 vld vcm vtd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD2 vgd vmid vtd vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD3 vld vld vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 vgd vld vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDP vcm vgd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XMDK vcm vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=4 ad=2.9 as=3.6 pd=22 ps=26
XCDC vcm vgd sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* tap decoupling, floating across the taps for the differential packets
* the MIM model ignores MF, so the 36 pF floating cap is five repeated plates
XCDF1 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF2 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF3 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF4 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF5 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDP vrp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1
XCDN vrn vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1

.ends vcm_ref
