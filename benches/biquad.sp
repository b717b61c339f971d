* biquad: one biquad with its next stage at codes 0, nominal and 63 (f0_mhz, q, gain_db, a0_db by post.py biquad)

* include
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/gm_cell.spice
.include ../circuits/biquad.spice
.include ../circuits/lpf.spice

* options
.option gmin=1e-15

* parameters
.param vdd=1.8 itail=100u

* supplies and stimuli
Vdd vdd 0 {vdd}
Vcm vcm 0 1.05
Iitail vdd itail {itail}
Vsrcp srcp 0 dc 1.05 ac 0.5
Vsrcn srcn 0 dc 1.05 ac -0.5
Rsrcp srcp inp 100
Rsrcn srcn inn 100

* bias
XBIAS itail vbcn vbcp vdd 0 lpf_bias

* device under test, loaded by the input cell of the next biquad
XDUT inp inn outp outn vcm vcmc itail vbcn vbcp vdd 0 biquad
XNEXT outp outn nxp nxn nxp nxn vcm vcmc_nx itail vbcn vbcp vdd 0 gm_cell
Cnxp nxp 0 0.75p
Cnxn nxn 0 0.75p

* single cell for DC gain, loaded by one cell input pair
XCELL inp inn cp cn cp cn vcm vcmc_cell itail vbcn vbcp vdd 0 gm_cell
XCLOAD cp cn clp cln clp cln vcm vcmc_cl itail vbcn vbcp vdd 0 gm_cell
Cclp clp 0 0.75p
Ccln cln 0 0.75p

.save v(outp) v(outn) v(cp) v(cn)

* control
.control
set num_threads=1
set names = ( code0 nominal code63 )
set index = 1
foreach current 49u 100u 169u
  set code = $names[$index]
  alter Iitail dc = $current
  ac dec 100 1e4 3e9
  wrdata biquad_{$code}.txt v(outp)-v(outn) v(cp)-v(cn)
  destroy all
  let index = $index + 1
  set index = "$&index"
end
.endc
.end
