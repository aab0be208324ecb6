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
the datapath co-simulated in ngspice through d_cosim and Verilator. The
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

RESULTS_TABLE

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

SIM_COST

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
