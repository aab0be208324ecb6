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

This release holds the whole circuit at transistor level on schematics, with
the datapath co-simulated in ngspice through d_cosim and Verilator. The wire
loads between blocks are estimates, placed as plain capacitors in the analog
top until the layout replaces them. The
layout, the real-number model, the sinc3 decimator and the logic flow are
later steps; every figure below is from a schematic.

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

The table below gives every row of the specification. Each figure comes
from the schematic netlist (no layout exists yet) through the bench named,
in the sign-off run `signoff run signoff/islark.toml` that `make test`
makes; tt is 1.8 V and 27 °C, ss_cold 1.62 V and 0 °C, ff_hot 1.98 V and
70 °C. Mismatch enters only the supply bench, on two fixed-seed samples per
corner.

| Row | Limit | tt | Worst over corners | Bench | Status |
|---|---|---|---|---|---|
| gm_noise_plus, input-referred noise of gm A with its mirror, 0.5 Hz to 10 kHz | at most 30 uVrms | 19.9 uVrms | 21.8 uVrms, ff_hot | gm_noise (.noise) | met on the schematic |
| gm_noise_minus, the same for gm B | at most 30 uVrms | 19.9 uVrms | 21.8 uVrms, ff_hot | gm_noise (.noise) | met on the schematic |
| code_span, +250 mV against -250 mV DC, 40 clocks each | at least 80 codes | 128.9 codes | 109.1 codes, ss_cold | span | met on the schematic |
| function_corners, largest departure from the level mean | at most 3 codes | 1.55 codes | 1.58 codes, ss_cold | span | met on the schematic |
| function_tt, largest departure from a straight line over a full-scale ramp | at most 3 codes | 1.97 codes | tt only | ramp | met on the schematic |
| supply_shift, zero-input shift from 1.62 to 1.98 V | at most 3 % of span | 0.80 % (sample 2) | 1.02 %, ss_cold sample 2 | supply | met on the schematic |
| startup, both rings oscillating after en, zero input and +250 mV | at most 100 ns | 31.0 ns | 69.3 ns, ss_cold | startup | met on the schematic |
| supply_current, analog supply converting | at most 150 uA | 78.8 uA | tt only | idd | met on the schematic |
| sndr, model | at least 56 dB | | | model | pending: the model is the third step's |
| model_agreement | at most 1 % of span | | | agree | pending: the model is the third step's |
| sndr_stretch, hd2_stretch | 62 dB, -70 dBc | | | model | stretch, not measured yet |
| logic_bench, logic_compared, logic_reset | 0, 4096, 0 | | | rtl, reset | pending: third step |
| flow slack and violations | 0 ns, 0 | | | flow | pending: third step |

Other figures of the same run, and of the recorded runs, are given in the
next table. They gate nothing.

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Span, codes | 128.9 | 109.1 | 133.5 | span bench |
| Offset before any trim, mV | 0.05 | -0.06 | 0.00 | span bench |
| Supply current with pd high and the clock running, nA | 864 | | | idd bench |
| SAFF clk-to-q, large input, ns | 0.39 | 0.66 | 0.27 | `make saff CORNER=...` |
| SAFF clk-to-q, taps 1 mV apart, ns | 1.06 | 2.58 | 0.52 | `make saff CORNER=...` |
| Codes with vinp at 0.6 V and vinn at 0.3 V | 75 to 78 | | | `make overdrive` |
| Clocks to recover after that overdrive is released | 2 | | | `make overdrive` |
| Span from the error budget's span equation | 120.0 | | | `tests/test_span_budget.py` |

The lock run (`make lock`) steps the input from 0 to 8 mV around equal ring
frequencies. Without coupling the code difference is 0.23 code per mV. With
0.1 fF between neighbouring taps of the two rings, the rings lock up to 2 mV,
and with 0.01 fF the 1 mV difference is 18 % low. The layout must therefore
keep that coupling under 0.01 fF.

## 3 Use

Two commands do everything, from a clone:

```
make span    # main job: the whole circuit converting at tt, printing its codes and span
make test    # the tests: pytest, then signoff run whole on each configuration in signoff/
```

Both build what they need first: a Python virtual environment with numpy,
scipy and pytest in `build/venv`, and the datapath library for d_cosim from
`rtl/` with Verilator. `.ci/run` calls `make test`.

The project needs `signoff`, the sign-off tool installed on the machine, with
ngspice 45, Verilator 5.046 and Icarus Verilog on PATH and the sky130A kit
under `PDK_ROOT`. `make test` ends with signoff's verdict for each
configuration. Only a last line of SIGNOFF PASS is signed off. While rows stand
in `signoff/pending`, the verdict is SIGNOFF OPEN.

Any bench runs alone at one corner with `make BENCH CORNER=ss_cold`, where
BENCH is one of gm_noise, span, ramp, supply, startup and idd. The recorded
runs outside sign-off (saff, overdrive and lock) run the same way.

## 4 Simulation cost

Whole-circuit runs set the run time. Each span level and each part of the
ramp is its own single-thread ngspice job, started from its operating point,
and the jobs of all benches run side by side. The CPU cost per simulated
clock was measured with `/usr/bin/time` on the span level deck at +250 mV,
run for 3 µs and for 6 µs, and taken from the difference, while the
sign-off run below loaded the machine.

| Corner | CPU seconds per simulated clock | Transitions per clock and ring |
|---|---|---|
| tt | 22.9 | 223 |
| ff_hot | 30.1 | 315 |

The simulation-time budget (Islark architecture, section 5.5) assumed 12 s at
tt and 17 s at ff_hot, and the cost is nearly twice that. Much of it comes
from the datapath's XSPICE elements: while they are present, ngspice cuts the
transient tolerance trtol from 7 to 1. The whole-circuit benches set xtrtol
to 2, which gave 6 % less frequency difference than trtol 1 on a pair of
rings 8 mV apart, and saved a third of the run time.

A whole `.ci/run` on a clean clone of commit 1b4230b, with an empty HOME and 8 cores, took
44 min 49 s of wall time and 275 CPU minutes: 37 s of pytest and 44 min of
sign-off, whose longest jobs are the two span levels at ff_hot (40 and
43 min under that load). This is within CI's 120 minutes and over its
30-minute aim. A machine with 2 cores would need about 140 minutes for the same CPU
time, beyond CI's limit.

## 5 Files

The table below lists the project's folders.

| Folder | Content |
|---|---|
| `cells/` | SPICE subcircuits, one block a file: bias, gm, ring, vco_core, saff, and the analog top islark |
| `rtl/` | the conversion datapath in SystemVerilog, and its d_cosim wrapper |
| `benches/` | ngspice decks that signoff runs, and the shared drive and datapath files |
| `islark/` | code averaging, the level runner and the error budget in Python |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `runs/` | the configuration of the recorded runs outside sign-off |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the design review and the notes on design failures |
