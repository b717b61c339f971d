* nowlip: the analog top, filter with its bias, tuning DAC and calibration loop

.subckt nowlip inp inn outp outn clk_ref code0 code1 code2 code3 code4 code5
+ cal_en run int_rst rev strobe cmp vdd vddd vss

* logic interface
Xif code0 code1 code2 code3 code4 code5 cal_en run int_rst rev strobe cmp
+ d0 d1 d2 d3 d4 d5 cal_en_a run_a int_rst_a rev_a strobe_a cmp_a vddd vss logic_if

* references and tuning
Xbias ib_dac ib_vcm ib_cal vdd vss bias
Xvcm vcm vrp vrn ib_vcm vdd vss vcm_ref
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd vss tune_dac
* itail fans out to the eight tails, irep runs to the replica, both about 300 um
Cwire_itail itail vss 60f
Cwire_irep irep vss 60f

* signal path
Xlpf inp inn outp outn itail vcm vbcn vdd vss lpf

* calibration loop
* rev serves both polarity inputs: the logic changes it on the falling edge with the next
* cycle's value, which is what the half charging on phi2 needs, and phase_gen passes it to
* the replica and the plates only in the gap after the rising edge.
Xcal_pg clk_ref run_a rev_a rev_a int_rst_a strobe_a cal_en_a phi1_b phi2_b pa_b na_b pb_b nb_b
+ rv rv_b st st_b cr cr_b ys ys_b cmp_clk vddd vss phase_gen
Xcal_rep rinp rinn xp xn irep vcm cal_en_a vdd vss gm_replica
Xcal_sc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
Xcal_int xp xn xp xn cint_p cint_n vcm ib_cal st st_b cr cr_b ys ys_b cal_en_a vdd vss cal_integrator
Xcal_cmp cint_n cint_p cmp_clk cmp_a cal_en_a vdd vddd vss strongarm
* xp and xn run from the replica and sc_res to the integrator, about 100 um
Cwire_xp xp vss 20f
Cwire_xn xn vss 20f

.ends nowlip
