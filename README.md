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

Every figure below is from the schematic (xschem netlists of the leaf cells with the kit's
models, estimated wire loads in the two netlists above), printed by `signoff run
signoff/viswell.toml` in the CI run of commit b690207 (`.ci/run` on a clean clone, 2026-12-25),
in which every one of the 33 simulations finished. The corners are tt (1.2 V, 27 C), ss (1.08 V,
-20 C, slow resistors and capacitors) and ff (1.32 V, 85 C, fast resistors and capacitors).

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.705 | 0.663 | 0.740 | ring |
| tuning_monotonic | 1 | 1 | 1 | 1 | ring |
| tuning_span_mismatch | at most 0.88 in 20 samples at tt | 0.703 to 0.706 | | | ring |
| tuning_monotonic_mismatch | 1 in 20 samples at tt | 1 in all 20 | | | ring |
| input_current, 85 C | at most 5 nA | 0.063 nA | 0.067 nA | 0.108 nA | leakage |
| supply_current | at most 30 uA, tt | 13.01 uA | | | converter |
| regulator_phase_margin | at least 50 deg | 69.3 deg | 74.7 deg | 63.4 deg | regulator |
| startup_rail | at most 10 us | 1.94 us | 2.33 us | 1.94 us | converter |
| startup_oscillation | at most 10 us | 1.71 us | 2.11 us | 1.65 us | converter |
| startup_reference | at most 10 us | 1.68 us | 1.64 us | 1.77 us | converter |
| conversion | at most 1% | 0.013% | 0.006% | 0.004% | converter |
| conversion_typical | at most 0.88, tt | 0.710 | | | transfer |
| phase_tracking (project row) | at most 2 transitions | 1 | 1 | 2 | converter |
| rail_ripple (project row) | at most 5 mV | 0.66 mV | 0.42 mV | 0.77 mV | converter |

Beside these the benches print the ring frequency at 0.55 and 1.1 V (tt 118.3 and 83.5 MHz, ss
90.3 and 59.9, ff 154.3 and 114.2), the overshoot after a 10 mV vref step (tt 1.2%, ss 0.07%, ff
3.7%), the supply current at ss and ff (7.8 and 26.2 uA) and the mean count per sample in the
transfer bench (118.9, 100.3 and 84.4 at 0.55, 0.825 and 1.1 V). The rows gain, agreement,
logic_bench, logic_reset and the three flow rows, and the stretch rows inl and code_noise, are not
built yet and stand in `signoff/pending`.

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

Seconds of one run of each bench in the CI run of commit b690207, one ngspice thread each, taken
from the times at which signoff wrote each run's deck and its log (on this 8-core machine, with at
most eight runs side by side, where a run's CPU time was within 2% of its wall time). The line is
each bench's budget in the architecture.

| bench | tt | ss | ff | line |
|---|---|---|---|---|
| ring | 70 | 64 | 101 | 120 |
| ring, each of the 20 mismatch samples | 66 to 71 | | | 120 |
| leakage, 85 C | 85 | 72 | 116 | 180 |
| regulator | 108 | 86 | 158 | 180 |
| converter | 1044 | 925 | 1588 | 900 |
| transfer | 642 | | | 600 |

The converter bench is over its line at every corner and the transfer bench at tt; they stay in
`signoff/pending` under cpu_converter and cpu_transfer. Both pay for the charge tolerance that
ends the simulator stops (design notes, Benches): the core costs about 76 CPU-seconds per
simulated microsecond at tt and 115 at ff. The whole spec check took 31 minutes of wall time, and so
did the CI run as a whole.

## Open items

`signoff/pending` lists every row that is not met or not built yet, the cells still to be drawn
and the planted faults still to be written.
