Phase generator: non-overlap nonoverlap_ps of the top-plate phases and bottom-plate lag bottom_lag_ps
* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../circuits/sc_res.spice
.include ../circuits/cal_integrator.spice
.include ../circuits/phase_gen.spice

* options
.option method=gear

* parameters
.param vdd=1.8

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
Iib ib_cal 0 20u
Vclk lclk 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
Vrev lrev 0 0
Vre lre 0 0
Vzero lzero 0 0
Vone lone 0 {vdd}
Xb1 lclk 0 0 vddd vddd clk_ref sky130_fd_sc_hd__buf_2
Xb2 lrev 0 0 vddd vddd rev sky130_fd_sc_hd__buf_2
Xb3 lre 0 0 vddd vddd rev_early sky130_fd_sc_hd__buf_2
Xb4 lzero 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_2
Xb5 lzero 0 0 vddd vddd strobe sky130_fd_sc_hd__buf_2
Xb6 lone 0 0 vddd vddd run sky130_fd_sc_hd__buf_2
Xb7 lone 0 0 vddd vddd cal_en sky130_fd_sc_hd__buf_2

* device under test, loaded by the switches it drives
Xpg clk_ref run rev rev_early int_rst strobe cal_en phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b st st_b cr cr_b ys ys_b cmp_clk vddd 0 phase_gen
Xsc vrp vrn vcm xp xn rinp rinn phi1_b phi2_b pa_b na_b pb_b nb_b rv rv_b vdd sc_res
Xint xp xn xp xn outp outn vcm ib_cal st st_b cr cr_b ys ys_b cal_en vdd 0 cal_integrator
* replica input gates on the drive taps
Crinp rinp 0 10f
Crinn rinn 0 10f
* phase nets run across the sc_res array, about 200 um each
Cwire_phi1 phi1_b 0 30f
Cwire_phi2 phi2_b 0 30f
* half-supply reference for the crossing measures
Ehalf half 0 vddd 0 0.5

* measures
.save v(phi1_b) v(phi2_b) v(na_b) v(half)

.control
set num_threads=1
tran 10p 42n
* top plates: a switch is off once its gate rises through vdd/2 and on once it falls through vdd/2
let g1 = -1
let g2 = -1
let l1 = -1
let t1off = -1
let t2off = -1
let t2on = -1
let t1on = -1
let tboff = -1
meas tran t1off when v(phi1_b)=v(half) rise=3
meas tran t2on when v(phi2_b)=v(half) fall=3
meas tran t2off when v(phi2_b)=v(half) rise=3
meas tran t1on when v(phi1_b)=v(half) fall=4
if t1off > 0
  if t2on > 0
    let g1 = t2on - t1off
  end
end
if t2off > 0
  if t1on > 0
    let g2 = t1on - t2off
  end
end
* with rev low the vrn switch of half A (na_b) is on during phi1
meas tran tboff when v(na_b)=v(half) rise=3
if tboff > 0
  if t1off > 0
    let l1 = tboff - t1off
  end
end
if g1 > 0
  if g2 > 0
    let nonoverlap_ps = 1e12*g1
    if g2 < g1
      let nonoverlap_ps = 1e12*g2
    end
    echo "nonoverlap_ps = $&nonoverlap_ps"
  end
end
if l1 > 0
  let bottom_lag_ps = 1e12*l1
  echo "bottom_lag_ps = $&bottom_lag_ps"
end
.endc
.end
