* logic_if: kit buffers between the hardened search and the analog blocks

.subckt logic_if code0 code1 code2 code3 code4 code5 cal_en run int_rst rev strobe cmp
+ d0 d1 d2 d3 d4 d5 cal_en_a run_a int_rst_a rev_a strobe_a cmp_a vddd vss

* code bits to the tuning DAC
Xcode0 code0 vss vss vddd vddd d0 sky130_fd_sc_hd__buf_2
Xcode1 code1 vss vss vddd vddd d1 sky130_fd_sc_hd__buf_2
Xcode2 code2 vss vss vddd vddd d2 sky130_fd_sc_hd__buf_2
Xcode3 code3 vss vss vddd vddd d3 sky130_fd_sc_hd__buf_2
Xcode4 code4 vss vss vddd vddd d4 sky130_fd_sc_hd__buf_2
Xcode5 code5 vss vss vddd vddd d5 sky130_fd_sc_hd__buf_2

* loop controls
Xcal_en cal_en vss vss vddd vddd cal_en_a sky130_fd_sc_hd__buf_2
Xrun run vss vss vddd vddd run_a sky130_fd_sc_hd__buf_2
Xint_rst int_rst vss vss vddd vddd int_rst_a sky130_fd_sc_hd__buf_2
Xrev rev vss vss vddd vddd rev_a sky130_fd_sc_hd__buf_2
Xstrobe strobe vss vss vddd vddd strobe_a sky130_fd_sc_hd__buf_2

* comparator result back to the logic
Xcmp cmp_a vss vss vddd vddd cmp sky130_fd_sc_hd__buf_2

* routing from the logic's edge to the blocks, about 200 um each
Cwire_d0 d0 vss 20f
Cwire_d1 d1 vss 20f
Cwire_d2 d2 vss 20f
Cwire_d3 d3 vss 20f
Cwire_d4 d4 vss 20f
Cwire_d5 d5 vss 20f
Cwire_cmp cmp vss 20f

.ends logic_if
