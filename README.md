# viswell

viswell is a VCO-based first-order delta-sigma ADC for slow monitor voltages on IHP SG13G2. The
input (0.55 to 1.1 V) drives the shared n-well of the five PMOS pull-ups of an inverter ring, so
the ring is tuned by body bias and the source sees only junction leakage. The ring runs from a
regulated 0.75 V rail. Its five phases are level-shifted to 1.2 V and sampled at 10 MHz, and the
logic turns the sampled phase and a Gray cycle count into the number of ring transitions per
sample. A sinc2 decimator to a 10 kS/s word follows in a later step.

```
 vdd ──┬──────────────┬───────────────────────────────────────────────┐
     bias ──vbn──> ldo ──vring──> ring ──p0..p4──> level_shifter x5 ──> sampler x5 ──s0..s4──> logic ──> count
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
| core | `netlist/core.spice` | vdd vddd vring vss well clk ring_clk s0 s1 s2 s3 s4 |
| converter, analog part | `netlist/viswell.spice` | vdd vddd vss vin vref clk ring_clk s0 s1 s2 s3 s4 |
| logic | `rtl/viswell_logic.sv` | clk rst_n ring_clk sample[4:0] -> phase count valid |

The ring, the level shifter and the sampler are drawn by the Magic Tcl scripts in `layout/`, each
checked alone by its configuration in `signoff/` (DRC, LVS, capacitance extraction and one row of
its own), and every bench simulates them from their extraction. The core's top level, which will
place the five shifters and samplers with equal phase wires, is not drawn yet, so
`netlist/core.spice` keeps estimated loads for the wires between the cells.

| cell | size | own row, extracted |
|---|---|---|
| ring | 15.9 x 5.9 um | free-running frequency at mid-scale, 60 to 150 MHz |
| level shifter | 2.8 x 6.0 um | delay in to out, at most 1 ns |
| sampler | 14.0 x 8.15 um | decision 10 mV past its threshold, at most 2 ns |

The regulator's feedback input `fb` is its own port so that the regulator bench can break the loop
at a gate. The converter ties it to vring. `vddd` feeds the kit cells that stand for the logic's
input pins, so the analog supply current excludes them.

## Results

The figures below come from `signoff run signoff/viswell.toml` in the CI run of commit 2e1b2d2
(`.ci/run` on a clean clone, 2026-12-25). The ring, level shifters and samplers are simulated
from their capacitance extraction, and bias and ldo from the schematic, with estimated loads for
the wires between cells. In that run the regulator bench stopped at ff with "timestep too small"
(design notes, Benches), so its figures are from `signoff sim signoff/viswell.toml regulator`
on the tree of the next commit, which caps that bench's step at 100 ps, and that commit's CI run
repeats them. The corners are tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow resistors and
capacitors) and ff (1.32 V, 85 C, fast resistors and capacitors).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.697 | 0.656 | 0.736 | ring |
| tuning_monotonic | 1 | 1 | 1 | 1 | ring |
| tuning_span_mismatch | at most 0.88 in 20 samples at tt | 0.694 to 0.700 | | | ring |
| tuning_monotonic_mismatch | 1 in 20 samples at tt | 1 in all 20 | | | ring |
| input_current, 85 C | at most 5 nA | 0.106 nA | 0.049 nA | 0.100 nA | leakage |
| supply_current | at most 30 uA, tt | 15.62 uA | | | converter |
| regulator_phase_margin | at least 50 deg | 69.8 deg | 75.0 deg | 63.7 deg | regulator |
| startup_rail | at most 10 us | 1.94 us | 1.96 us | 1.94 us | converter |
| startup_oscillation | at most 10 us | 1.65 us | 1.86 us | 1.67 us | converter |
| startup_reference | at most 10 us | 1.68 us | 1.64 us | 1.77 us | converter |
| conversion | at most 1% | 0.006% | 0.007% | 0.012% | converter |
| conversion_typical | at most 0.88, tt | 0.702 | | | transfer |
| phase_tracking (project row) | at most 2 transitions | 1 | 1 | 2 | converter |
| rail_ripple (project row) | at most 5 mV | 0.75 mV | 0.54 mV | 1.01 mV | converter |
| sampler_offset (project row) | at most 50 mV in 20 samples at tt | 1.3 to 59.6 mV, 2 over | | | sampler |
| sampler_decision (project row) | at most 2 ns in 20 samples at tt | 0.72 to 0.78 ns | | | sampler |

Beside these the benches print the ring frequency at 0.55 and 1.1 V (tt 108.6 and 75.7 MHz, ss
81.8 and 53.7, ff 143.0 and 105.2), the overshoot after a 10 mV vref step (tt 1.2%, ss 0.08%, ff
4.4%), the supply current at ss and ff (9.7 and 30.7 uA) and the mean count per sample in the
transfer bench (109.1, 91.4 and 76.6 at 0.55, 0.825 and 1.1 V). The drawn ring runs about 8%
slower than its schematic (108.6 against 118.3 MHz at 0.55 V and tt), and the supply current at
tt rose from 13.0 to 15.6 uA with the redrawn sampler and the extracted wiring, which were not
measured apart.
sampler_offset misses in 2 of its 20 samples and stands in `signoff/pending`, and so do the rows
gain, agreement, logic_bench, logic_reset and the three flow rows, and the stretch rows inl and
code_noise, which are not built yet. The mismatch run of `make mc` is in doc/mismatch.md and the
crossings in doc/crossings.md.

## Commands

```
make sim CORNER=tt VIN=0.825   # whole converter, 100 sample clocks, DC input (CORNER tt, ss or ff)
make check                     # the test command, below
make layout extract            # GDS under build/layout, each drawn cell signed off alone, the
                               # ring and leakage benches on the extracted core
make mc                        # 100 mismatch samples of the ring and sampler benches at tt
make crossings                 # the crossing corners of sim/crossings.toml
```

`make sim` stops with a message for any other corner or for VIN outside 0 to 1.32 V. `make check`
builds the netlists, the co-simulation library and the layouts, then runs pytest, our own check
of the latch-up rule LU.b and the wide-line spacing rules on the drawn GDS (`layout/rules.py`),
`signoff run` on each drawn cell's configuration and `signoff run signoff/viswell.toml`. It runs
every part and fails at the end if any failed. CI runs `.ci/run`, which installs what the project
uses, runs `make check` and prints `signoff/pending`. `make mc` writes its tables to
`doc/mismatch.md`, and `doc/crossings.md` records the crossings.

## Tools

- `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models (`$PDK_ROOT/ihp-sg13g2`), xschem for the netlists.
- Magic with the kit's technology for the layouts. `signoff` brings KLayout's DRC and Netgen's
  LVS.
- Verilator (through ngspice's `vlnggen` and d_cosim), Icarus Verilog and Yosys for the logic.
- Python 3 with numpy, pytest and the klayout module.

## CPU time

Seconds of one run of each bench in the CI run of commit 2e1b2d2, one ngspice thread each, taken
from the times at which signoff wrote each run's deck and its log (on this 8-core machine, with at
most eight runs side by side, where a run's CPU time stayed within 2% of its wall time). The
regulator's are from the `signoff sim` run named above, three runs side by side. The line is each
bench's budget in the architecture.

| bench | tt | ss | ff | line |
|---|---|---|---|---|
| ring | 63 | 63 | 108 | 120 |
| ring, each of the 20 mismatch samples | 65 to 73 | | | 120 |
| leakage, 85 C | 96 | 78 | 132 | 180 |
| regulator | 115 | 108 | 145 | 180 |
| sampler, each of the 20 mismatch samples | 10 to 12 | | | 180 |
| converter | 1007 | 1008 | 1792 | 900 |
| transfer | 602 | | | 600 |

The converter bench is over its line at every corner and the transfer bench at tt by 2 seconds;
they stay in `signoff/pending` under cpu_converter and cpu_transfer. Both pay for the charge
tolerance that ends the simulator stops (design notes, Benches): the core costs about 73
CPU-seconds per simulated microsecond at tt and 130 at ff. The spec check of that CI run took
34 minutes of wall time and its planted faults 9 more, and the CI run as a whole took 44 minutes. In the
CI run of 191668b the same ff converter run took 2,017 seconds and the CI run 51 minutes, so the
converter's time-out stands at 45 minutes.

## Open items

`signoff/pending` lists every row that is not met or not built yet, the cells still to be drawn
and the planted faults still to be written.
