* calamp: integrator boost loop with the replica and Cs attached, Tian probe and swing over one integration (post.py calamp)
* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/bias.spice
.include ../circuits/tune_dac.spice
.include ../circuits/gm_replica.spice
.include ../circuits/lpf.spice
.include ../circuits/sc_res.spice
.include ../circuits/cal_integrator.spice
.include ../circuits/phase_gen.spice
.include ../circuits/strongarm.spice

* options
.option method=gear

* parameters
* vos is a 3-sigma input offset of the one-eighth replica
.param code=32 vos=5.9m vac=1 iac=0
.param b0={floor(code) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}

* supplies and stimuli
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm0 0 1.05
Rcm vcm0 vcm 50
Ccm vcm 0 20p
Vrp vrp0 0 1.075
Rrp vrp0 vrp 50
Crp vrp 0 20p
Vrn vrn0 0 1.025
Rrn vrn0 vrn 50
Crn vrn 0 20p

* bias, DAC and the main cells' cascode gate line
Xbias ib_dac ib_vcm ib_cal vdd 0 bias
Vlv vdd ib_vcm 0.9
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail irep vdd 0 tune_dac
Xcascodes itail vbn vcm vbcn vbcp vbp vdd 0 lpf_bias
Cwire_itail itail 0 60f
Cwire_irep irep 0 20f

* code bits
Vc0 lc0 0 {vdd*b0}
Vc1 lc1 0 {vdd*b1}
Vc2 lc2 0 {vdd*b2}
Vc3 lc3 0 {vdd*b3}
Vc4 lc4 0 {vdd*b4}
Vc5 lc5 0 {vdd*b5}
Xbc0 lc0 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2
Xbc1 lc1 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
Xbc2 lc2 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
Xbc3 lc3 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
Xbc4 lc4 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
Xbc5 lc5 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2

* logic, one bit: 2 settle, 8 integrate (+ - - + + - - +), strobe, decide
* As from the logic, the controls change on the falling edge with the next cycle's values.
Vclk lclk 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
Vrev lre 0 pwl(0n 0 25.25n 0 25.3n {vdd} 45.25n {vdd} 45.3n 0 65.25n 0 65.3n {vdd} 85.25n {vdd} 85.3n 0)
Vrst lrst 0 pwl(0n {vdd} 15.25n {vdd} 15.3n 0)
Vstb lstb 0 pwl(0n 0 95.25n 0 95.3n {vdd})
Vone lone 0 {vdd}
Xb1 lclk 0 0 vddd vddd clk_ref sky130_fd_sc_hd__buf_2
Xb2 lre 0 0 vddd vddd rev sky130_fd_sc_hd__buf_2
Xb4 lrst 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xb5 lstb 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
Xb6 lone 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
Xb7 lone 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2

* device under test
Vos rinp rinp_os {vos}
Xrep rinp_os rinn xp xn irep vcm cal_en vdd 0 gm_replica
Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
Xint xp xn sp sn outp outn vcm ib_cal st st_b cr cr_b ys ys_b cal_en vdd 0 cal_integrator
Xpg clk_ref run rev rev int_rst strobe cal_en phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b st st_b cr cr_b ys ys_b cmp_clk vddd 0 phase_gen
Xcmp outn outp cmp_clk cmp cal_en vdd vddd 0 strongarm
* X nets run from the replica and sc_res to the integrator, about 100 um
Cwire_xp xp 0 20f
Cwire_xn xn 0 20f
* Tian probe in the p-side sense path, + terminal and injected current on the driven node xp
Vi xp sp dc 0 ac {vac}
Ii 0 xp dc 0 ac {iac}
Vsn xn sn 0

* measures
.save v(xp) i(Vi) v(outp) v(outn)

.control
set num_threads=1
* loop gain at the parked state (int_rst high, phi2 high, half B on X)
ac dec 40 1e5 1e10
wrdata voltage_run.txt i(Vi) v(xp)
alterparam vac=0
alterparam iac=1
reset
ac dec 40 1e5 1e10
wrdata current_run.txt i(Vi) v(xp)

* swing over one integration with the offset in place
alterparam vac=0
alterparam iac=0
reset
tran 20p 101n
wrdata swing.txt v(outp) v(outn)
.endc
.end
