# NOWLIP

NOWLIP is a fourth-order linear-phase gm-C low-pass filter on SKY130 for the ADC front end of an optical-link receiver. Its -3 dB bandwidth of 300 MHz is set at start-up by a calibration loop that compares a replica gm cell with a switched-capacitor resistor clocked at 100 MHz.

```
 inp/inn ──► [ biquad 1 ] ──► [ biquad 2 ] ──► outp/outn          signal path, CM 1.05 V
               ▲ tails          ▲ tails
 bias ──► tune_dac ──► itail (eight main tails, x10 mirrors in lpf)
             └──────► irep (replica leg, half an LSB lower)
                           ▼
 vcm_ref ─► vrp/vrn ─► gm_replica (1/8) ─┐
                   └─► sc_res (Cs, φ1/φ2) ┴► cal_integrator ─► strongarm ─► tune_sar ─► code[5:0], done
 clk_ref ─► phase_gen (φ1, φ2, gap latches) ──────────────────────────────────┘
```

The signal path is two identical biquads, each a two-integrator loop of four telescopic gm cells (nfet_01v8_lvt pairs) on cap_mim_m3_1. A 6-bit PMOS current-steering DAC sets every tail from 0.49 to 1.69 times nominal. The calibration loop is powered while `rst_n` is low. After `rst_n` rises, the search in `rtl/tune_sar.sv` decides one bit every 12 reference cycles and raises `done` 75 cycles later, when the loop is powered down.

## Results

RESULTS_TABLE

## Use

```
make sim CORNER=tt            # reset, calibration and a 50 MHz tone through the whole circuit
make sim CORNER=ss TEMP=-20 VDD=1.7
make test                     # the project's tests
make signoff                  # every check of signoff/nowlip.toml
make tables                   # gm/ID tables in tables/
```

`make sim` takes any corner of `signoff/nowlip.limits.toml` (tt, ss, ff) and optional temperature and supply overrides, and prints the figures of the `whole` bench. It runs about ten minutes on one core.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | the logic in d_cosim (`vlnggen`) and its self-checking bench |
| Icarus Verilog 13 | the reset test |
| OpenROAD flow scripts, sky130hd | hardening the logic (`scripts/flow.py`) |
| `signoff` | sign-off of every row; only a last line of SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, matplotlib, pytest | measurement code, tests and plots (`requirements.txt`) |

SKY130 (`$PDK_ROOT/sky130A`) provides the device models, the standard cells at transistor level and the Liberty files.

## Signal interface

| Port | Direction | Domain | Description |
|---|---|---|---|
| `inp`, `inn` | in | vdd | differential input, CM 1.05 V +-50 mV |
| `outp`, `outn` | out | vdd | differential output, CM 1.05 V, load one gm-cell input pair and 30 +-10 fF a side |
| `clk_ref` | in | vddd | 100 MHz reference clock |
| `rst_n` | in | vddd | active-low reset, low for at least 500 ns on every reset (from the settled supplies at power-up) |
| `done` | out | vddd | calibration finished, code held |
| `code[5:0]` | out | vddd | calibrated DAC code |
| `vdd` | supply | | analog, 1.7 to 1.9 V |
| `vddd` | supply | | logic, 1.7 to 1.9 V |
| `vss` | ground | | common ground |

The analog top `circuits/nowlip.spice` takes the logic's outputs (`code0` to `code5`, `cal_en`, `run`, `int_rst`, `rev`, `strobe`) and returns `cmp`, all through kit buffers in `logic_if`.

## Status

| View | State |
|---|---|
| Schematic (hand-written SPICE) | every block, first cut at the typical corner |
| Logic | RTL, self-checking bench, reset test, hardened with the stock flow |
| Layout, DRC, LVS, extraction | not drawn yet |
| Model | not built yet |

Open rows and parts are listed in `signoff/pending`. The design review is kept in `doc/design_review.rst`, design failures in `doc/failures.rst` and the datasheet in `doc/datasheet.rst`.
