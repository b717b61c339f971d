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

The signal path is two identical biquads, each a two-integrator loop of four telescopic gm cells (nfet_01v8_lvt pairs) on cap_mim_m3_1. The cells' PMOS loads carry 0.6 of the tail, a quarter fed forward from the DAC and three quarters following each cell's own tail, and one common-mode amplifier a node trims the rest, so each biquad has exactly two common-mode loops and the filter one operating point. A 6-bit PMOS current-steering DAC sets every tail from 0.49 to 1.69 times nominal. The calibration loop is powered while `rst_n` is low. After `rst_n` rises, the search in `rtl/tune_sar.sv` decides one bit every 12 reference cycles and raises `done` 75 cycles later, when the loop is powered down. The filter's tails follow the DAC through 300 Ω and settle within about 300 ns of the last code step, so the `whole` bench reads its figures 300 ns after `done`.

## Results

The table is `spec/table.md` of the sign-off run of `signoff/nowlip.toml` in a clean-clone `.ci/run` of commit `daf1c0d` (8 cores of this machine, 2625 s for the rows, 146 s for the planted faults, 2820 s for the whole CI run). Both biquads are the drawn one, simulated from its extracted netlist. The other blocks are schematics with estimated wire loads; that is why sign-off marks the rows "on the schematic". `whole`, `slowramp`, `linearity` and `drift` take the kit's standard cells in `phase_gen` and `logic_if` from the netlists that sign-off extracts from the kit's own cell layouts (`make extract`), and `whole` scales its tone so that the output's fundamental is 200 mVpp-diff before the window (rows `hd3_swing`, `slowramp_hd3_swing`). At each corner `whole` goes on after its tone with a 500 ns `rst_n` pulse and a second calibration (rows `recalibration_code` and `recalibration_time`); its mismatch samples stop after the tone. The row `bandwidth_low_supply_hot` runs `whole` once more, at tt with 1.7 V and 85 C. The nowlip configuration ended SIGNOFF FAIL in that run: every row that failed was listed in `signoff/pending`, but the planted fault `replica_one_seventh` could not be judged, because its row `model_ratio` fails without it at ff; the fault is listed there now too.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Calibrated -3 dB bandwidth, extracted biquad | at least 282, at most 318 | 303.71 | MHz | tt | 299.46 | 303.71 | met on the schematic |
| Group-delay variation, 30 MHz to the -3 dB frequency, after calibration | at most 10 | 7.9641 | % | ss | 2.9437 | 7.9641 | met on the schematic |
| Reference cycles from reset release to calibration done | at most 96 | 75 | cycles | tt | 75 | 75 | met on the schematic |
| Output differential offset sigma, fixed-seed mismatch | at most 8 | 4.3494 | mV | tt, sigma of 30 samples | 4.3494 | 4.3494 | met on the schematic |
| Tuning DAC differential nonlinearity, mismatch run | at most 0.5 | 0.1512 | LSB | tt sample 9 | 0.0571 | 0.1512 | met on the schematic |
| Tuning DAC monotonic over all 64 codes, mismatch run | at least 1 | 1 |  | tt sample 1 | 1 | 1 | met on the schematic |
| HD3 at 200 mVpp-diff output and 50 MHz, after calibration | at most -35 | -35.418 | dBc | ss | -35.98 | -35.418 | met on the schematic |
| Supply power, both supplies, after calibration | at most 24 | 23.052 | mW | tt | 23.052 | 23.052 | met on the schematic |
| Gain of the 50 MHz tone through the whole circuit after calibration, typical | at least -1, at most 0.5 | -0.1485 | dB | tt | -0.1485 | -0.1485 | met on the schematic |
| Gain of the 50 MHz tone through the whole circuit after calibration | at least -1.5, at most 0.5 | -0.1485 | dB | tt | -0.1714 | -0.1485 | met on the schematic |
| Common-mode feedback loop phase margin, gm cells on the most loaded node | at least 60 | 68.946 | deg | ff | 68.946 | 102.4 | met on the schematic |
| Calibration integrator amplifier phase margin in its feedback network | at least 60 | 64.256 | deg | tt | 64.256 | 74.458 | met on the schematic |
| Bias reference settled within 2% after the supply settles, fast and slow ramps | at most 500 | 403.48 | ns | ss | 348.76 | 403.48 | met on the schematic |
| Calibrated bandwidth, model against transistors | at most 3 | 2.9377 | % | ff | 0.1206 | 2.9377 | met on the schematic |
| Self-checking bench of the calibration logic around the model | at most 0 | 0 |  | tt | 0 | 0 | met |
| Outputs that are unknown after reset in Icarus | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the hardened logic, slow and fast corners, 5% derate | at least 0 | 0.6698 | ns | tt | 0.6698 | 0.6698 | met |
| Worst hold slack of the hardened logic, slow and fast corners, 5% derate | at least 0 | 0.1114 | ns | tt | 0.1114 | 0.1114 | met |
| Routing and antenna violations of the hardened logic | at most 0 | 0 |  | tt | 0 | 0 | met |
| Calibrated -3 dB bandwidth within 3% | at least 291, at most 309 | 303.71 | MHz | tt | 299.46 | 303.71 | met on the schematic (stretch) |
| HD3 at 200 mVpp-diff output and 50 MHz, after calibration | at most -40 | -35.418 | dBc | ss | -35.98 | -35.418 | missed on the schematic (stretch) |
| Worst common mode of the signal nodes off 1.05 V over the tone window, after a 10 us supply ramp | at most 20 | 8.705 | mV | ss | 8.705 | 8.705 | met on the schematic |
| Calibrated code after a 10 us supply ramp against the code after a 100 ns ramp | at most 1 | 0 |  | ss | 0 | 0 | met on the schematic |
| Calibrated -3 dB bandwidth after a 10 us supply ramp | at least 282, at most 318 | 299.46 | MHz | ss | 299.46 | 299.46 | met on the schematic |
| Group-delay variation, 30 MHz to the -3 dB frequency, after a 10 us supply ramp | at most 10 | 7.9641 | % | ss | 7.9641 | 7.9641 | met on the schematic |
| Reference cycles from reset release to calibration done, after a 10 us supply ramp | at most 96 | 75 | cycles | ss | 75 | 75 | met on the schematic |
| Output fundamental of the HD3 tone after a 10 us supply ramp, set to 200 mVpp-diff | at least 198, at most 202 | 199.97 | mVpp | ss | 199.97 | 199.97 | met on the schematic |
| HD3 of the 50 MHz tone after a 10 us supply ramp, 200 mVpp-diff at the output | at most -35 | -35.42 | dBc | ss | -35.42 | -35.42 | met on the schematic |
| Gain of the 50 MHz tone through the whole circuit after a 10 us supply ramp | at least -1.5, at most 0.5 | -0.1529 | dB | ss | -0.1529 | -0.1529 | met on the schematic |
| Calibrated -3 dB bandwidth, extracted biquad, typical transistors at 1.7 V and 85 C | at least 282, at most 318 | 308.07 | MHz | tt temp=85 vdd=1.7 vddd=1.7 | 308.07 | 308.07 | met on the schematic |
| Code change of a second calibration after a 500 ns rst_n pulse | at most 1 | 0 |  | tt | 0 | 0 | met on the schematic |
| Reference cycles of the second calibration after a 500 ns rst_n pulse | at most 96 | 75 | cycles | tt | 75 | 75 | met on the schematic |
| Worst common mode of the signal nodes off 1.05 V over the tone window, mismatch run | at most 20 | 25.558 | mV | tt sample 6 | 7.786 | 25.558 | missed on the schematic |
| Calibrated -3 dB bandwidth of the whole circuit, mismatch run | at least 282, at most 318 | 306 | MHz | tt sample 1 | 295.94 | 306 | met on the schematic |
| Residual gm error of the calibration loop after the search, mismatch run | at least -2, at most 2 | 1.8238 | % | tt sample 4 | 0.224 | 1.8238 | met on the schematic |
| Common mode of every filter node off 1.05 V, as filter_cm_settling, mismatch run | at least -20, at most 20 | -25.564 | mV | tt sample 5 | -25.564 | 12.983 | missed on the schematic |
| Filter cell's gm against eight replicas' at the same leg current, in the model's block runs, at the model's code | at least -1.5, at most 1.5 | -1.6118 | % | ff | -1.6118 | -0.2547 | missed on the schematic |
| DC gain of the gm cell in a biquad, codes 0, nominal and 63 | at least 46 | 45.628 | dB | ff | 45.628 | 58.45 | missed on the schematic |
| Tail voltage of the input cell at code 63 with the DAC's own code-63 current, its gates at 1.05 V | at least 0.3 | 0.31952 | V | ss | 0.31952 | 0.33654 | met on the schematic |
| Common mode of every filter node off 1.05 V at the end of each held code and 150 ns after an input common-mode step | at least -20, at most 20 | -9.474 | mV | ff | -9.474 | -3.694 | met on the schematic |
| Worst common mode of the output, midpoint and both node-1 pairs off 1.05 V over the tone window | at most 20 | 13.32 | mV | ff | 8.683 | 13.32 | met on the schematic |
| Common mode of every filter node off 1.05 V 3 us after release from forced states, codes 0 and 63 | at most 20 | 9.228 | mV | ff | 5.134 | 9.228 | met on the schematic |
| Output fundamental of the HD3 tone, set to 200 mVpp-diff before the window | at least 198, at most 202 | 200.06 | mVpp | ff | 199.99 | 200.06 | met on the schematic |
| Main cells' gm against eight times the replica's through both mirror chains, worst code, mismatch run | at least -1.5, at most 1.5 | -3.1284 | % | tt sample 2 | -3.1284 | 2.8587 | missed on the schematic |
| StrongARM input offset sigma, mismatch run | at most 3 | 2.9528 | mV | tt, sigma of 20 samples | 2.9528 | 2.9528 | met on the schematic |
| vcm_ref output against 1.05 V, switched capacitor running | at least -20, at most 20 | -5.989 | mV | ff | -5.989 | -1.969 | met on the schematic |
| vcm_ref output against 1.05 V, mismatch run | at least -20, at most 20 | -15.682 | mV | tt sample 5 | -15.682 | 8.772 | met on the schematic |
| vcm against its final value when the loop starts, 500 ns after the supply ramp | at least -10, at most 10 | 9.16 | mV | ff | 3.499 | 9.16 | met on the schematic |
| Mean of vrp - vrn under the running switched capacitor | at least 49, at most 51 | 47.681 | mV | ss | 47.681 | 50.729 | missed on the schematic |
| Phase margin of the vcm_ref bandgap core loop | at least 60 | 68.88 | deg | ss | 68.88 | 71.231 | met on the schematic |
| Phase margin of the vcm_ref ladder regulator | at least 60 | 65.813 | deg | ff | 65.813 | 75.738 | met on the schematic |
| Phase margin of the vcm buffer, switched capacitor parked and running | at least 60 | 63.243 | deg | ff | 63.243 | 68.635 | met on the schematic |
| Phase margin of the vrp tap buffer, switched capacitor parked and running | at least 60 | 60.514 | deg | ff | 60.514 | 65.771 | met on the schematic |
| Phase margin of the vrn tap buffer, switched capacitor parked and running | at least 60 | 67.218 | deg | ff | 67.218 | 82.666 | met on the schematic |
| Non-overlap of the top-plate phases after both clock edges | at least 150 | 299.85 | ps | ff | 299.85 | 499.58 | met on the schematic |
| Gap-latched controls settled before half A's top plate closes onto X | at least 100 | 160.86 | ps | ss | 160.86 | 461.06 | met on the schematic |
| Gap-latched controls move only after the phi2 top plates have opened | at least 20 | 49.02 | ps | ff | 49.02 | 271.85 | met on the schematic |
| Half A's polarity latched before its charge-phase bottom switch closes | at least 100 | 301.95 | ps | ff | 301.95 | 505.38 | met on the schematic |

The drawn biquad's own configuration, `signoff/biquad.toml`, ended SIGNOFF PASS in the same run: zero DRC errors in KLayout's deck and Magic's, LVS matched, 4,519 fF of extracted wiring in 44,658 um2, and the group-delay variation of two drawn biquads in cascade at the nominal code 6.45% at tt, 8.86% at ss and 2.62% at ff (at most 10%). Its planted layout fault (`pair_quarter_swapped`) was caught by LVS, and in `signoff/nowlip.toml` three of its four planted faults (`dac_msb_short`, `comparator_polarity`, `loads_on_shared_line`) were caught; `replica_one_seventh` was not judged (its row fails without it, above).

The `model` bench of the same run fitted the model at each corner and put its calibrated bandwidth 0.12% (tt), 1.30% (ss) and 2.94% (ff) off the transistors' (`doc/model.rst`). The model's long records (PRBS eye, group delay over codes, calibration histograms) are in `doc/longruns.rst`, from models fitted on earlier circuits.

The `whole` bench run by hand on the present circuits (`signoff sim` without mismatch, one run a corner or crossing, eight at once on the machine's eight cores; the second calibration left out; the common mode is the worst signal node's over the tone window; HD3 with the output's fundamental at 200 mVpp-diff):

| Corner | Code | f-3dB (MHz) | Group-delay variation (%) | HD3 (dBc) | Tone gain (dB) | Power (mW) | CM error (mV) | Run time (s) |
|---|---|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 32 | 303.7 | 5.81 | -36.0 | -0.15 | 23.1 | 8.9 | 815 |
| ss, 1.7 V, -20 C, high passives | 59 | 299.5 | 7.96 | -35.4 | -0.15 | 22.6 | 8.7 | 847 |
| ff, 1.9 V, 85 C, low passives | 11 | 302.1 | 2.94 | -35.8 | -0.17 | 22.8 | 13.3 | 724 |
| tt, 1.7 V, 85 C (row `bandwidth_low_supply_hot`) | 37 | 308.1 | 3.74 | -39.3 | -0.17 | 26.2 | 18.8 | 769 |

Calibration ends 75 reference cycles after `rst_n` at every corner, and the figures are read 300 ns after `done`. Run times are the bench's own, taken while other simulations shared the machine. In the sign-off run named above, after a 10 us supply ramp at ss (`slowramp`) the search landed on the same code as after the 100 ns ramp, and `escape` brought every node back within 9.2 mV of 1.05 V after it had been held at either rail.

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
make layout                   # one biquad in build/gds/biquad.gds
make extract                  # its netlist as sign-off extracts it, fingers merged, and the kit's cells from their layouts, in build/extracted
make layout-plot              # doc/plots/biquad_layout.png, with KLayout's Python ($PYTHON_EXE)
make model CORNER=tt          # the model fitted to block runs, against the transistors (build/model/tt.json)
make longruns                 # PRBS eye, group delay over codes and calibration histograms on the model
make datasheet                # the datasheet's curves, after make signoff
```

`make sim` takes any corner of `signoff/nowlip.limits.toml` (tt, ss, ff) and optional temperature and supply overrides, and prints the figures of the `whole` bench. It runs about 20 to 23 minutes on one core at tt (1339 s in the sign-off run named above, while other simulations shared the machine). Every Python step runs in a virtual environment that make builds under `build/venv` from `requirements.txt` on first use, so a new clone needs only `make`. `make model` runs the `model` bench at one corner, about 11 to 12 minutes on one core (655 to 745 s in the sign-off run named above), and keeps the fitted model; `make longruns` first makes any corner's model that is missing and then takes a few seconds. `doc/model.rst` describes the model and `doc/longruns.rst` holds the long records. `make crossings` runs its 16 cases side by side, one core each, on a copy of the last commit, and writes `doc/crossings.rst`.

## Tools

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 | the logic in d_cosim (`vlnggen`) and its self-checking bench |
| Icarus Verilog 13 | the reset test |
| OpenROAD flow scripts, sky130hd | hardening the logic (`scripts/flow.py`) |
| `signoff` | sign-off of every row, with KLayout's and Magic's DRC, Magic's extraction and netgen's LVS of the drawn biquad; only a last line of SIGNOFF PASS is signed off |
| gdstk; KLayout's Python | drawing the biquad (`layout/`); rendering its picture |
| Python 3.11 with numpy, scipy, matplotlib, pytest | measurement code, tests and plots (`requirements.txt`, installed by make into `build/venv`) |

SKY130 (`$PDK_ROOT/sky130A`) provides the device models, the standard cells at transistor level and the Liberty files.

## Signal interface

| Port | Direction | Domain | Description |
|---|---|---|---|
| `inp`, `inn` | in | vdd | differential input, CM 1.05 V +-50 mV, driven from 100 Ω a side; the figures hold for that source |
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
| Schematic (hand-written SPICE) | every block; one common-mode loop a node, a 300 Ω tail line, a cascoded calibration integrator |
| Logic | RTL, self-checking bench, reset test, hardened with the stock flow |
| Layout, DRC, LVS, extraction | one biquad drawn (`make layout`, 275.8 by 162.0 um, sign-off area 44,658 um2) and signed off in `signoff/biquad.toml`: zero DRC errors in KLayout's deck and Magic's, LVS matched, capacitance extracted; both biquads of `whole` run from that extraction (`make extract`) |
| Model | fitted at each corner to block runs on transistors by the `model` bench (`doc/model.rst`) |
| Crossings | all 16 cases of `whole` run on commit `c808489`, with the biquad on its schematic (the crossings document); eight of them, with tt at 1.8 V, 85 C and at 1.7 V, 27 C, run again by hand on the present circuits, every bandwidth met (`signoff/pending`; causes in the design-failure log) |

Open rows and parts are listed in `signoff/pending`. The datasheet is `doc/datasheet.rst`, the calibration loop's timing and Cs account `doc/calibration.rst`, the design review `doc/design_review.rst` and the design failures `doc/failures.rst`.
