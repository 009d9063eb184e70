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
`signoff/` (DRC, LVS, capacitance extraction and one row of its own). The core places the ring,
the five shifters, the five samplers, the kit delay cell that makes the counter clock from o0 and
four dummies on o1 to o4, with equal phase wires. Every bench that holds the core simulates it
from its extraction, wires between the cells included. Bias and ldo stay schematic. signoff runs
no antenna rules on the drawn cells (its DRC note says so), and the project has no antenna check
of its own.

| cell | size | own row, extracted |
|---|---|---|
| ring | 15.9 x 5.9 um | free-running frequency at mid-scale, 60 to 150 MHz |
| level shifter | 2.8 x 8.65 um | delay in to out on the slower edge, at most 1 ns |
| sampler | 14.0 x 9.65 um | decision 10 mV past its threshold, at most 2 ns |
| phase load dummy | 0.96 x 3.78 um | input charge up to mid-swing over the kit delay cell's, 0.8 to 1.25 |
| core | 83.1 x 59.6 um | ring frequency at mid-scale with its real loads, 60 to 150 MHz |

The regulator's feedback input `fb` is its own port so that the regulator bench can break the loop
at a gate. The converter ties it to vring.

Every analog block and the core's kit cells run from vdd, so the supply row counts them all. Two
currents stay out of it: the logic's input pins (clk, rst_n, ring_clk and s0 to s4), which are
d_cosim bridges with no load in the benches, and the sample clock's kit inverter, which stands for
the chip's clock driver and has a bench supply of its own (vdd_clock).

## Results

The figures below come from one whole spec run, `signoff run signoff/viswell.toml --only spec -j 6`
on the tree of commit 08aed73 (2026-12-26), six runs side by side, except the converter rows. In
that run the tt converter deck stopped with "timestep too small" at 11.78 us, and the converter
bench now caps its step at 100 ps (commit b45594a, design notes, Benches). The converter rows
come from the CI run of e0b964e (clean clone, empty HOME), which met all 23 items of the spec
check, repeated every other figure of the table and passed its three planted faults. The ring, level shifters,
samplers, the counter-clock delay cell, the four phase load dummies and the wires between them
are simulated from the drawn core's capacitance extraction, and bias and ldo from the schematic.
The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow resistors and capacitors) and ff
(1.32 V, 85 C, fast resistors and capacitors). Every figure is from transistors (schematic plus
extracted core); none is from the model.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.695 | 0.655 | 0.731 | ring |
| tuning_monotonic | 1 | 1 | 1 | 1 | ring |
| tuning_span_mismatch | at most 0.88 in 20 samples at tt | 0.693 to 0.700 | | | ring |
| tuning_monotonic_mismatch | 1 in 20 samples at tt | 1 in all 20 | | | ring |
| input_current, 85 C | at most 5 nA | 0.072 nA | 0.050 nA | 0.099 nA | leakage |
| supply_current | at most 30 uA, tt | 29.77 uA | | | converter |
| regulator_phase_margin | at least 50 deg | 70.5 deg | 75.6 deg | 65.1 deg | regulator |
| startup_rail | at most 10 us | 1.94 us | 1.98 us | 1.94 us | converter |
| startup_oscillation | at most 10 us | 1.81 us | 1.92 us | 1.65 us | converter |
| startup_reference | at most 10 us | 1.68 us | 1.64 us | 1.77 us | converter |
| conversion | at most 1% | 0.004% | 0.010% | 0.011% | converter |
| conversion_typical | at most 0.88, tt | 0.699 | | | transfer |
| phase_tracking (project row) | at most 2 transitions | 1 | 1 | 1 | converter |
| rail_ripple (project row) | at most 5 mV | 0.96 mV | 0.76 mV | 1.12 mV | converter |
| sampler_offset (project row) | at most 50 mV in 20 samples at tt | 0.1 to 12.3 mV, sigma 7.2 mV | | | sampler |
| sampler_decision (project row) | at most 2 ns in 20 samples at tt | 0.68 to 0.72 ns | | | sampler |

The supply current at tt meets its 30 uA by 0.23 uA only, and one of the five converter samples
of `make mc` reads 30.22 uA under mismatch (29.37 to 30.22, doc/mismatch.md), where the row
itself is nominal. It counts every block and the core's kit cells, where the figure of 26.96 uA
of earlier runs left out the five delay cells on their own supply (design notes, Supply
current). The split below shows where it goes. In the same `make mc` (at b45594a) every one of
the five converter samples tracks the ring's phase within 1 transition, while the phases'
delays spread by 47 to 345 ps over its 100 ring samples.

Beside these the benches print the ring frequency at 0.55 and 1.1 V (tt 105.7 and 73.5 MHz, ss
79.7 and 52.2, ff 140.0 and 102.3) and at mid-scale in the converter (88.8, 65.0 and 120.7 MHz),
the local slope at 1.1 V (49.8, 43.0 and 57.7 MHz/V, where the gain row needs 10), the delay from
a ring phase to its shifter's output and the spread of the five (842 and 37 ps at tt, 1215 and
69 at ss, 685 and 43 at ff), the overshoot after a 10 mV vref step (tt 0.92%, ss 0.13%, ff
3.5%), the supply current at ss and ff (18.84 and 52.50 uA) and the mean count per sample in the
transfer bench (106.1, 88.7 and 74.1 at 0.55, 0.825 and 1.1 V). The drawn cells' own rows,
extracted, from `signoff run` of their configurations on the tree of 08aed73: the core's ring at
mid-scale 88.1, 64.8 and 119.3 MHz (60 to 150 MHz) and the phase load dummy's charge up to
mid-swing 0.97, 0.99 and 0.94 of the delay cell's (0.8 to 1.25) at tt, ss and ff. The level
shifter's row, whose bench did not change, read 481, 822 and 335 ps on its slower edge (at most
1 ns) in the CI run of 2478bcc. The mismatch run of `make mc` is in doc/mismatch.md and the
crossings in doc/crossings.md, both extracted.

### Supply current by block

`make split` (the `split` bench) feeds the drain, source and bulk of every device of the
extracted core that sits on vdd or vring from a source of its own, block by block, and reads
the reference and the regulator the same way. It starts from a settled rail and reference,
averages over ten sample clocks and fails if the items miss the supply's own current by more
than 1% (they agree within 0.001%). The figures are from `make split` at commit 08aed73, in uA,
at mid-scale (0.825 V) and at 0.55 V, where the ring is fastest.

| block | tt | tt, 0.55 V | ss | ss, 0.55 V | ff | ff, 0.55 V |
|---|---|---|---|---|---|---|
| reference | 2.13 | 2.13 | 1.09 | 1.09 | 4.60 | 4.60 |
| OTA | 1.12 | 1.12 | 0.56 | 0.56 | 2.44 | 2.44 |
| ring, from vring | 3.39 | 4.18 | 2.36 | 2.98 | 4.96 | 6.00 |
| level shifters' input inverters, from vring | 0.77 | 0.92 | 0.58 | 0.71 | 1.34 | 1.50 |
| level shifters, from vdd | 17.10 | 20.30 | 10.36 | 12.73 | 31.14 | 35.52 |
| samplers at 10 MHz | 1.92 | 2.13 | 1.90 | 1.55 | 2.31 | 2.36 |
| counter-clock delay cell | 3.31 | 3.97 | 2.04 | 2.49 | 5.65 | 6.69 |
| four phase load dummies | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| total from the 1.2 V supply | 29.76 | 34.77 | 18.88 | 22.10 | 52.45 | 59.13 |
| ring frequency (MHz) | 88.8 | 106.2 | 65.0 | 79.7 | 120.7 | 141.3 |

The level shifters take 57% of the total at tt. The converter bench, which averages over its own
100 sample clocks after a supply ramp, reads 29.77, 18.84 and 52.50 uA at tt, ss and ff against
the split's 29.76, 18.88 and 52.45. Its ff deck without the 100 ps step cap had read 53.32.

### Model, logic and flow

The model rows come from `signoff sim signoff/viswell.toml model --corner tt,ss,ff` on the tree of
commit 08aed73 (the phase load dummies in the core), each corner's model fitted from its own
extracted-core tables (`model/bench.py`), and the CI run of e0b964e read the same. The bench takes the
ring's frequency at seven inputs, its rail sensitivity and the ring time that each sample clock
costs from the extracted core, and the frequency noise of ring and rail from .noise as an
estimate. It fits a cubic through the table and runs the SystemVerilog model in Verilator.
Agreement compares the model's mean count per sample with the core's own, counted over four
whole sample windows in runs apart from the table, and 0.8 V is not a table point. Gain and INL
come from the model without its noise, and the code noise from the model with it. The logic and
flow rows come from `signoff sim signoff/viswell.toml logic flow` at commit 32c81a7, and the CI
run of e0b964e repeated them.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| gain | at least 10 codes/mV | 49.0 | 42.6 | 57.0 | model |
| agreement | at most 1% | 0.15% | 0.31% | 0.12% | model |
| inl (stretch) | at most 4% FS | 3.01% | 2.76% | 3.23% | model |
| code_noise (stretch) | at most 0.5 LSB12 | 5.40 | 4.72 | 7.47 | model |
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
minutes (ci_time). The converter's 100 ps step cap of b45594a is in these figures.

Earlier runs, for the history of these lines: buffering the level shifters' outputs (design
notes, Level shifter and sampler) had roughly doubled the ring and regulator benches, from 63, 63
and 108 and 115, 108 and 145 seconds (CI run of 2e1b2d2). Trapezoidal integration, at reltol
5e-4 for the ring, and shorter settling in the regulator bench halved the regulator and took a
fifth off the ring (design notes, Benches). The converter took 1007, 1008 and 1792 seconds in the
CI run of 2e1b2d2, before it moved to trapezoidal integration. Its time-out is 30 minutes.

## Open items

`signoff/pending` lists every row that is not met or not built yet, the open findings without a
row of their own, the CPU lines that are missed and the planted faults still to be written.
