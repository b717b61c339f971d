Calibration loop on transistors: 6-bit search result code and residual gm error gm_error_pct
* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/gm_replica.spice
.include ../circuits/lpf.spice
.include ../circuits/sc_res.spice
.include ../circuits/cal_integrator.spice
.include ../circuits/phase_gen.spice
.include ../circuits/strongarm.spice

* options
.option method=gear

* parameters
* leg=0 runs the replica at its own DAC current (code - 0.5), leg=1 at the
* main-leg current of the same code; vrd=0 centres the taps for the gm measure
.param vdd=1.8 code=32 leg=0 vrd=50m
.param irep_r={(0.49+1.2*(code-0.5+0.5*leg)/63)*100u}
.param iload={0.625*(0.49+1.2*code/63)*100u}

* supplies and stimuli
Vdd vdd 0 {vdd}
Vddd vddd 0 {vdd}
Vcm vcm0 0 1.05
Rcm vcm0 vcm 50
Ccm vcm 0 20p
Vrp vrp0 0 {1.05+vrd/2} ac 0.5
Rrp vrp0 vrp 50
Crp vrp 0 20p
Vrn vrn0 0 {1.05-vrd/2} ac -0.5
Rrn vrn0 vrn 50
Crn vrn 0 20p
Iirep vdd irep {irep_r}
* cascode gate line of the main cells at the same code
Iitail vdd itail {(0.49+1.2*code/63)*100u}
Xcascodes itail vbcn vbcp vdd 0 lpf_bias
Iib ib_cal 0 20u
* copy of the main cells' CMFB voltage, a load-sized diode at one-eighth current
XMD vcmc vcmc vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=10 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32
Ivc vcmc 0 {iload}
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
* four copies of the sc_res capacitor for Cs
Vcs cs 0 dc 0 ac 1
XCS1 cs 0 sky130_fd_pr__cap_mim_m3_1 W=25.75 L=25.75 MF=1
XCS2 cs 0 sky130_fd_pr__cap_mim_m3_1 W=25.75 L=25.75 MF=1
XCS3 cs 0 sky130_fd_pr__cap_mim_m3_1 W=25.75 L=25.75 MF=1
XCS4 cs 0 sky130_fd_pr__cap_mim_m3_1 W=25.75 L=25.75 MF=1

* device under test
Xrep rinp rinn mp mn irep vcmc vbcn cal_en vdd 0 gm_replica
Vmp mp xp 0
Vmn mn xn 0
Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
Xint xp xn xp xn outp outn vcm ib_cal st st_b cr cr_b ys ys_b cal_en vdd 0 cal_integrator
Xpg clk_ref run rev rev int_rst strobe cal_en phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b st st_b cr cr_b ys ys_b cmp_clk vddd 0 phase_gen
Xcmp outn outp cmp_clk cmp cal_en vdd vddd 0 strongarm
* X nets run from the replica and sc_res to the integrator, about 100 um
Cwire_xp xp 0 20f
Cwire_xn xn 0 20f

* measures
.save v(cmp) i(Vmp) i(Vmn) v(rinp) v(rinn) i(Vcs)

.control
set num_threads=1

* successive approximation, one transient a bit
let code = 0
let bit = 32
let valid = 1
while bit >= 1
  let trial = code + bit
  alterparam code = $&trial
  reset
  tran 20p 116n
  * cmp is latched from about 102 ns on, so the last point is the decision
  let npts = length(v(cmp))
  let cmpv = v(cmp)[npts-1]
  let tend = time[npts-1]
  if tend < 115.9e-9
    let valid = 0
  end
  if cmpv > 0.9
    let code = trial
  end
  let bit = floor(bit/2)
end

* small-signal gm of the same replica at the main-leg current, taps centred
alterparam code = $&code
alterparam leg = 1
alterparam vrd = 0
reset
ac lin 1 1e6 1e6
let gmrep = abs(i(Vmp)-i(Vmn))/abs(v(rinp)-v(rinn))
let cs_f = 1e8*imag(i(Vcs))/(2*pi*1e6)
let gsc = abs(cs_f)
if valid > 0
  echo "code = $&code"
  let gm_error_pct = 100*(gsc-gmrep)/gsc
  let gm_rep_ms = 1e3*gmrep
  let gsc_ms = 1e3*gsc
  echo "gm_error_pct = $&gm_error_pct"
  echo "gm_rep_ms = $&gm_rep_ms"
  echo "cs_fclk_ms = $&gsc_ms"
end
.endc
.end
