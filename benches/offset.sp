* offset: lpf output offset at nominal itail, one mismatch sample (offset_mv)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../circuits/gm_cell.spice
.include ../circuits/biquad.spice
.include ../circuits/lpf.spice

* options
.option gmin=1e-15

* parameters
.param vdd=1.8 itail=100u

* supplies and stimuli
Vdd vdd 0 {vdd}
Vddload vddload 0 {vdd}
Vdac vdac 0 {vdd}
Vcm vcm 0 1.05
Iitail vdac itail {itail}
Vsrc src 0 1.05
Rsrcp src inp 100
Rsrcn src inn 100

* device under test
XDUT inp inn outp outn itail vcm vcmc vbcn vdd 0 lpf

* load, one gm-cell input pair and 30 fF a side
Iitailload vddload itailload {itail}
XBIASLOAD itailload vbcnload vbcpload vddload 0 lpf_bias
XLOAD outp outn loadp loadn loadp loadn vcm vcmcload itailload vbcnload vbcpload vddload 0 gm_cell
Cloadp loadp 0 0.75p
Cloadn loadn 0 0.75p
Coutp outp 0 30f
Coutn outn 0 30f

.save v(outp) v(outn)

* measures and control
.control
set num_threads=1
op
let offset = (v(outp) - v(outn))*1e3
echo "offset_mv = $&offset"
.endc
.end
