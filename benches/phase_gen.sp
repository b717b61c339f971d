* phase_gen: non-overlap, bottom-plate lag and the margins of the gap latches and of half A's polarity latch (nonoverlap_ps, bottom_lag_ps, latch_margin_ps, half_a_margin_ps by post.py phase_gen)
* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/sc_res.spice
.include ../circuits/cal_integrator.spice
.include ../circuits/phase_gen.spice

* options
.option method=gear

* parameters

* supplies and stimuli
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm0 0 1.05
Rcm vcm0 vcm 50
Ccm vcm 0 20p
Vrp vrp0 0 1.075
Rrp vrp0 vrp 50
Crp vrp 0 20p
Vrn vrn0 0 1.025
Rrn vrn0 vrn 50
Crn vrn 0 20p
Iib ib_cal 0 20u
Vclk lclk 0 pulse(0 {vddd} 1n 50p 50p 4.95n 10n)
* rev from the logic: it changes 0.35 ns after each falling edge (flop and bridge) and reaches
* phase_gen through a kit buffer, as in the whole circuit, with the sign of the next cycle
Vrev lrev 0 pwl(0 0 6.35n 0 6.4n {vddd} 16.35n {vddd} 16.4n 0 26.35n 0 26.4n {vddd} 36.35n {vddd} 36.4n 0)
Vzero lzero 0 0
Vone lone 0 {vddd}
Xb1 lclk 0 0 vddd vddd clk_ref sky130_fd_sc_hd__buf_2
Xb2 lrev 0 0 vddd vddd rev sky130_fd_sc_hd__buf_2
Xb4 lzero 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xb5 lzero 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
Xb6 lone 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
Xb7 lone 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2

* device under test, loaded by the switches it drives
Xpg clk_ref run rev rev int_rst strobe cal_en phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b st st_b cr cr_b ys ys_b cmp_clk vddd 0 phase_gen
Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
Xint xp xn xp xn outp outn vcm ib_cal st st_b cr cr_b ys ys_b cal_en vdd 0 cal_integrator
* replica input gates on the drive taps
Crinp rinp 0 10f
Crinn rinn 0 10f
* phase nets run across the sc_res array, about 200 um each
Cwire_phi1 phi1_b 0 30f
Cwire_phi2 phi2_b 0 30f

* measures
.save v(phi1_b) v(phi2_b) v(pa_b) v(na_b) v(rv) v(rv_b) v(cr) v(cr_b) v(st) v(st_b) v(xpg.ra) v(clk_ref)

* control
.control
set num_threads=1
tran 5p 52n
wrdata phase_gen.txt v(clk_ref) v(phi1_b) v(phi2_b) v(pa_b) v(na_b) v(xpg.ra) v(rv) v(rv_b) v(cr) v(cr_b) v(st) v(st_b)
.endc
.end
