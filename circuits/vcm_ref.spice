* Common-mode reference 1.05 V with the calibration drive taps

.subckt vcm_ref vcm vrp vrn ibias vdd vss

* bandgap core, about 4 uA a branch
* Q2 is 24 units against one, so the amplifier's offset reaches vref only 6.2 times over.
* R1 and R2 are 9 and 55 units of one wide resistor, so their ratio holds over the corners
* and matches to about 0.2%. The mirror runs in strong inversion for matching, which holds
* vcm to about 8 mV sigma but slows the loop to about 1.6 MHz.
* The mirror is W = 8 um so that MR3 keeps 0.15 V above its saturation voltage at 1.7 V and
* 85 C. At W = 4 um it went into triode there and vcm fell 21.5 mV.
XMR1 va vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMR2 vb vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMR3 vref vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XQ1 vss vss va sky130_fd_pr__pnp_05v5_W3p40L3p40
XR1_0 vb r1_1 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_1 r1_1 r1_2 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_2 r1_2 r1_3 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_3 r1_3 r1_4 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_4 r1_4 r1_5 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_5 r1_5 r1_6 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_6 r1_6 r1_7 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_7 r1_7 r1_8 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR1_8 r1_8 qb vss sky130_fd_pr__res_high_po_1p41 L=8.8
XQ2_00 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_01 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_02 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_03 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_04 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_05 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_06 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_07 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_08 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_09 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_16 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_17 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_18 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_19 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_20 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_21 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_22 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_23 vss vss qb sky130_fd_pr__pnp_05v5_W3p40L3p40
* vref is Q3's VBE (about 0.73 V) plus R2's drop, 55 times the 9.1 mV that one R1 unit carries
* (Vt ln 24 over nine units at 27 C), so 1.226 V and vcm 1.050 V at tt. With 56 units vcm
* sat 7.8 mV high once MR3 no longer lost current in triode.
XR2_00 vref r2_01 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_01 r2_01 r2_02 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_02 r2_02 r2_03 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_03 r2_03 r2_04 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_04 r2_04 r2_05 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_05 r2_05 r2_06 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_06 r2_06 r2_07 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_07 r2_07 r2_08 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_08 r2_08 r2_09 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_09 r2_09 r2_10 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_10 r2_10 r2_11 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_11 r2_11 r2_12 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_12 r2_12 r2_13 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_13 r2_13 r2_14 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_14 r2_14 r2_15 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_15 r2_15 r2_16 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_16 r2_16 r2_17 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_17 r2_17 r2_18 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_18 r2_18 r2_19 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_19 r2_19 r2_20 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_20 r2_20 r2_21 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_21 r2_21 r2_22 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_22 r2_22 r2_23 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_23 r2_23 r2_24 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_24 r2_24 r2_25 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_25 r2_25 r2_26 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_26 r2_26 r2_27 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_27 r2_27 r2_28 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_28 r2_28 r2_29 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_29 r2_29 r2_30 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_30 r2_30 r2_31 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_31 r2_31 r2_32 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_32 r2_32 r2_33 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_33 r2_33 r2_34 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_34 r2_34 r2_35 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_35 r2_35 r2_36 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_36 r2_36 r2_37 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_37 r2_37 r2_38 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_38 r2_38 r2_39 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_39 r2_39 r2_40 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_40 r2_40 r2_41 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_41 r2_41 r2_42 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_42 r2_42 r2_43 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_43 r2_43 r2_44 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_44 r2_44 r2_45 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_45 r2_45 r2_46 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_46 r2_46 r2_47 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_47 r2_47 r2_48 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_48 r2_48 r2_49 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_49 r2_49 r2_50 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_50 r2_50 r2_51 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_51 r2_51 r2_52 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_52 r2_52 r2_53 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_53 r2_53 r2_54 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XR2_54 r2_54 q3 vss sky130_fd_pr__res_high_po_1p41 L=8.8
XQ3 vss vss q3 sky130_fd_pr__pnp_05v5_W3p40L3p40
* vref has no capacitor of its own. R2 is 127 kOhm, and the 0.2 pF that sat here slowed vref
* by about 25 ns outside the core loop.

* core amplifier, vb on the diode side
XMK1 vlk vb vtk vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMK2 vpga va vtk vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMK3 vlk vlk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK4 vpga vlk vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* CVA (about 0.24 pF) matches the 23 extra Q2 emitters behind vb, about 10 fF each, so both
* inputs rise together at start-up. Without it vb lagged va by 250 mV, the amplifier drove
* vpg low and vref overshot by 250 mV.
XCVA va vss sky130_fd_pr__cap_mim_m3_1 W=11 L=11 MF=1
* The tail is longer than the other devices on vnb, whose current follows the core's. At
* L = 1 um a slow supply ramp at ss left the core in its high state: the tail sank more than
* the L = 8 um loads could source, both drains sat on vtk and held vpg low until vdd reached
* 1.7 V.
XMKT vtk vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
* CK stands in for the gate area that left vpg with MR4 and MR5 and keeps the core near
* 65 degrees. At a ninth of its area the mirror pole at vlk left 57 degrees.
XCK vpg vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1

* start-up
* MS3 is a weak pull-up. Once the core carries current, MS2 holds stx low and MS1 lets go of
* vpg. MS2 senses its own light diode vnk, so the kick ends on the core current alone.
* RS0 limits the kick. At 30 kOhm the core is running 100 ns after the supply at ss.
XMS3 stx vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* MR4 and MR5 are small copies at half the mirror's W/L, since only the core needs matching.
* At the full W/L the operating point at ss settled with vref near 1.6 V.
XMR5 vnk vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNK vnk vnk vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 stx vnk vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS1 vpg stx vks vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRS0 vks vss vss sky130_fd_pr__res_high_po_0p35 L=30

* bias rails from the core current
* Every device on vnb is short and narrow. At L = 4 um the rail carried about 1.3 pF of gate,
* which one 4 uA diode charged in about 300 ns, and no amplifier was biased before then.
XMR4 vnb vpg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MNB is L = 2 um, so the L = 1 um devices on vnb still carry about 4 uA a unit from MR4's 2 uA.
XMNB vnb vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=2 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
* The core biases itself, so the bias block's 5 uA only ends in a diode. Tying the amplifier to
* it made the start wait for the bias block, about 80 ns after the supply at tt.
XMIB ibias ibias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ladder regulator, vfb follows vref
* The Miller capacitors here and in the three buffers have series resistors that move their
* zeros into the left half plane.
XMAT vta vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMA1 vla vfb_fb vta vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMA2 vga vref vta vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMA3 vla vla vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA4 vga vla vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMAP vfb vga vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMAK vfb vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XRZA vfb vaz vss sky130_fd_pr__res_high_po_0p35 L=35
XCAC vaz vga sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1

* resistor ladder, 49 units of 5 kohm
* vmid sits 42 units up and the taps one unit either side, so vmid = vref*42/49 and the taps
* are vref/49 apart.
XRL00 vfb ra01 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL01 ra01 ra02 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL02 ra02 ra03 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL03 ra03 ra04 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL04 ra04 ra05 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL05 ra05 rtop vss sky130_fd_pr__res_high_po_0p35 L=5
XRL06 rtop vmid vss sky130_fd_pr__res_high_po_0p35 L=5
XRL07 vmid rbot vss sky130_fd_pr__res_high_po_0p35 L=5
XRL08 rbot rl01 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL09 rl01 rl02 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL10 rl02 rl03 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL11 rl03 rl04 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL12 rl04 rl05 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL13 rl05 rl06 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL14 rl06 rl07 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL15 rl07 rl08 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL16 rl08 rl09 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL17 rl09 rl10 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL18 rl10 rl11 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL19 rl11 rl12 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL20 rl12 rl13 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL21 rl13 rl14 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL22 rl14 rl15 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL23 rl15 rl16 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL24 rl16 rl17 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL25 rl17 rl18 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL26 rl18 rl19 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL27 rl19 rl20 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL28 rl20 rl21 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL29 rl21 rl22 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL30 rl22 rl23 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL31 rl23 rl24 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL32 rl24 rl25 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL33 rl25 rl26 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL34 rl26 rl27 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL35 rl27 rl28 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL36 rl28 rl29 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL37 rl29 rl30 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL38 rl30 rl31 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL39 rl31 rl32 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL40 rl32 rl33 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL41 rl33 rl34 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL42 rl34 rl35 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL43 rl35 rl36 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL44 rl36 rl37 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL45 rl37 rl38 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL46 rl38 rl39 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL47 rl39 rl40 vss sky130_fd_pr__res_high_po_0p35 L=5
XRL48 rl40 vss vss sky130_fd_pr__res_high_po_0p35 L=5

* vrp buffer, the PMOS pass sources the switched-capacitor current
* The pair is regular-Vt, W = 40 um, for its lower threshold spread. The loads are lvt for
* headroom at 1.7 V and long, since their offset reaches the input as 1/L at a fixed current.
* Both tails are 6 uA, paid for by the PMOS bias branch that the vrn buffer no longer needs.
XMBT vtb vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.75 L=1 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMB1 vlb vrp_fb vtb vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMB2 vgb rtop vtb vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMB3 vlb vlb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMB4 vgb vlb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMBP vrp vgb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRZB vrp vbz vss sky130_fd_pr__res_high_po_0p35 L=80
XCBC vbz vgb sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* vrn buffer, the NMOS pass sinks the current
* The pair is the vrp buffer's, so the two offsets have the same spread. Its output sits near
* 1 V, and the follower MCF (4 uA from MCS) shifts it down to the pass gate.
XMCT vtc vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.75 L=1 nf=1 ad=0.22 as=0.22 pd=2.08 ps=2.08
XMC1 vlc vrn_fb vtc vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMC2 vgc rbot vtc vss sky130_fd_pr__nfet_01v8 W=40 L=4 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMC3 vlc vlc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMC4 vgc vlc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=12 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMCF vdd vgc vgn vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCS vgn vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XMCP vrn vgn vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=2 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRZC vrn vcz2 vss sky130_fd_pr__res_high_po_0p35 L=40
XCCC vcz2 vgc sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1

* tap bleed, 5 kohm
* It keeps 10 uA in both pass devices while the switched capacitor is stopped.
XRBL vrp vrn vss sky130_fd_pr__res_high_po_0p35 L=5

* vcm buffer, 8 uA pair and a 48 uA sink
* The sink is sized so that a 20 uA step into vcm leaves the pass device conducting.
XMDT vtd vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1 vld vcm_fb vtd vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMD2 vgd vmid vtd vss sky130_fd_pr__nfet_01v8_lvt W=16 L=4 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
XMD3 vld vld vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMD4 vgd vld vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=4 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMDP vcm vgd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 48 uA sink
XMDK vcm vnb vss vss sky130_fd_pr__nfet_01v8_lvt W=6 L=1 nf=2 ad=0.87 as=1.74 pd=7.16 ps=14.32
XRZD vcm vcz vss sky130_fd_pr__res_high_po_0p35 L=25
* The Miller cap is 35 um a side for the plate switches of W = 80 um on vcm: with 32 um the
* loop kept 59.8 deg at ff, with 35 um 63.2 deg (vcm_loops).
XCDC vcz vgd sky130_fd_pr__cap_mim_m3_1 W=35 L=35 MF=1

* tap decoupling, floating across the taps for the differential packets
* The MIM model ignores MF, so the 36 pF is five repeated plates. vrn has no grounded plate,
* so at start-up it follows vrp up through the floating plates and settles by sinking.
XCDF1 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF2 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF3 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF4 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDF5 vrp vrn sky130_fd_pr__cap_mim_m3_1 W=60 L=60 MF=1
XCDP vrp vss sky130_fd_pr__cap_mim_m3_1 W=40 L=40 MF=1

* loop-gain probes, all zero in operation
* Each loop passes through one source and has one current source on its driven node, so
* a testbench can open any of them with alter and read its loop gain with the Tian method.
Vprobe_core vpga vpg dc 0 ac 0
Iprobe_core 0 vpga dc 0 ac 0
Vprobe_ladder vfb vfb_fb dc 0 ac 0
Iprobe_ladder 0 vfb dc 0 ac 0
Vprobe_vrp vrp vrp_fb dc 0 ac 0
Iprobe_vrp 0 vrp dc 0 ac 0
Vprobe_vrn vrn vrn_fb dc 0 ac 0
Iprobe_vrn 0 vrn dc 0 ac 0
Vprobe_vcm vcm vcm_fb dc 0 ac 0
Iprobe_vcm 0 vcm dc 0 ac 0

.ends vcm_ref
