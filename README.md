# Islark

Islark is a pseudo-differential ring-VCO ADC in SKY130 for a wearable ECG/EEG
front end. It converts a 10 kHz band at ±250 mV differential around a 0.3 V
common mode with a 2.56 MHz clock, from a 1.62 to 1.98 V supply over 0 to
70 °C. Each input drives its own source-degenerated PMOS transconductor, whose
current starves its own 7-stage ring oscillator. StrongARM flip-flops sample
every tap, and a synthesisable datapath counts each ring's phase,
first-differences it and subtracts the two sides. Quantization error is
shaped to first order, and even-order distortion and the common shift of both
rings with supply and temperature cancel in the subtraction.

This release holds the whole circuit at transistor level with the core
(both transconductors and both rings, vco_core) drawn by a klayout.db script
and extracted. Every whole-circuit bench simulates the extracted core, with
the bias cell, the SAFFs and the kit buffers from their schematics and the
datapath co-simulated in ngspice through d_cosim and Verilator. The
real-number model and the sinc3 decimator are later steps. The datapath is
also taken through the kit's stock OpenROAD flow on sky130_fd_sc_hd.

## 1 Block diagram

```
 vinp -5k-> [gm A + mirror] --vctl_a--> [ring A, 7 taps] --+--> 7 x SAFF --qa[6:0]--+
                    ^                                      +--> tap buffer --clk_a---+
 iref --> [bias] ---+ vbp, vbpc            pd, en                                    +--> datapath --> code[9:0] @ 2.56 MS/s
                    v                                      +--> tap buffer --clk_b---+
 vinn -5k-> [gm B + mirror] --vctl_b--> [ring B, 7 taps] --+--> 7 x SAFF --qb[6:0]--+
 clk --> clock buffer (kit cells) --> 14 SAFF clocks, datapath clock
```

The output code is y = N_B - N_A, where N is a ring's count of tap
transitions in one clock period and ring A is driven from vinp, so y rises
with vinp - vinn.

## 2 Results

The tables below give the figures of the CI run on a clean clone of commit
b7a90c8 (`.ci/run`, which runs `make test`): `signoff run
signoff/vco_core.toml` ended SIGNOFF PASS and `signoff run
signoff/islark.toml` SIGNOFF OPEN, with only the rows of the next step open.
tt is 1.8 V and 27 °C, ss_cold 1.62 V and 0 °C, ff_hot 1.98 V and 70 °C.
Every transistor figure comes from the extracted core. signoff prints
"met on the schematic" for the rows of signoff/islark.toml, because the bias
cell and the SAFFs in those benches are schematic.

| Row | Limit | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|
| gm_noise_plus and gm_noise_minus, uVrms | at most 30 | 17.27 | 17.34 | 19.00 | gm_noise (.noise) |
| code_span, codes | at least 80 | 120.75 | 103.4 | 123.75 | dc |
| function_corners, codes | at most 3 | 0.625 | 1.70 | 1.125 | dc |
| function_tt, codes | at most 3 | 1.98 | | | ramp |
| supply_shift, % of span, samples 1 and 2 | at most 3 | 0.27, 0.67 | 0.63, 0.66 | 0.24, 0.99 | supply |
| startup, ns | at most 100 | 31.9 | 70.8 | 21.3 | startup |
| supply_current, uA | at most 150 | 83.97 | | | idd |
| startup on the core's own configuration, ns | at most 100 | 31.9 | 70.8 | 21.3 | startup (signoff/vco_core.toml) |
| ring_lock, % | at least 90 | 99.60 | 96.69 | 97.02 | ring_lock (signoff/vco_core.toml) |
| tap_coupling, fF | at most 0.002 | 0 | | | coupling (signoff/vco_core.toml) |

The core passes DRC in the kit's KLayout deck and in Magic, LVS in netgen
and capacitance-only extraction (14789 um², 903 fF of wiring). The rows
sndr, model_agreement, the stretch rows, the logic rows and the flow rows
stand in `signoff/pending` until the model, the datapath benches and the
flow are built.

Other figures of the same run gate nothing.

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Offset before any trim, samples 1 and 2, mV | -8.33, 0.52 | -7.12, -2.35 | -8.74, 3.91 | supply |
| Gain over the ramp, codes per V | 242.0 | | | ramp |
| Supply current with pd high, nA | 925 | | | idd |
| Bias settled after the supply ramp starts, ns | 1020.7 | 1096.9 | 1024.2 | startup |
| Bias settled after pd falls, ns | 310.1 | 311.9 | 282.5 | startup |
| Noise weights of the NMOS and PMOS starving currents | 0.724, 0.166 | 0.745, 0.140 | 0.723, 0.197 | gm_noise |
| Equal-frequency input, mV | 0.004 | 0.044 | -0.003 | ring_lock |
| Ring gain, kHz per mV | 44.61 | 37.76 | 46.17 | ring_lock |

The SAFF clk-to-q (0.39, 0.66 and 0.27 ns with a large input, 1.06, 2.58
and 0.52 ns with taps 1 mV apart, `make saff CORNER=...`) and the overdrive
run (75 to 78 codes with vinp at 0.6 V, 2 clocks to recover, `make
overdrive`) come from the schematics of commit 1b4230b. The mismatch,
crossing, start-up and layout notes in `doc/` hold the recorded runs.

## 3 Use

Two commands do everything, from a clone:

```
make dc      # main job: the whole circuit converting at five DC levels at tt, its codes, span and the model's agreement
make test    # the tests: pytest, then signoff run whole on each configuration in signoff/
```

Both build what they need first: a Python virtual environment with numpy,
scipy and pytest in `build/venv`, the datapath library for d_cosim from
`rtl/` with Verilator, and the core's GDS in `build/layout/` from
`layout/vco_core.py`, run by `$PYTHON_EXE`, a Python with the klayout
module. `.ci/run` calls `make test`.

The project needs `signoff`, the sign-off tool installed on the machine, with
ngspice 45, Verilator 5.046, Icarus Verilog, Magic, netgen and KLayout on
PATH, the sky130A kit under `PDK_ROOT`, and OpenROAD-flow-scripts under
`FLOW_HOME` with yosys, openroad and sta on PATH. `make test` ends with
signoff's verdict for each configuration. Only a last line of SIGNOFF PASS
is signed off. While rows stand in `signoff/pending`, the verdict is
SIGNOFF OPEN.

Any bench runs alone at one corner with `make BENCH CORNER=ss_cold`, where
BENCH is one of gm_noise, dc, ramp, supply, startup, idd and model; `make
rtl`, `reset` and `flow` run the benches without corners. The recorded runs
outside sign-off are `make saff`, `overdrive`, `lock`, `crossings`,
`mismatch`, `offset` (the zero-input code on 20 fixed-seed samples at tt)
and `gain` (the span at 1.62 V and at 1.98 V at each corner); `make
layout`, `layout-png` and `coupling` build the core's GDS, its picture and
its tap-coupling figure, and `make plots RUN=FOLDER` draws the datasheet's
curves from a sign-off run's folder.

The dc and model benches characterise the analog top at their own corner
before they use the model (`islark/characterise.py`). Nine single-thread
ngspice jobs measure both rings' tap 0 frequency at differential inputs
from -275 mV to +275 mV, and the transconductor noise deck gives each
side's input-referred density and the starving pair's own current noise.
The fit of each ring against its own input (fourth order), the gm noise and
the ring noise (an estimate from .noise) go into one parameter file, which
the real-number model `model/islark_model.sv` reads. The model drives the
RTL datapath in Icarus. Every ngspice job of a bench command first takes one
of as many core slots as the machine has, whole-circuit levels first, so a
sign-off run never holds more of these jobs than cores.

`python3 -m islark.budget` prints the SNDR error budget from the assumed
shares of the allocation, and `python3 -m islark.budget --params FILE` prints
it from one corner's model parameter file, whose ring fits and noise
densities set the quantization, transconductor, ring phase noise and Kvco
curvature shares. Clock jitter (50 ps rms) and delay-cell mismatch are not
characterised, so both keep their assumed basis. The curvature share counts
HD3 only, and HD2 from the fits is printed beside it. The model bench prints
the same budget for its own characterisation.

`make flow` runs the flow bench, `python3 flow/run.py`, which takes every
source in `rtl/` but the d_cosim wrapper through OpenROAD-flow-scripts
(`FLOW_HOME`) in `build/flow/`. It then times the routed datapath with
OpenSTA at the slow (ss, 100 °C, 1.60 V) and the fast (ff, -40 °C, 1.95 V)
Liberty corner, each with a 5 % derate, and prints both worst slacks at each
corner and the count of detailed-route and antenna violations. The
constraints are in `flow/constraint.sdc`. The ring clocks clk_a and clk_b
are timed at 115.2 MHz, 1.25 times the 92.16 MHz that 1.6 times the ff_hot
centre count of 315 transitions per clock gives. The characterisation at
ff_hot measured at most 339 transitions per clock (61.9 MHz) at 275 mV, and
no recorded run gives a ring count at ff_hot under overdrive.

## 4 Simulation cost

Whole-circuit runs set the run time. Each dc level and each part of the ramp
is its own single-thread ngspice job, started from its operating point. The
CPU cost per simulated clock was measured with `/usr/bin/time` on the dc
level deck of the CI run at +250 mV, run for 3 us and for 6 us and taken from
the difference, four jobs at once on the otherwise idle machine.

| Corner | CPU seconds per simulated clock |
|---|---|
| tt | 22.2 |
| ff_hot | 29.9 |

Under the load of the sign-off run, with more single-thread jobs than the 8
cores, the same levels logged 2510 s (tt) and 2859 s (ff_hot) of analysis
time for 44.3 clocks, 57 and 65 s per clock.

The CI run took 68 min 52 s of wall time on 8 cores: 52 s of pytest,
about 15 min for signoff/vco_core.toml (its ring_lock bench 13 to 14 min a
corner, three corners side by side) and about 53 min for
signoff/islark.toml, whose longest job was the dc bench at ff_hot (48 min).
The configurations run one after another so that no time-out is met under
the other's load. Each long bench's minutes are 1.5 times its slowest corner
in that run. The ngspice runs of signoff/islark.toml that print their
analysis time logged 310 minutes of it in all.

## 5 Files

The table below lists the project's folders.

| Folder | Content |
|---|---|
| `cells/` | SPICE subcircuits, one block a file: bias, gm, ring, vco_core, saff, and the analog top islark |
| `rtl/` | the conversion datapath with its sinc3 decimator in SystemVerilog, and its d_cosim wrapper |
| `model/` | the real-number model of the analog top and the testbench top that joins it to the datapath |
| `flow/` | the OpenROAD flow script of the datapath, its settings and its constraints |
| `benches/` | ngspice decks that signoff runs, and the shared drive and datapath files |
| `islark/` | code averaging, the tone spectrum of the code stream, the level runner, the characterisation, the dc and model benches, the model runner, the rtl and reset benches with the datapath reference, the tap-coupling reader and the error budget in Python |
| `layout/` | the klayout.db script that draws vco_core, and the one that draws its picture |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `runs/` | the configurations of the recorded runs outside sign-off (crossings, SAFF, overdrive, lock, offset, gain) |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the datasheet and its curves with their generator, the design review, the layout, start-up, mismatch, crossing, solver and SAFF notes, and the notes on design failures |
