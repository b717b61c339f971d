# NOWLIP

NOWLIP is a fourth-order linear-phase gm-C low-pass filter on SKY130 for the ADC front end of an optical-link receiver. Its -3 dB bandwidth of 300 MHz is set at start-up by a calibration loop that compares a replica gm cell with a switched-capacitor resistor clocked at 100 MHz.

```
 inp/inn ──► [ biquad 1 ] ──► [ biquad 2 ] ──► outp/outn          signal path, CM 1.05 V
               ▲ tails          ▲ tails
 bias ──► tune_dac ──► itail (eight main tails, 72:12 mirrors in lpf)
             └──────► irep (replica leg, half an LSB lower, 9:12 mirror)
                           ▼
 vcm_ref ─► vrp/vrn ─► gm_replica (1/8) ─┐
                   └─► sc_res (Cs, φ1/φ2) ┴► cal_integrator ─► strongarm ─► tune_sar ─► code[5:0], done
 clk_ref ─► phase_gen (φ1, φ2, gap latches) ──────────────────────────────────┘
```

The signal path is two identical biquads, each a two-integrator loop of four telescopic gm cells (nfet_01v8_lvt pairs) on cap_mim_m3_1. The cells' PMOS loads carry 0.6 of the tail by feed-forward, and one common-mode amplifier a node trims the rest, so each biquad has exactly two common-mode loops. A 6-bit PMOS current-steering DAC sets every tail from 0.49 to 1.69 times nominal. The calibration loop is powered while `rst_n` is low. After `rst_n` rises, the search in `rtl/tune_sar.sv` decides one bit every 12 reference cycles and raises `done` 75 cycles later, when the loop is powered down. The filter's tail line then settles through a 0.6 µs RC, so the `whole` bench reads its figures 1 µs after `done`.

## Results

The table is `spec/table.md` of the sign-off run that `.ci/run` made on a clean clone of commit `ae0260b` (2026-12-21, 536 s on 8 cores). Every figure comes from the schematics with estimated wire loads; nothing is drawn or extracted yet, so the bandwidth row, which binds the extracted biquad, is met on the schematic only. Rows still open are listed, with their reasons, in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated -3 dB bandwidth, extracted biquad | at least 282, at most 318 | 290.8 | MHz | ss | 290.8 | 296.88 | met on the schematic |
| Group-delay variation, 30 MHz to the -3 dB frequency, after calibration | at most 10 | 5.4458 | % | ff | 2.8006 | 5.4458 | met on the schematic |
| Reference cycles from reset release to calibration done | at most 96 | 75 | cycles | tt | 75 | 75 | met on the schematic |
| Output differential offset sigma, fixed-seed mismatch | at most 8 | 6.5315 | mV | tt, sigma of 30 samples | 6.5315 | 6.5315 | met on the schematic |
| Tuning DAC differential nonlinearity, mismatch run | at most 0.5 | 0.2474 | LSB | tt sample 19 | 0.0444 | 0.2474 | met on the schematic |
| Tuning DAC monotonic over all 64 codes, mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| HD3 at 200 mVpp-diff output and 50 MHz, after calibration | at most -35 | -39.65 | dBc | ss | -45.492 | -39.65 | met on the schematic |
| Supply power, both supplies, after calibration | at most 24 | 17.32 | mW | tt | 17.32 | 17.32 | met on the schematic |
| Gain of the 50 MHz tone through the whole circuit after calibration, typical | at least -1, at most 0.5 | -0.1519 | dB | tt | -0.1519 | -0.1519 | met on the schematic |
| Gain of the 50 MHz tone through the whole circuit after calibration | at least -1.5, at most 0.5 | -1.1961 | dB | ss | -1.1961 | -0.0503 | met on the schematic |
| Common-mode feedback loop phase margin, gm cells on the most loaded node | at least 60 | 54.866 | deg | ff | 54.866 | 66.971 | missed on the schematic |
| Calibration integrator amplifier phase margin in its feedback network | at least 60 | 62.224 | deg | ff | 62.224 | 77.307 | met on the schematic |
| Bias reference settled within 2% after the supply settles, fast and slow ramps | at most 500 | 375.47 | ns | ss | 319.01 | 375.47 | met on the schematic |
| Calibrated bandwidth, model against transistors | at most 3 |  | % |  |  |  | not measured |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the hardened logic, slow and fast corners, 5% derate | at least 0 | 0.6698 | ns | tt | 0.6698 | 0.6698 | met |
| Worst hold slack of the hardened logic, slow and fast corners, 5% derate | at least 0 | 0.1114 | ns | tt | 0.1114 | 0.1114 | met |
| Routing and antenna violations of the hardened logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Calibrated -3 dB bandwidth within 3% | at least 291, at most 309 | 290.8 | MHz | ss | 290.8 | 296.88 | missed on the schematic (stretch) |
| HD3 at 200 mVpp-diff output and 50 MHz, after calibration | at most -40 | -39.65 | dBc | ss | -45.492 | -39.65 | missed on the schematic (stretch) |
| DC gain of the gm cell in a biquad, codes 0, nominal and 63 | at least 46 | 42.759 | dB | ff | 42.759 | 58.11 | missed on the schematic |
| Filter output common mode at the end of start-up and 150 ns after each tail step | at least -20, at most 20 | -671.03 | mV | tt | -671.03 | 479.63 | missed on the schematic |
| Residual gm error of the calibration loop after the search, mismatch run | at least -2, at most 2 | 23.588 | % | tt sample 3 | -6.7686 | 23.588 | missed on the schematic |

The `whole` bench of the same run, per corner:

| Corner | Code | f-3dB (MHz) | Group-delay variation (%) | HD3 (dBc) | Tone gain (dB) | Power (mW) | Run time (s) |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 25 | 296.9 | 3.16 | -45.2 | -0.15 | 17.3 | 493 |
| ss, 1.7 V, -20 C, high passives | 48 | 290.8 | 2.80 | -39.7 | -1.20 | 14.0 | 478 |
| ff, 1.9 V, 85 C, low passives | 8 | 295.0 | 5.45 | -45.5 | -0.05 | 18.2 | 465 |

Calibration ends 75 reference cycles after `rst_n` at every corner. At ss it ends with the filter's output common mode at 1.53 V, a fault that is still open (`filter_cm_settling`).

![Filter at the calibrated code, tt](doc/plots/response_tt.png)
![Start-up calibration, tt](doc/plots/calibration_tt.png)

## Use

```
make sim CORNER=tt            # reset, calibration and a 50 MHz tone through the whole circuit
make sim CORNER=ss TEMP=-20 VDD=1.7
make test                     # the project's tests
make signoff                  # every check of signoff/nowlip.toml
make tables                   # gm/ID tables in tables/
make crossings                # whole at the crossings of the supply, temperature, passive and load ranges
```

`make sim` takes any corner of `signoff/nowlip.limits.toml` (tt, ss, ff) and optional temperature and supply overrides, and prints the figures of the `whole` bench. It runs about 13 minutes on one core at tt (790 to 890 s in runs by hand while other simulations shared the machine). Every Python step runs in a virtual environment that make builds under `build/venv` from `requirements.txt` on first use, so a new clone needs only `make`. `make crossings` runs its 16 cases side by side, one core each, on a copy of the last commit, and writes `doc/crossings.rst`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | the logic in d_cosim (`vlnggen`) and its self-checking bench |
| Icarus Verilog 13 | the reset test |
| OpenROAD flow scripts, sky130hd | hardening the logic (`scripts/flow.py`) |
| `signoff` | sign-off of every row; only a last line of SIGNOFF PASS is signed off |
| Python 3.11 with numpy, scipy, matplotlib, pytest | measurement code, tests and plots (`requirements.txt`, installed by make into `build/venv`) |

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
| Schematic (hand-written SPICE) | every block; signal path redesigned with one common-mode loop a node |
| Logic | RTL, self-checking bench, reset test, hardened with the stock flow |
| Layout, DRC, LVS, extraction | not drawn yet |
| Model | not built yet |

Open rows and parts are listed in `signoff/pending`. The datasheet is `doc/datasheet.rst`, the calibration loop's timing and Cs account `doc/calibration.rst`, the design review `doc/design_review.rst` and the design failures `doc/failures.rst`.
