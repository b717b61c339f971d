* gm_replica: one-eighth copy of gm_cell for the calibration loop

.subckt gm_replica inp inn outp outn irep vcm en vdd vss

* enable inverter
XIEp enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIEn enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail mirror, input pair and the loads' tail copy
XCORE inp inn dn dp irep gl enb vss gm_replica_core

* NMOS cascodes, one eighth of the main cells' (two of their 16 fingers of 4 um at L = 0.25)
* At the main cells' density, on the gate line below, the pair's drains sit where the main
* pairs' do, so the pair loses gm at the 50 mV drive as the main pairs would. Cascodes of
* 4 um at L = 0.3, twice that density, held them 86 mV below the main pairs' at tt, 1.7 V
* and 85 C, and the loop landed 11 codes higher there.
XMC1 outn vbcr dn vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2
XMC2 outp vbcr dp vss sky130_fd_pr__nfet_01v8_lvt L=0.25 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.2

* cascode bias of its own, built as in lpf_bias
* The main cells' line follows the filter's slowly filtered tail line and is still
* starting when the search runs, so the replica makes its own from irep. A copy of the
* pair on vcm puts rt at the tail's voltage, and a diode at several times the
* cascodes' density sets the gate a fixed step above it. At 1.2 um the diode puts the pair's
* drains within 8 mV of the main pairs' at tt, ss, ff and tt at 1.7 V and 85 C (operating
* points at the codes found); at 1 um they sat 37 to 49 mV above them.
XRP vdd vcm rt rt sky130_fd_pr__nfet_01v8_lvt L=0.4 W=6.22 nf=1 ad=1.8 as=1.8 pd=13.02 ps=13.02
XRS rt irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=24 nf=6 ad=3.48 as=4.64 pd=1.74 ps=10.32
XCD vbcr vbcr rt vss sky130_fd_pr__nfet_01v8_lvt L=0.8 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* the diode's current, 0.23 of irep, from a PMOS mirror of its own
* The line sits about 0.2 V below vdd at 1.7 V and 85 C. A source on the loads' gate gl runs
* at their 0.38 V of saturation voltage there, went into triode and held the line 73 mV
* below the main cells' line, which still rises there. XCP and XCL run at about a sixth of
* the loads' density, so XCL stays in saturation. One mirror finger gives irep/12, and XCL
* is 2.8 times XCP.
XCN vcp irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCP vcp vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=20 nf=4 ad=2.9 as=3.63 pd=22.9 ps=28.6
XCL vbcr vcp vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=56 nf=8 ad=8.12 as=9.28 pd=58.3 ps=69.6

* load bias, the tail copy into a PMOS diode
* The loads carry the tail current by feed-forward from irep, so they follow
* every code step. The integrator holds outp and outn at its virtual ground and
* its own CMFB takes the few microamps of residue.
XMLD gl gl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=32 nf=8 ad=4.64 as=5.8 pd=37.2 ps=46.3
XSGU gl en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PMOS loads, half the diode each
* No PMOS cascodes, because the outputs sit on the integrator's virtual ground.
XML1 outn gl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=2.9 pd=18.6 ps=23.2
XML2 outp gl vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=16 nf=4 ad=2.32 as=2.9 pd=18.6 ps=23.2

.ends gm_replica

* tail mirror, 12-finger diode to 9-finger tail, and the input pair
* The mirror finger is the main tails' 4 um by 1.5 um, so both chains match by
* area and share their systematic errors. XMF is a second tail for the load bias.
.subckt gm_replica_core inp inn dn dp irep gl enb vss
XMDT irep irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=48 nf=12 ad=6.96 as=8.12 pd=51.5 ps=60.1
XMOFF irep enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT tail irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=36 nf=9 ad=5.22 as=6.38 pd=38.6 ps=47.2
XMF gl irep vss vss sky130_fd_pr__nfet_01v8_lvt L=1.5 W=36 nf=9 ad=5.22 as=6.38 pd=38.6 ps=47.2

* input pair, one eighth of the main pair, body on the tail as in the main cells
XMP1 dn inp tail tail sky130_fd_pr__nfet_01v8_lvt L=0.4 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
XMP2 dp inn tail tail sky130_fd_pr__nfet_01v8_lvt L=0.4 W=8 nf=2 ad=1.16 as=2.32 pd=4.58 ps=9.16
.ends gm_replica_core
