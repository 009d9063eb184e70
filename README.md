# viswell

viswell is a VCO-based first-order delta-sigma ADC for slow monitor voltages on IHP SG13G2. The
input (0.55 to 1.1 V) drives the shared n-well of the five PMOS pull-ups of an inverter ring, so
the ring is tuned by body bias and the source sees only junction leakage. The ring runs from a
regulated 0.75 V rail. Its five phases are level-shifted to 1.2 V and sampled at 10 MHz, and the
logic turns the sampled phase and a Gray cycle count into the number of ring transitions per
sample, and a sinc2 decimator by 1000 makes a 10 kS/s word of ring transitions per 100 us. The
datasheet is doc/datasheet.md.

```
 vdd ──┬──────────────┬───────────────────────────────────────────────┐
     bias ──vbn──> ldo ──vring──> ring ──p0..p4──> level_shifter x5 ──> sampler x5 ──s0..s4──> logic ──> word
                   ▲ vref           ▲ well                │ p0                                  ▲
                   0.75 V       vin (50 kOhm)             └──> kit delay ──ring_clk──> counter ──┘
                                                                      clk 10 MHz ──> kit inverter ──> samplers, logic
```

| block | file | ports |
|---|---|---|
| current reference | `cells/bias.sch` | vdd vss vbn |
| ring-rail regulator | `cells/ldo.sch` | vdd vss vref vbn fb vring |
| well-tuned ring | `cells/ring.sch` | vring vss well p0 p1 p2 p3 p4 |
| level shifter | `cells/level_shifter.sch` | vdd vring vss in out outb |
| phase sampler | `cells/sampler.sch` | vdd vss clk inp inn q qb |
| phase load dummy | `cells/pin_load.sch` | in vdd vss |
| core | `netlist/core.spice`, `layout/core.tcl` | vdd vring vss well clk ring_clk s0 s1 s2 s3 s4 |
| converter, analog part | `netlist/viswell.spice` | vdd vss vin vref clk ring_clk s0 s1 s2 s3 s4 |
| logic | `rtl/viswell_logic.sv`, `rtl/sinc2_decimator.sv` | clk rst_n ring_clk sample[4:0] -> phase count valid word word_valid |
| real-number model | `model/viswell_model.sv` | clk vin -> ring_clk sample count word word_valid |

The ring, the level shifter, the sampler, the phase load dummy and the core's top level are
drawn by the Magic Tcl scripts in `layout/`, each checked alone by its configuration in
`signoff/` (DRC, LVS, capacitance extraction and one row of its own). The core is built of five
identical tiles, one for each phase: the level shifter, its load cell and the sampler side by
side, so that each output pair runs a few micrometres inside its tile. The load cell is the kit
delay cell that makes the counter clock from o0, and a dummy on o1 to o4. The ring stands
turned in the middle, with three tiles stacked on its right and two, mirrored, on its left, so
that the five phase wires, made equal in length, fan out over no more than one tile. Every bench
that holds the core simulates it
from its extraction, wires between the cells included. Bias and ldo stay schematic. signoff runs
no antenna rules on the drawn cells (its DRC note says so), and the project has no antenna check
of its own.

| cell | size | own row, extracted |
|---|---|---|
| ring | 15.9 x 5.9 um | free-running frequency at mid-scale, 60 to 150 MHz |
| level shifter | 2.8 x 8.65 um | delay from a ring phase to out on the slower edge, driven by the drawn ring, at most 1 ns (unmet, pending) |
| sampler | 14.0 x 8.65 um | decision 10 mV past its threshold, at most 2 ns |
| phase load dummy | 0.96 x 3.78 um | input charge up to mid-swing over the kit delay cell's, 0.8 to 1.25 |
| core | 70.3 x 38.7 um | ring frequency at mid-scale with its real loads, 60 to 150 MHz |

The regulator's feedback input `fb` is its own port so that the regulator bench can break the loop
at a gate. The converter ties it to vring.

Every analog block and the core's kit cells run from vdd, so the supply row counts them all. Two
currents stay out of it: the logic's input pins (clk, rst_n, ring_clk and s0 to s4), which are
d_cosim bridges with no load in the benches, and the sample clock's kit inverter, which stands for
the chip's clock driver and has a bench supply of its own (vdd_clock).

## Results

The figures below come from the CI run of commit b1e54a5 (2026-12-26): `.ci/run` on a clean
clone with an empty HOME, which met all 23 items of the spec check and passed its three planted
faults. `make mc` and `make model` ran beside it, so its run times are no measure of the CI's own.
The ring, level shifters, samplers, the counter-clock delay cell, the four phase load dummies
and the wires between them are simulated from the drawn core's capacitance extraction, and bias
and ldo from the schematic. The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow resistors
and capacitors) and ff (1.32 V, 85 C, fast resistors and capacitors). Every figure is from
transistors (schematic plus extracted core); none is from the model.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.695 | 0.654 | 0.732 | ring |
| tuning_monotonic | 1 | 1 | 1 | 1 | ring |
| tuning_span_mismatch | at most 0.88 in 20 samples at tt | 0.693 to 0.698 | | | ring |
| tuning_monotonic_mismatch | 1 in 20 samples at tt | 1 in all 20 | | | ring |
| input_current, 85 C | at most 5 nA | 0.044 nA | 0.054 nA | 0.061 nA | leakage |
| supply_current | at most 30 uA, tt | 23.89 uA | | | converter |
| regulator_phase_margin | at least 50 deg | 70.7 deg | 75.8 deg | 65.1 deg | regulator |
| startup_rail | at most 10 us | 1.94 us | 1.90 us | 1.94 us | converter |
| startup_oscillation | at most 10 us | 1.81 us | 1.97 us | 1.81 us | converter |
| startup_reference | at most 10 us | 1.68 us | 1.64 us | 1.77 us | converter |
| conversion | at most 1% | 0.005% | 0.004% | 0.009% | converter |
| conversion_typical | at most 0.88, tt | 0.698 | | | transfer |
| phase_tracking (project row) | at most 2 transitions | 1 | 1 | 2 | converter |
| rail_ripple (project row) | at most 5 mV | 1.09 mV | 0.88 mV | 1.20 mV | converter |
| sampler_offset (project row) | at most 50 mV in 20 samples at tt | 2.8 to 36.5 mV, sigma 14.8 mV signed | | | sampler |
| sampler_decision (project row) | at most 2 ns in 20 samples at tt | 0.94 to 1.00 ns | | | sampler |

The supply current at tt meets its 30 uA by 6.1 uA, where it met it by 0.23 uA before the cells
were sized for the core (29.77 uA in the CI run of e0b964e). It counts every block and the
core's kit cells; the split below shows where it goes. phase_tracking reads 2 transitions at ff,
on its limit, where it read 1 before. At ff the shifters' rising delay exceeds their falling
delay by more than a ring transition, so the outputs change order: the ring bench's intervals
between successive transitions at the shifters' outputs read 117 to 164 ps where they end on a
fall and 1283 to 1406 ps where they end on a rise (1.2 V at tt: 541 to 595 and 1345 to 1477 ps).
The sampler bench now takes its common mode where an extracted level shifter's out crosses
outb (0.96 to 1.16 V at tt over the 20 samples) and prints the offset also as a timing error,
5.6 ps at worst. In `make mc` at b1e54a5 (doc/mismatch.md) the five converter samples track
the ring's phase within 0.5 to 2 transitions and draw 23.68 to 24.30 uA, the ring's phase delays
spread by 60 to 302 ps over 100 samples, and one of the 100 sampler samples reads 54.0 mV of
offset, over the 50 mV that the row holds in its own 20 samples (listed in `signoff/pending`).

Beside these the benches print the ring frequency at 0.55 and 1.1 V (tt 103.4 and 71.8 MHz, ss
77.7 and 50.8, ff 137.5 and 100.6) and at mid-scale in the converter (86.7, 63.3 and 118.6 MHz),
the local slope at 1.1 V (48.7, 42.0 and 56.3 MHz/V, where the gain row needs 10), the delay from
a ring phase to its shifter's output and the spread of the five (754 and 55 ps at tt, 1093 and
68 at ss, 605 and 61 at ff), the overshoot after a 10 mV vref step (tt 0.84%, ss 0.14%, ff
3.5%), the supply current at ss and ff (14.52 and 44.15 uA) and the mean count per sample in the
transfer bench (103.7, 86.7 and 72.4 at 0.55, 0.825 and 1.1 V). The drawn cells' own rows,
extracted, from `signoff run` of their configurations in the same CI run: the core's ring at
mid-scale 86.1, 63.1 and 117.3 MHz (60 to 150 MHz), the sampler's decision 0.94, 1.47 and 0.76
ns (at most 2 ns), the phase load dummy's charge up to mid-swing 0.97, 0.99 and 0.94 of the
delay cell's (0.8 to 1.25), and the level shifter's delay on its slower edge, now driven by the
drawn ring with the core's loads, 1202, 1530 and 1031 ps at tt, ss and ff against its 1 ns,
which stands in `signoff/pending` after three recorded attempts (design notes, Level shifter and
sampler). The mismatch run of `make mc` is in doc/mismatch.md and the crossings in
doc/crossings.md, both extracted; the crossings were last run at 08aed73, before the cells were
sized for the core.

### Supply current by block

`make split` (the `split` bench) feeds the drain, source and bulk of every device of the
extracted core that sits on vdd or vring from a source of its own, block by block, and reads
the reference and the regulator the same way. It starts from a settled rail and reference,
averages over ten sample clocks and fails if the items miss the supply's own current by more
than 1% (they agree within 0.001%). The figures are from `make split` on the tree of commit
7e941c8, in uA, at mid-scale (0.825 V) and at 0.55 V, where the ring is fastest.

| block | tt | tt, 0.55 V | ss | ss, 0.55 V | ff | ff, 0.55 V |
|---|---|---|---|---|---|---|
| reference | 2.13 | 2.13 | 1.08 | 1.08 | 4.60 | 4.60 |
| OTA | 1.12 | 1.13 | 0.56 | 0.56 | 2.44 | 2.44 |
| ring, from vring | 3.40 | 4.19 | 2.35 | 2.98 | 5.00 | 6.05 |
| level shifters' input inverters, from vring | 0.80 | 0.96 | 0.59 | 0.72 | 1.34 | 1.52 |
| level shifters, from vdd | 11.34 | 13.29 | 6.36 | 7.83 | 23.07 | 26.15 |
| samplers at 10 MHz | 1.80 | 1.85 | 1.54 | 1.46 | 2.06 | 2.06 |
| counter-clock delay cell | 3.29 | 3.96 | 2.02 | 2.49 | 5.63 | 6.58 |
| four phase load dummies | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| total from the 1.2 V supply | 23.90 | 27.51 | 14.51 | 17.13 | 44.15 | 49.40 |
| ring frequency (MHz) | 86.7 | 103.8 | 63.3 | 77.7 | 118.6 | 138.7 |

The level shifters take 47% of the total at tt, against 17.10 of 29.76 uA before the cells
were sized for the core (`make split` at 08aed73). The smaller sampler input pair and the tiles'
short output wires cut their load, and the ring runs 2% slower with the phase wires of the tile
floorplan. The aim of 22 uA at tt is not reached: the counter clock's delay cell (3.3 uA) stays
until a smaller cell holds phase_tracking at ff. The converter bench, which averages over its own 100 sample clocks after a supply ramp, reads
23.89, 14.52 and 44.15 uA at tt, ss and ff in the CI run of b1e54a5 against the split's 23.90,
14.51 and 44.15.

### Model, logic and flow

The model rows come from the CI run of b1e54a5, each corner's model fitted from its own
extracted-core tables (`model/bench.py`), and `make model` on the same tree read the same. The bench takes the
ring's frequency at seven inputs, its rail sensitivity and the ring time that each sample clock
costs from the extracted core, and the frequency noise of ring and rail from .noise as an
estimate. It fits a cubic through the table and runs the SystemVerilog model in Verilator.
Agreement compares the model's mean count per sample with the core's own, counted over four
whole sample windows in runs apart from the table, and 0.8 V is not a table point. Gain and INL
come from the model without its noise, and the code noise from the model with it. The logic and
flow rows come from `signoff sim signoff/viswell.toml logic flow` at commit 32c81a7, and the CI
run of b1e54a5 repeated them.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| gain | at least 10 codes/mV | 48.2 | 41.6 | 55.8 | model |
| agreement | at most 1% | 0.44% | 0.35% | 0.09% | model |
| inl (stretch) | at most 4% FS | 3.00% | 2.76% | 3.24% | model |
| code_noise (stretch) | at most 0.5 LSB12 | 5.40 | 4.72 | 7.46 | model |
| logic_bench | 0 failures | 0 | | | logic |
| logic_reset | 0 unknown outputs | 0 | | | logic |
| flow_violations | 0 | 0 | | | flow |
| flow_setup_slack | at least 0 ns | 1.234 ns | | | flow |
| flow_hold_slack | at least 0 ns | 0.101 ns | | | flow |

`make linearity` runs a ramp of 2200 words on each corner's model and reads the same INL as the
bench's ramp of 200 words (doc/linearity.md). The code noise misses its stretch figure by ten
times and stands in `signoff/pending`: the ring's own flicker noise, referred to the input
through its operating point, dominates the estimate. The flow reports 34,648 um2 of cells and
744 uW at the typical corner, a vectorless estimate with reset held released (`flow/report.py`
on the flow run of 32c81a7, doc/datasheet.md, Logic).

The logic bench drives the RTL from the model's phase stream (tt fit, `tests/cases/logic`) for
13 words, with a step across the range and a slow ramp, and compares every count and word with
the model's own arithmetic. The reset test in Icarus counts every X or Z on an output from reset
until after the second word. The planted faults of this part are caught: H + 1 taken on the
wrong level of s0 gives 9250 failures in the logic bench, and the missing via of the ring's well
gives a gain of 0.24, 0.16 and 0.16 codes/mV at tt, ss and ff (`signoff sim` of the model
bench on a patched copy of cc34873).

## Commands

```
make sim CORNER=tt VIN=0.825   # whole converter, 100 sample clocks, DC input (CORNER tt, ss or ff)
make check                     # the test command, below
make layout extract            # GDS under build/layout, each drawn cell signed off alone, the
                               # ring and leakage benches on the extracted core
make mc                        # 100 mismatch samples of the ring and sampler benches at tt,
                               # and 5 of the whole converter
make crossings                 # the crossing corners of sim/crossings.toml, and start-up
                               # with vref before or after the supply
make split                     # where the supply current goes, at tt, ss and ff
make model                     # the model bench at tt, ss and ff, and the model against the core
make linearity                 # a 2200-word ramp on each corner's model, INL to doc/linearity.md
make decim-flow                # the logic through the kit's stock OpenROAD flow, with its report
make plots                     # the datasheet's plots in doc/img
```

`make sim` stops with a message for any other corner or for VIN outside 0 to 1.32 V. `make check`
builds the netlists, the co-simulation library and the layouts, then runs pytest, our own check
of the latch-up rule LU.b and the wide-line spacing rules on the drawn GDS (`layout/rules.py`),
`signoff run` on each drawn cell's configuration and `signoff run signoff/viswell.toml`. It runs
every part and fails at the end if any failed. CI runs `.ci/run`, which installs what the project
uses, runs `make check` and prints `signoff/pending`. `make mc` writes its tables to
`doc/mismatch.md`, and `doc/crossings.md` records the crossings. Every target builds what it
simulates and prints how long its run will take before it starts, and `tests/test_make.py`
dry-runs each command above in a copy of the sources without `build/` to show it.

## Tools

- `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models (`$PDK_ROOT/ihp-sg13g2`), xschem for the netlists.
- Magic with the kit's technology for the layouts. `signoff` brings KLayout's DRC and Netgen's
  LVS.
- Verilator (through ngspice's `vlnggen` and d_cosim, and for the model and the logic bench),
  Icarus Verilog and Yosys for the logic.
- OpenROAD-flow-scripts (`$FLOW_HOME`) with the ihp-sg13g2 platform, and OpenSTA for the slack.
- Python 3 with numpy, scipy, matplotlib, pytest and the klayout module.

## CPU time

Seconds of one run of each bench in the CI run of commit e0b964e (`.ci/run` on a clean clone with
an empty HOME, 2026-12-26), one ngspice thread each, taken from the times at which signoff wrote
each run's deck or command file and its log, on this 8-core machine with at most eight runs side
by side. The flow runs two threads, and its figure is their user and system time. The line is
each bench's budget in the architecture.

| bench | tt | ss | ff | line |
|---|---|---|---|---|
| ring | 60 | 57 | 77 | 120 |
| ring, each of the 20 mismatch samples | 56 to 67 | | | 120 |
| leakage, 85 C | 85 | 68 | 103 | 180 |
| regulator | 149 | 124 | 164 | 180 |
| sampler, each of the 20 mismatch samples | 10 to 12 | | | 180 |
| converter | 698 | 626 | 889 | 900 |
| transfer | 324 | | | 600 |
| model | 134 | 119 | 175 | 300 |
| logic | 8 | | | 300 |
| flow | 149 | | | 300 |

That CI run took 31 minutes, its spec check 19 and its planted faults 10. Every bench met its
line there, but the same benches run slower under other loads: in the whole spec run on the tree
of 08aed73, beside the helpers' own simulations, the regulator took 200 seconds at ff, and in the
CI run of 45e35ab the converter took 971, 874 and 1187 and the ring 122 at ff. The converter's
ff run (11 seconds under) and the regulator stay in `signoff/pending` (cpu_converter,
cpu_regulator) until a second run holds them, and so does the whole CI run against its aim of 30
minutes (ci_time). The converter's 100 ps step cap of b45594a is in these figures. The CI run of
b1e54a5, which carries the resized cells and the tile floorplan, ran beside `make mc` and
`make model` and took 42 minutes, so its times measure the load, not the benches; the transfer
bench's own 100 ps step cap of b1e54a5 has not been timed on a quiet machine.

Earlier runs, for the history of these lines: buffering the level shifters' outputs (design
notes, Level shifter and sampler) had roughly doubled the ring and regulator benches, from 63, 63
and 108 and 115, 108 and 145 seconds (CI run of 2e1b2d2). Trapezoidal integration, at reltol
5e-4 for the ring, and shorter settling in the regulator bench halved the regulator and took a
fifth off the ring (design notes, Benches). The converter took 1007, 1008 and 1792 seconds in the
CI run of 2e1b2d2, before it moved to trapezoidal integration. Its time-out is 30 minutes.

## Open items

`signoff/pending` lists every row that is not met or not built yet, the open findings without a
row of their own, the CPU lines that are missed and the planted faults still to be written.
