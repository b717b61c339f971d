Calibration loop on transistors: 6-bit search result code, then the tables of post.py calloop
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
* leg=1 swaps the DAC's legs, so the replica runs at the main leg's current of
* the same code; vrd=0 centres the taps for the gm measure
.param code=32 leg=0 vrd=50m
.param b0={floor(code) - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)}
.param b2={floor(code/4) - 2*floor(code/8)} b3={floor(code/8) - 2*floor(code/16)}
.param b4={floor(code/16) - 2*floor(code/32)} b5={floor(code/32) - 2*floor(code/64)}
.param rmain={leg > 0.5 ? 1e9 : 0.01} rswap={leg > 0.5 ? 0.01 : 1e9}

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

* bias, DAC and the main cells' cascode gate line
Xbias ib_dac ib_vcm ib_cal vdd 0 bias
Vlv vdd ib_vcm 0.9
Xdac d0 d1 d2 d3 d4 d5 ib_dac itail_dac irep_dac vdd 0 tune_dac
Rmain itail_dac itail {rmain}
Rrep irep_dac irep {rmain}
Rswap_main itail_dac irep {rswap}
Rswap_rep irep_dac itail {rswap}
Xcascodes itail vbn vcm vbcn vbcp vbp vdd 0 lpf_bias
Cwire_itail itail 0 60f
Cwire_irep irep 0 20f

* code bits, held for the whole run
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
* four copies of the sc_res capacitor for Cs
Vcs cs 0 dc 0 ac 1
XCS1 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCS2 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCS3 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1
XCS4 cs 0 sky130_fd_pr__cap_mim_m3_1 W=28.49 L=28.49 MF=1

* device under test
Xrep rinp rinn mp mn irep vcm cal_en vdd 0 gm_replica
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
.save v(cmp) i(Vmp) i(Vmn) v(rinp) v(rinn) v(vrp) v(vrn) i(Vcs)

.control
set num_threads=1

* The search's end code: the highest code whose trial decides up, one transient a
* trial, stepping from code 29 (the model bench's code at tt) until two neighbouring
* codes decide apart (0 or 63 where every trial decides alike). Where the decision
* falls monotonically with the code, as the replica's gm rises with it, this is the
* code on which the successive approximation of tune_sar.sv ends (whole runs that
* logic), in 2 to 4 transients for the codes 26 to 31 where the approximation takes 6.
* (every vector that outlives a transient is made here, before the first analysis)
let code = 0
let up = -1
let down = 64
let trial = 29
let valid = 1
while down - up > 1
  alterparam code = $&trial
  reset
  tran 20p 116n
  * cmp is latched from about 102 ns on, so the last point is the decision
  let npts = length(v(cmp))
  let cmpv = v(cmp)[npts-1]
  let tend = time[npts-1]
  if tend < 115.9e-9
    let valid = 0
    break
  end
  if cmpv > 0.9
    let up = trial
    let trial = trial + 1
  else
    let down = trial
    let trial = trial - 1
  end
end
if up >= 0
  let code = up
end

* tap voltage over two + and two - cycles at the found code
* The plates sample the taps at the end of each charge phase, where the
* replica sees their mean. Only a search whose every transient ran to its
* end writes the tables, so post.py calloop fails on a cut-short run.
alterparam code = $&code
reset
tran 20p 81n
if valid > 0
  echo "code = $&code"
  wrdata calloop_taps.txt v(vrp) v(vrn)
end

* chord gm of the replica at the 50 mV drive against the centred taps
* The polarity latches settle either way in an operating point, so the drive
* is measured rather than assumed.
reset
op
if valid > 0
  wrdata chord_drive.txt i(Vmp) i(Vmn) v(rinp) v(rinn)
end
alterparam vrd = 0
reset
op
if valid > 0
  wrdata chord_zero.txt i(Vmp) i(Vmn) v(rinp) v(rinn)
end

* small-signal gm at the replica's own leg, taps centred
reset
ac lin 1 1e6 1e6
if valid > 0
  wrdata gm_own.txt i(Vmp) i(Vmn) v(rinp) v(rinn) i(Vcs)
end

* small-signal gm of the same replica at the main-leg current
alterparam leg = 1
reset
ac lin 1 1e6 1e6
if valid > 0
  wrdata gm_main.txt i(Vmp) i(Vmn) v(rinp) v(rinn) i(Vcs)
end
.endc
.end
