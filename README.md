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
models, estimated wire loads in the two netlists above) and was printed by `signoff sim
signoff/viswell.toml BENCH --corner CORNER`. The corners are tt (1.2 V, 27 C), ss (1.08 V,
-20 C, slow resistors and capacitors) and ff (1.32 V, 85 C).

RESULTS_TABLE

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

CPU_TABLE

## Open items

`signoff/pending` lists every row that is not met or not built yet, the cells still to be drawn
and the planted faults still to be written.
