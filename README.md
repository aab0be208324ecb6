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
and extracted, the real-number model that carries the long spectra, and the
datapath with its sinc3 decimator. Every whole-circuit bench simulates the
extracted core, with the bias cell, the SAFFs and the kit buffers from their
schematics and the datapath co-simulated in ngspice through d_cosim and
Verilator. The model takes its ring fits and noise densities from a
characterisation of the analog top at the same corner, and drives the RTL
datapath in Icarus. The datapath is also taken through the kit's stock
OpenROAD flow on sky130_fd_sc_hd. The datasheet is `doc/datasheet.rst`.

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

The CI run on a clean clone of commit cb8ef34 (`.ci/run`, which runs `make
test`), with the locked limits beside it so that signoff compared the lock,
ended SIGNOFF PASS on `signoff/vco_core.toml` and on `signoff/islark.toml`,
in 74.6 minutes on 8 cores, with every figure of the first run of the same
circuit (commit 36f08f2, 84.1 minutes). The last clean-clone run, of
commit 953744d, changed documents only and repeated every figure, but
took 107.0 minutes, over the simulation budget (section 4).
Every gating row of the specification and
the project's phase_steps row are met at every corner, and every planted
fault is caught. tt is 1.8 V and 27 °C, ss_cold 1.62 V and 0 °C, ff_hot
1.98 V and 70 °C. Every transistor figure comes from the extracted core;
signoff prints "met on the schematic" for the rows of signoff/islark.toml,
because the bias cell and the SAFFs in those benches are schematic. At
ss_cold the bias cell passes only 0.40 uA of the host's 1 uA reference, so
the ss_cold figures are those of a starved bias (reference switch failure
note, listed in signoff/pending).

The core is the revised core of the core revision (Islark architecture,
section 8.1; `doc/failures/core_revision.rst`), drawn by
`layout/vco_core.py` and extracted. It replaced the released core of commit
114440b under the release rule of that section. The next table gives the
rule's figures for both, the released core's from the clean-clone CI run of
commit be4059a; the noise ceiling is the SNDR that the -3 dBFS tone would
have with quantization, both transconductors' noise and the ring phase
noise of the characterisation, and no distortion.

| Figure | Released core (be4059a) | Revised core (36f08f2) |
|---|---|---|
| Worst-corner raw SNDR, both mismatch samples too, dB | 58.10 (ff_hot) | 65.95 |
| Worst-corner HD3, dBc | -59.10 (ff_hot) | -69.07 |
| Largest gain change from 1.62 V to 1.98 V, % | +27.77 (ss_cold) | -6.76 |
| Largest phase-step bound, codes | 3.32 (ss_cold) | 2.48 |
| Noise ceiling at tt, ss_cold and ff_hot, dB | 65.73, 68.20, 63.87 | 68.76, 70.08, 67.94 |

The released core's ceilings are computed from the quantization,
transconductor and ring phase-noise shares that its model bench printed in
that run. The rows of both configurations are given in the next table.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| gm_noise_plus and gm_noise_minus, uVrms | at most 30 | 21.94 | 21.43 | 23.07 | gm_noise, extracted |
| code_span, codes | at least 80 | 110.25 | 102.75 | 112.50 | dc, extracted |
| function_corners, codes (five levels) | at most 3 | 1.60 | 1.68 | 1.75 | dc, extracted |
| function_tt, codes (four parts) | at most 3 | 1.24 |  |  | ramp, extracted |
| supply_shift, % of span, samples 1 and 2 | at most 3 | 1.53, 0.16 | 1.90, 0.43 | 1.44, 0.04 | supply, extracted |
| startup, ns | at most 100 | 33.0 | 60.2 | 25.5 | startup, extracted |
| supply_current, uA | at most 150 | 82.40 |  |  | idd, extracted |
| sndr, dB | at least 56 | 68.23 | 67.59 | 65.95 | model |
| model_agreement, % of span | at most 1 | 0.045 | 0.292 | 0.089 | dc, model against extracted |
| sndr_stretch, dB, samples 1 and 2 (stretch) | at least 62 | 67.14, 68.19 |  |  | model |
| hd2_stretch, dBc, samples 1 and 2 (stretch) | at most -70 | -73.2, -94.7 |  |  | model |
| logic_bench and logic_compared, words | 0 and at least 4096 | 0, 10908 |  |  | rtl |
| logic_reset, bits | 0 | 0 |  |  | reset |
| flow slack, setup and hold, slow corner, ns | at least 0 | 2.96, 0.68 |  |  | flow, routed |
| flow slack, setup and hold, fast corner, ns | at least 0 | 6.82, 0.21 |  |  | flow, routed |
| flow_violations | 0 | 0 |  |  | flow, routed |
| ring_lock, % (core configuration) | at least 90 | 98.71 | 100.10 | 101.19 | ring_lock, extracted |
| tap_coupling, fF (core configuration) | at most 0.002 | 0 |  |  | coupling, extracted |
| phase_steps, codes (project row) | at most 3 | 2.44 | 2.40 | 2.48 | steps, extracted |
| phase-step reach, codes (printed beside the bound) |  | 1.11 | 1.87 | 1.69 | steps, extracted |
| gain_supply, %, samples 1 and 2 (stretch) | within +-10 | -4.27, -3.99 | -2.58, -2.26 | -6.76, -6.52 | supply, extracted |
| hd3, dBc (stretch) | at most -65 | -71.77 | -70.28 | -69.07 | model |
| ring_noise, uVrms, estimate from .noise (stretch) | at most 40 | 33.57 | 24.61 | 38.57 | model |
| noise_ceiling, dB (stretch) | at least 68 | 68.76 | 70.08 | 67.94 | model |

The goals of the core revision are printed as stretch rows and gate
nothing. The next table gives them with their targets. The taps' rise over
fall is a means to the phase-step bound, which decides. The operating
points of M1 come from the schematic core in the gm_op deck, because the
extraction is capacitance only and Magic names the extracted devices
itself.

| Goal | Target | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| steps_goal, phase-step bound, codes | at most 2.5 | 2.44 | 2.40 | 2.48 | steps, extracted |
| edges_low and edges_high, rise over fall of the taps | 0.8 to 1.25 | 1.17 to 1.36 | 0.91 to 1.16 | 1.21 to 1.35 | steps, extracted |
| m1_margin, M1 Vsd - Vdsat at vin = 0.175 V, V | at least 0.1 | 0.333 | 0.307 | 0.140 | gm_op, schematic |
| gm_rdeg, gm R_deg at the common mode | at least 2 | 2.57 | 2.68 | 2.37 | gm_op, schematic |
| span_goal, code span, codes | at least 100 |  | 102.75 |  | dc, extracted |
| idd_goal, supply current, uA | at most 90 | 82.40 |  |  | idd, extracted |

Two goals are missed: the noise ceiling at ff_hot (67.94 dB against
68) and the taps' largest rise over fall (1.36 at tt against 1.25, and
1.24 on the schematic); the phase-step bound, which the edges
serve, meets its goal of 2.5 codes at every corner. Linearity was bought with two margins against the locked limits: the
transconductor noise rose to 21.94, 21.43, 23.07 uVrms a side at tt, ss_cold and ff_hot
(17.18, 16.85 and 18.72 before, limit 30), and the span at ss_cold fell to
102.75 codes (110.18 before, limit 80). The first code of each dc job,
read 4 clocks after en, departs from the mean of the job's later codes by
at most 1.16, 1.74, 1.00 codes at tt, ss_cold and ff_hot, against 1.58, 1.74, 1.74 for the
later codes themselves, so the slower mirror of the revised core (a 200
kOhm level shift into the diode's gate) has settled by then. With the model
fault planted (one letter of the R_deg interleave mistyped, side A seven
segments and side B five) the model gave 44.6, 47.6, 40.2 dB at tt, ss_cold and ff_hot.
The core passes DRC in the kit's KLayout deck and in Magic, LVS in netgen
and capacitance-only extraction (19787 um², 1090 fF of wiring). The recorded runs on the revised core (commit f0f9f99) gave an offset
before any trim of 0.34 codes mean and 2.45 codes standard deviation over
20 samples at tt (`make offset`, 11.1 mV), a span change from 1.62 V to
1.98 V of -4.05, -2.99 and -6.26 % (`make gain`), spans within +1.54 % of
nominal and largest departures of at most 1.50 codes on both mismatch
samples (`make mismatch`), and every limit met at the four crossings but
one: the transconductor noise at fast devices with high resistors,
60.16 uVrms against 30, where the mirror's diode falls into triode
(`make crossings`, mirror triode failure note, listed in signoff/pending).

## 3 Use

Two commands do everything, from a clone:

```
make dc      # main job: the whole circuit converting at five DC levels at tt, its codes, span and the model's agreement
make test    # the tests: pytest beside signoff run whole on each configuration in signoff/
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
is signed off. While sign-off rows stand in `signoff/pending`, the verdict is
SIGNOFF OPEN.

Any bench runs alone at one corner with `make BENCH CORNER=ss_cold`, where
BENCH is one of gm_noise, gm_op, dc, ramp, supply, startup, idd and model; `make
rtl`, `reset` and `flow` run the benches without corners, and `make steps`
runs the sign-off steps bench (the spacing of both rings' SAFF events at
the full-scale levels, the code bound and the reach that it gives) at every
corner; the steps bench also prints the least and greatest rise over fall
time of a ring's taps (20 to 80 %, `edge_ratio_min` and `edge_ratio_max`),
which gate nothing. The recorded runs outside sign-off are `make saff`, `overdrive`,
`lock`, `crossings`, `mismatch`, `offset` (the zero-input code on 20
fixed-seed samples at tt) and `gain` (the span at 1.62 V and at 1.98 V at
each corner); `make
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
RTL datapath in Icarus. Every ngspice job of both configurations, the plain
decks too, is admitted by one gate (`islark/gate.py`) with as many slots as
the machine has cores, so a sign-off run never holds more simulators than
cores (section 4).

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
ff_hot measured at most 339 transitions per clock (62.0 MHz) at 275 mV, and
no recorded run gives a ring count at ff_hot under overdrive.

## 4 Simulation cost

Whole-circuit runs set the run time. Each dc level runs as two
single-thread ngspice jobs of 20 measured clocks after a 4-clock lead, each
of the four parts of the ramp as one job of 16, and each supply level and
sample as one job; each dc and ramp job stops 2 ns after its last read
(solver note, section 5). Every ngspice job of both configurations, which run side by
side, takes a slot of one gate (`islark/gate.py`) with as many slots as
cores: the bench commands' jobs, the plain decks that `islark.deck` runs as
signoff would compose them, and the jobs of the fault copies. Long jobs
(whole-circuit levels, ramp parts, supply levels, plain decks) are admitted
longest first by their expected CPU time and never take the last free
core, which is kept for short jobs (characterisation levels, steps jobs); a
short job takes another free core only while no long job waits. The gate
counts only the simulators that it admitted and any ngspice that it did
not, so a job waiting for a slot holds none. Each bench command prints the
CPU time (user and system, from the rusage of its ngspice children), wall
time and wait of each of its jobs, and `make signoff` samples the machine's
ngspice processes through the run.

Within one `make signoff` run a job is run once: the dc and model benches
characterise the rings with the same ten decks at each corner and sample,
and the bench that reaches a job second waits for the first and takes a
copy of its results (`islark/share.py`). A job is keyed by its command and
by its deck with every include pasted in and comment lines left out, so the
corner, temperature, supply, mismatch seed, netlist and parameters all key
it; a failed job leaves nothing to copy. A copied job prints `shared_from`
and the folder of the job that ran, and counts no CPU in the bench that
copied it. `make test` runs pytest beside the sign-off, its one ngspice job
(the design-point operating point) through the same gate.

The last clean-clone CI run, of commit 953744d (`.ci/run` on a fresh
clone beside a copy of the shared folder, so that signoff compared the
lock), ended SIGNOFF PASS on both configurations and repeated every figure
of the run of cb8ef34 in the datasheet's section 5 table, with documents
changed only. It took 107.0 minutes of wall time and 803 CPU minutes (user
and system time of `.ci/run`), over the 90 minutes of the architecture's
simulation budget (section 8.4), and the miss is listed in
signoff/pending. The machine ran nothing else. The gate sampled the count
of ngspice processes above the 8 cores for 0.1 minutes (1280 samples, at
most 9 processes). Its dc level jobs took 37.64, 22.74 and 47.26 CPU
seconds per simulated clock at tt, ss_cold and ff_hot, against 24.78,
14.84 and 31.51 in the run of cb8ef34 below: the same jobs, with the same
codes, took half as much CPU time again, and no cause was found (CI CPU
variance failure note). The run of commit 505e547 between them took 104.0
minutes and 781 CPU minutes, with 31.92, 28.53 and 41.55 CPU seconds per
simulated clock. The bench minutes were not changed after these runs; the
supply bench came closest to its limit, with 97.4 of its 117 minutes. The
next table gives each bench's cost in the run of 953744d; the dc bench
reached three of the characterisation jobs first this time, and the model
bench copied those from it.

| Bench (configuration) | Runs | ngspice jobs | Copied jobs | CPU minutes | Longest job, CPU minutes | Slowest run, wall minutes | Minutes |
|---|---|---|---|---|---|---|---|
| dc (islark) | 3 | 60 | 27 | 431.4 | 21.0 | 88.9 | 108 |
| supply (islark) | 6 | 34 | 0 | 90.7 | 3.7 | 97.4 | 117 |
| ramp (islark) | 1 | 4 | 0 | 50.8 | 13.5 | 70.5 | 88 |
| model (islark) | 5 | 50 | 3 | 50.0 | 3.0 | 78.2 | 103 |
| ring_lock (vco_core) | 3 | 3 | 0 | 46.9 | 16.0 | 67.7 | 86 |
| steps (islark) | 3 | 6 | 0 | 21.2 | 4.9 | 23.2 | 29 |
| startup (vco_core) | 3 | 3 | 0 | 9.9 | 4.3 | 72.0 | 88 |
| startup (islark) | 3 | 3 | 0 | 9.5 | 3.8 | 69.5 | 84 |
| gm_noise (islark) | 3 | 3 | 0 | 8.6 | 3.2 | 65.6 | 81 |
| idd (islark) | 1 | 1 | 0 | 1.1 | 1.1 | 1.3 | 99 |
| gm_op (islark) | 3 | 3 | 0 | 0.2 | 0.1 | 0.2 | 99 |

The clean-clone CI run before it, of commit cb8ef34 (the revised core of
section 2, signed off first in the run of commit 36f08f2 with the same
circuit and every figure the same), took 74.6 minutes of wall time and
534 CPU minutes (user and system time of `.ci/run`). The gate sampled the
count of ngspice processes above the 8 cores for 0.2 minutes (891
samples). Simulations of other work on the machine went through the same
gate during the run, about 53 CPU minutes of them, so the run shared its
cores. Its dc level jobs took 24.78, 14.84 and 31.51 CPU seconds per
simulated clock at tt, ss_cold and ff_hot, against 32.70, 17.16 and 37.07
in the run of 36f08f2, which took 84.1 minutes and 640 CPU minutes. Each
bench's minutes are 1.5 times its slowest wall time, queue included, in
the slower of the two runs. The next table gives each bench's cost in the
run of cb8ef34.

| Bench (configuration) | Runs | ngspice jobs | Copied jobs | CPU minutes | Longest job, CPU minutes | Slowest run, wall minutes | Minutes |
|---|---|---|---|---|---|---|---|
| dc (islark) | 3 | 60 | 30 | 283.3 | 13.9 | 68.2 | 108 |
| supply (islark) | 6 | 34 | 0 | 58.6 | 2.3 | 67.1 | 117 |
| ring_lock (vco_core) | 3 | 3 | 0 | 37.1 | 12.7 | 48.8 | 86 |
| ramp (islark) | 1 | 4 | 0 | 35.4 | 9.0 | 48.1 | 88 |
| model (islark) | 5 | 50 | 0 | 34.9 | 2.1 | 68.6 | 103 |
| steps (islark) | 3 | 6 | 0 | 14.6 | 3.0 | 19.2 | 29 |
| gm_noise (islark) | 3 | 3 | 0 | 6.3 | 2.2 | 48.8 | 81 |
| startup (islark) | 3 | 3 | 0 | 6.2 | 2.6 | 46.5 | 84 |
| startup (vco_core) | 3 | 3 | 0 | 5.9 | 2.4 | 50.0 | 88 |
| idd (islark) | 1 | 1 | 0 | 0.8 | 0.8 | 1.3 | 99 |
| gm_op (islark) | 3 | 3 | 0 | 0.2 | 0.1 | 0.2 | 99 |

idd and gm_op ran early in both runs; idd waited up to 66.0 minutes in the
runs before it, and gm_op's short jobs can wait for the kept slot as the
model bench's did, so both keep 99 minutes, as gm_noise keeps 81.

The figures below, of the released core before the revision, come from the
clean-clone CI run of commit be4059a (`.ci/run`, 8 cores), which closed the
sign-off cost step; the Minutes column gives the minutes of that step. CPU seconds per simulated clock are each corner's dc
level jobs' CPU time over their 239 simulated clocks.

| Corner | CPU seconds per simulated clock |
|---|---|
| tt | 29.58 |
| ss_cold | 13.95 |
| ff_hot | 40.99 |

The next table gives each bench's cost in that run. Copied jobs are the
characterisation jobs that the dc bench took from the model bench's runs of
the same decks.

| Bench (configuration) | Runs | ngspice jobs | Copied jobs | CPU minutes | Longest job, CPU minutes | Slowest run, wall minutes | Minutes |
|---|---|---|---|---|---|---|---|
| dc (islark) | 3 | 60 | 30 | 336.7 | 17.9 | 66.4 | 106 |
| supply (islark) | 6 | 34 | 0 | 79.1 | 3.2 | 76.8 | 121 |
| model (islark) | 5 | 50 | 0 | 39.3 | 2.7 | 61.3 | 92 |
| ring_lock (vco_core) | 3 | 3 | 0 | 38.8 | 13.5 | 59.0 | 92 |
| ramp (islark) | 1 | 4 | 0 | 33.5 | 8.6 | 56.7 | 90 |
| steps (islark) | 3 | 6 | 0 | 17.8 | 5.0 | 19.5 | 30 |
| startup (islark) | 3 | 3 | 0 | 7.4 | 3.5 | 53.1 | 85 |
| startup (vco_core) | 3 | 3 | 0 | 7.1 | 3.3 | 54.5 | 93 |
| gm_noise (islark) | 3 | 3 | 0 | 6.7 | 2.6 | 3.1 | 81 |
| idd (islark) | 1 | 1 | 0 | 0.8 | 0.8 | 61.3 | 99 |

The run took 83.2 minutes of wall time and 623 CPU minutes (user and
system of `.ci/run` and its children), of which 592 were ngspice's as the
gate sampled them, 29 of those in the faults' reruns of the model and
startup benches. The benches' own rusage gives the 567 CPU minutes of the
table. 83.0 minutes were the sign-off run of both configurations, with
the faults of signoff/islark.toml after its rows, and pytest ran beside it.
The sampled count of ngspice processes was above the 8 cores for 0.1
minutes (994 samples, at most 5.1 s apart, at most 9 processes). A bench's
wall time is mostly its wait at the gate, since every bench starts at the
start of the run, so its minutes are 1.5 times its slowest run's wall time
in this run or in the run of commit 40a4643, whichever was slower, rounded
up. gm_noise keeps 81 minutes: its jobs rank with the startup deck's in the
queue, and the startup bench waited up to 56.2 minutes. ring_lock used 70 %
of the 84 minutes that it had in this run, and had 92 after it. The plain decks
and supply levels, the cheapest long jobs, wait behind every dc and ramp
job, and the characterisations behind the other short jobs in the kept
slot.

That run was within the 90 minutes of the architecture's simulation
budget (section 8.4), by 6.8 minutes. The run of commit 40a4643, with the same
jobs, took 86.1 minutes, but its flow bench failed at once
(`doc/failures/parallel_make_flow.rst`). The last run before the shared
characterisations, of an earlier state of these sources not kept in
history, took 91.4 minutes and 703 CPU minutes, and one before it 74.3
minutes with the same jobs: the same jobs can take a quarter more CPU time
from one run to the next, with every ngspice process at 96 to 98 % of a
core, and no cause was found. The clean-clone runs before the gate took
117.1 minutes (commit 4570507) and 90.7 (commit 25b0671), with signoff's
own plain decks beside the bench commands' jobs
(`doc/failures/signoff_cost.rst`). The one further saving measured, the
supply bench's full-scale levels at reltol 1e-3, moved codes by up to 0.39
codes and was not taken (solver note, section 6).

## 5 Files

The table below lists the project's folders.

| Folder | Content |
|---|---|
| `cells/` | SPICE subcircuits, one block a file: bias, gm, ring, vco_core, saff, and the analog top islark |
| `rtl/` | the conversion datapath with its sinc3 decimator in SystemVerilog, and its d_cosim wrapper |
| `model/` | the real-number model of the analog top and the testbench top that joins it to the datapath |
| `flow/` | the OpenROAD flow script of the datapath, its settings and its constraints |
| `benches/` | ngspice decks that signoff runs, and the shared drive and datapath files |
| `islark/` | code averaging, the tone spectrum of the code stream, the level runner, the characterisation, the dc and model benches, the model runner, the rtl and reset benches with the datapath reference, the tap-coupling reader, the SAFF event spacing and the error budget in Python |
| `layout/` | the klayout.db script that draws vco_core, and the one that draws its picture |
| `signoff/` | the two sign-off configurations, the locked limits and the pending list |
| `runs/` | the configurations of the recorded runs outside sign-off (crossings, SAFF, overdrive, lock, offset, gain) |
| `tests/` | pytest tests, their cases and the planted faults |
| `doc/` | the datasheet and its curves with their generator, the design review, the layout, start-up, mismatch, crossing, solver and SAFF notes, and the notes on design failures |
