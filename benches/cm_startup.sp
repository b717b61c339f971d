* cm_startup: lpf output common mode through start-up and tail steps (cm_error_mv at the end of start-up and of each tail step, swing_mvpp)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/gm_cell.spice
.include ../circuits/biquad.spice
.include ../circuits/lpf.spice

* options
.options klu
.option gmin=1e-15

* parameters
.param vdd=1.8 itail=100u itail_max=169u itail_min=49u
.param tramp=100n tstart=300n tstep=150n
.param t1={tstart+200n} t2={t1+tstep} t3={t2+tstep} t4={t3+tstep}

* supplies and stimuli
* vdd and vcm come up together in 100 ns, the tail current follows over 300 ns.
* The tail steps take 10 ns, about as long as the DAC takes to settle.
Vdd vdd 0 pwl(0 0 {tramp} {vdd})
Vcm vcm 0 pwl(0 0 {tramp} 1.05)
Vdac vdac 0 {vdd}
Iitail vdac itail pwl(0 0 {tstart} {itail} {t1} {itail} {t1+10n} {itail_max}
+ {t2} {itail_max} {t2+10n} {itail_min} {t3} {itail_min} {t3+10n} {itail})
Vsrcp srcp 0 sin(1.05 50m 50meg)
Vsrcn srcn 0 sin(1.05 -50m 50meg)
Rsrcp srcp inp 100
Rsrcn srcn inn 100

* device under test
XDUT inp inn outp outn itail vcm vcmc vbcn vdd 0 lpf

* load, one gm cell with its own bias and 30 fF a side
Vddload vddload 0 {vdd}
Iitailload vddload itailload {itail}
XBIASLOAD itailload vbcnload vbcpload vddload 0 lpf_bias
XLOAD outp outn loadp loadn loadp loadn vcm vcmcload itailload vbcnload vbcpload vddload 0 gm_cell
Cloadp loadp 0 0.75p
Cloadn loadn 0 0.75p
Coutp outp 0 30f
Coutn outn 0 30f

.save v(outp) v(outn)

* measures and control
* The waveforms are resampled at 0.1 ns, so index 5000 is 500 ns. Each
* common-mode error is the mean over the last 20 ns (one tone period) of its
* step, at 500, 650, 800 and 950 ns, and the swing is taken over 910 to 950 ns.
.control
set num_threads=1
tran 0.1n 950n 0 0.5n
linearize v(outp) v(outn)
let cm = (v(outp) + v(outn))/2
let diff = v(outp) - v(outn)

if length(cm) > 9500
  let error = (mean(cm[4800,5000]) - 1.05)*1e3
  echo "cm_error_mv = $&error"
  let error = (mean(cm[6300,6500]) - 1.05)*1e3
  echo "cm_error_mv = $&error"
  let error = (mean(cm[7800,8000]) - 1.05)*1e3
  echo "cm_error_mv = $&error"
  let error = (mean(cm[9300,9500]) - 1.05)*1e3
  echo "cm_error_mv = $&error"
  let swing = (vecmax(diff[9100,9500]) - vecmin(diff[9100,9500]))*1e3
  echo "swing_mvpp = $&swing"
end
.endc
.end
