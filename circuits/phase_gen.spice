* phase_gen: non-overlapping phases and switch controls for the calibration loop

.subckt phase_gen clk run rev rev_early int_rst strobe en phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b st st_b cr cr_b ys ys_b cmp_clk vddd vss

* clock gate, phases park with phi2 high when run or en is low
Xg1 clk run en vss vss vddd vddd ckg sky130_fd_sc_hd__and3_1
Xg2 ckg vss vss vddd vddd ckb sky130_fd_sc_hd__inv_1

* non-overlap latch
* The gap after the falling edge is about 0.47 ns at tt and 0.30 ns at ff. The gap after the
* rising edge has one more delay cell (Xd2c), about 0.8 ns at tt, because the gap latches
* below must settle in it before half A closes onto X.
Xn1 ckb d2 vss vss vddd vddd n1 sky130_fd_sc_hd__nor2_1
Xn2 ckg d1 vss vss vddd vddd n2 sky130_fd_sc_hd__nor2_1
Xd1a n1 vss vss vddd vddd d1a sky130_fd_sc_hd__dlygate4sd3_1
Xd1b d1a vss vss vddd vddd d1 sky130_fd_sc_hd__dlygate4sd1_1
Xd2a n2 vss vss vddd vddd d2a sky130_fd_sc_hd__dlygate4sd3_1
Xd2b d2a vss vss vddd vddd d2b sky130_fd_sc_hd__dlygate4sd1_1
Xd2c d2b vss vss vddd vddd d2 sky130_fd_sc_hd__dlygate4sd3_1
Xb1 n1 vss vss vddd vddd p1 sky130_fd_sc_hd__buf_2
Xb2 n2 vss vss vddd vddd p2 sky130_fd_sc_hd__buf_2

* top-plate drivers
* Each phase drives four plate switches of W = 80 um (near 1 pF of gate by W*L*Cox, not simulated).
* inv_16 keeps the top plates opening ahead of the gap latches at ss; inv_8 left 12 ps.
Xt1 p1 vss vss vddd vddd phi1_b sky130_fd_sc_hd__inv_16
Xt2 p2 vss vss vddd vddd phi2_b sky130_fd_sc_hd__inv_16

* gap latches
* rev, int_rst and strobe pass only in the gap after the rising edge (both phases low,
* ckg high), so the replica reversal, the commutation and the integration window move
* between packets whatever the logic delay. The logic changes them on the falling edge,
* well ahead of that gap.
Xgp p1 p2 vss vss vddd vddd gaps sky130_fd_sc_hd__nor2_1
* With the phases stopped there is no gap, so the latches are held open and the logic's
* idle values (integrator in reset) reach the loop.
Xgi run vss vss vddd vddd runb sky130_fd_sc_hd__inv_1
Xgo gaps ckg runb vss vss vddd vddd gap sky130_fd_sc_hd__a21o_1
Xl1 rev gap vss vss vddd vddd revl sky130_fd_sc_hd__dlxtp_1
Xl2 int_rst gap vss vss vddd vddd rstl sky130_fd_sc_hd__dlxtp_1
Xl3 strobe gap vss vss vddd vddd stbl sky130_fd_sc_hd__dlxtp_1

* polarity of each half, held from its charge phase through its dump
* Half A charges on phi2 of the cycle before it dumps, so it takes
* rev_early, the sign of the next cycle.
Xla rev_early p2 vss vss vddd vddd ra sky130_fd_sc_hd__dlxtp_1
Xlb revl p1 vss vss vddd vddd rb sky130_fd_sc_hd__dlxtp_1

* bottom-plate drivers, pa = ra ? phi1 : phi2 and so on
* The bottom-plate phases lag the top-plate phases by about 0.2 ns, so the
* top plate is already open when a bottom switch turns off and the
* tap-dependent part of its channel charge cannot reach X or vcm.
Xdb1 p1 vss vss vddd vddd p1d sky130_fd_sc_hd__dlygate4sd1_1
Xdb2 p2 vss vss vddd vddd p2d sky130_fd_sc_hd__dlygate4sd1_1
Xma1 p2d p1d ra vss vss vddd vddd pa sky130_fd_sc_hd__mux2_1
Xma2 p1d p2d ra vss vss vddd vddd na sky130_fd_sc_hd__mux2_1
Xmb1 p1d p2d rb vss vss vddd vddd pb sky130_fd_sc_hd__mux2_1
Xmb2 p2d p1d rb vss vss vddd vddd nb sky130_fd_sc_hd__mux2_1
* Each bottom phase drives two switches of W = 80 um.
Xia1 pa vss vss vddd vddd pa_b sky130_fd_sc_hd__inv_12
Xia2 na vss vss vddd vddd na_b sky130_fd_sc_hd__inv_12
Xib1 pb vss vss vddd vddd pb_b sky130_fd_sc_hd__inv_12
Xib2 nb vss vss vddd vddd nb_b sky130_fd_sc_hd__inv_12

* replica drive reversal
Xr1 revl vss vss vddd vddd rv_b sky130_fd_sc_hd__inv_1
Xr2 revl vss vss vddd vddd rv sky130_fd_sc_hd__buf_1

* integrator window and commutation
* Both commutation states stay off until a buffered copy of rev agrees,
* so Cint is never shorted through the four switches.
Xw1 rstl stbl vss vss vddd vddd win sky130_fd_sc_hd__nor2_1
Xw2 revl vss vss vddd vddd revd sky130_fd_sc_hd__buf_1
Xw3 revd vss vss vddd vddd revdb sky130_fd_sc_hd__inv_1
Xw4 win revl revd vss vss vddd vddd cr sky130_fd_sc_hd__and3_1
Xw5 win rv_b revdb rstl vss vss vddd vddd st sky130_fd_sc_hd__a31o_1
Xw7 cr vss vss vddd vddd cr_b sky130_fd_sc_hd__inv_1
Xw8 st vss vss vddd vddd st_b sky130_fd_sc_hd__inv_1
Xw9 win vss vss vddd vddd ys sky130_fd_sc_hd__inv_1
Xw10 ys vss vss vddd vddd ys_b sky130_fd_sc_hd__inv_1

* comparator clock, a delay after the hold so Cint is frozen when it fires
Xc1 stbl vss vss vddd vddd stbd sky130_fd_sc_hd__dlygate4sd3_1
Xc2 stbd vss vss vddd vddd cmp_clk sky130_fd_sc_hd__buf_4

.ends phase_gen
