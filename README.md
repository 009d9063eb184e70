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

The regulator's feedback input `fb` is its own port so that the regulator bench can break the loop
at a gate. The converter ties it to vring. `vddd` feeds the kit cells that stand for the logic's
input pins, so the analog supply current excludes them.

## Results

Every figure below is from the schematic (xschem netlists of the leaf cells with the kit's
models, estimated wire loads in the two netlists above), printed by `signoff run
signoff/viswell.toml` in the CI run (`.ci/run` on a clean clone, 2026-12-25). The corners are tt
(1.2 V, 27 C), ss (1.08 V, -20 C, slow resistors and capacitors) and ff (1.32 V, 85 C). "stops"
means that ngspice stopped that run with "timestep too small" (design notes, Benches, "Random
simulator stops"), so the row stands in `signoff/pending`.

| row | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.706 | 0.664 | 0.744 | ring |
| tuning_monotonic | 1 | 1 | 1 | 1 | ring |
| tuning_span_mismatch | at most 0.88 in 20 samples at tt | 0.703 to 0.707 in 16; 4 stop | | | ring |
| tuning_monotonic_mismatch | 1 in 20 samples at tt | 1 in 16; 4 stop | | | ring |
| input_current, 85 C | at most 5 nA | 0.052 nA | 0.027 nA | 0.046 nA | leakage |
| supply_current | at most 30 uA, tt | 13.05 uA | | | converter |
| regulator_phase_margin | at least 50 deg | 69.4 deg | 74.7 deg | 63.9 deg | regulator |
| startup_rail | at most 10 us | 1.94 us | stops | stops | converter |
| startup_oscillation | at most 10 us | 1.83 us | stops | stops | converter |
| startup_reference | at most 10 us | 1.69 us | stops | stops | converter |
| conversion | at most 1% | 0.0008% | stops | stops | converter |
| conversion_typical | at most 0.88, tt | 0.708 | | | transfer |
| phase_tracking (project row) | at most 2 transitions | 1 | stops | stops | converter |
| rail_ripple (project row) | at most 5 mV | 0.61 mV | stops | stops | converter |

Beside these the benches print the ring frequency at 0.55 and 1.1 V (tt 117.8 and 83.1 MHz, ss
90.0 and 59.7, ff 153.1 and 113.9), the overshoot after a 10 mV vref step (tt 1.3%, ss 0.07%, ff
4.8%) and the mean count per sample in the transfer bench (118.4, 99.7 and 83.9 at 0.55, 0.825
and 1.1 V). The rows gain, agreement, inl, code_noise, logic_bench, logic_reset and the three flow
rows are not built yet and stand in `signoff/pending`.

## Commands

```
make sim CORNER=tt VIN=0.825   # whole converter, 100 sample clocks, DC input (CORNER tt, ss or ff)
make check                     # the test command: pytest, then signoff run signoff/viswell.toml
```

`make sim` stops with a message for any other corner or for VIN outside 0 to 1.32 V. `make check`
builds the netlists and the co-simulation library first. CI runs `.ci/run`, which installs what
the project uses, runs `make check` and prints `signoff/pending`.

## Tools

- `signoff`, the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
  means that everything that failed stands in `signoff/pending`.
- ngspice 45 with the IHP SG13G2 models (`$PDK_ROOT/ihp-sg13g2`), xschem for the netlists.
- Verilator (through ngspice's `vlnggen` and d_cosim), Icarus Verilog and Yosys for the logic.
- Python 3 with numpy and pytest.

## CPU time

User CPU seconds of one run of each bench, one ngspice thread, measured with `/usr/bin/time
signoff sim signoff/viswell.toml BENCH --corner CORNER --samples 0` on 2026-12-25 (schematic),
seven runs side by side on this 8-core machine. "stops" means that ngspice stopped the run (design
notes, Benches), after the time shown.

| bench | tt | ss | ff | line |
|---|---|---|---|---|
| ring | 115 | 94 | 183 (167 alone) | 180 |
| leakage, 85 C | 95 | 88 | 104 | 180 |
| regulator | 56 | 54 | 77 | 180 |
| converter | 456 | stops after 359 | stops after 176 | 600 |
| transfer | 307 | | | 600 |

The ring bench at ff sits at its line: it took 167 s alone and 183 s beside six other runs. With the
kit buffer in place of the delay cells (design notes, Logic) the same measurement gave 64 s at tt
and 61 s at ss. The 20 mismatch runs of the ring bench at tt were not timed one by one. A whole CI
run (`.ci/run`) took 12 to 15 minutes of wall time here, its simulations spread over the
machine's 8 cores.

## Open items

`signoff/pending` lists every row that is not met or not built yet, the cells still to be drawn
and the planted faults still to be written.
