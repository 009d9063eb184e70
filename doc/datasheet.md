# viswell datasheet

viswell is a first-order VCO delta-sigma ADC for slow monitor voltages on IHP SG13G2, for the
diagnostics block of an optical transceiver. It converts an input of 0.55 to 1.1 V into a word
at 10 kS/s. The input drives the shared n-well of the PMOS pull-ups of a five-stage inverter
ring, so the body effect tunes the ring and the source sees only junction leakage. There is no
V-to-I stage. The ring runs from its own 0.75 V regulated rail, its five phases are level-shifted
to 1.2 V and sampled at 10 MHz, and the logic counts the phase transitions in each sample and
decimates them with a sinc2 filter by 1000. The word is the number of ring transitions in 100 us,
so it falls as the input rises, and one code is one transition.

## Block diagram

```
 vdd ──┬──────────────┬───────────────────────────────────────────────┐
     bias ──vbn──> ldo ──vring──> ring ──p0..p4──> level_shifter x5 ──> sampler x5 ──s0..s4──> logic ──> word
                   ▲ vref           ▲ well                │ p0                                  ▲
                   0.75 V       vin (50 kOhm)             └──> kit delay ──ring_clk──> counter ──┘
                                                                      clk 10 MHz ──> kit inverter ──> samplers, logic
```

The drawn core holds the ring, the five level shifters, the five samplers, the kit delay cell
that makes the counter clock and four phase load dummies, in five tiles around the ring (70.3 x 38.7 um). The current reference
and the regulator are schematic. The logic is
synthesised from `rtl/` by the kit's stock OpenROAD flow.

![drawn core](img/core_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.2 V analog supply: reference, regulator, level shifters, samplers, counter-clock delay cell |
| vss | supply | ground |
| vin | analog in | input, 0.55 to 1.1 V, with a 1 pF cap_cmim to vss on chip |
| vref | analog in | 0.75 V reference for the ring rail |
| clk | in | 10 MHz sample clock, shared by samplers and logic |
| rst_n | in | asynchronous reset of the logic, active low |
| word[17:0] | out | transitions per 100 us, one word every 1000 clocks |
| word_valid | out | high for one clk cycle with each new word |
| count[11:0], valid | out | transitions in each sample, from the sixth rising clk edge after rst_n rises, while valid is high (logic bench, run H) |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| supply vdd | 1.08 | 1.2 | 1.32 | V |
| temperature | -20 | 27 | 85 | C |
| input vin | 0.55 | | 1.1 | V |
| input source resistance | | 50 | | kOhm |
| sample clock | | 10 | | MHz |
| clock edges | | 100 | | ps |
| reference vref | | 0.75 | | V |

The input must be applied with the supply or after it. With the rail up and the input held at
0 V behind 50 kOhm, the PMOS sources of the ring forward-bias into the well, and up to 1.35 uA
leaves the input at ff and 85 C (0.27 uA at tt). The ring then runs at up to 200 MHz. Once the
input steps into its range, the ring settles within 1% in 239 to 418 ns and no current remains
(`startup` bench of `make crossings`, schematic plus extracted core, at commit 62d503d).
vref may come up before the supply or after it. Arriving in 1 us after the supply has settled,
it is followed by the rail within 0.82 us at ss, and with vref present before the supply ramp
the rail is within 2% by 2.08 us (`startup_vref` bench of `make crossings` at commit 08aed73,
doc/crossings.md).

## Electrical characteristics

Minimum and maximum are taken over the three corners: tt (1.2 V, 27 C), ss (1.08 V, -20 C, slow
resistors and capacitors) and ff (1.32 V, 85 C, fast resistors and capacitors). Typical is tt.
The source column says where each figure comes from: extracted means the drawn core from its
capacitance extraction with the regulator and reference as schematic, schematic means the
schematic alone, and model means the real-number model fitted from that corner's extracted-core
tables. The runs are listed below the table.

| parameter | min | typ | max | unit | source | run |
|---|---|---|---|---|---|---|
| ring frequency at 0.55 V | 77.7 | 103.4 | 137.5 | MHz | extracted | H |
| ring frequency at 1.1 V | 50.8 | 71.8 | 100.6 | MHz | extracted | H |
| tuning ratio f(1.1 V) / f(0.55 V) | 0.654 | 0.695 | 0.732 | | extracted | H |
| tuning ratio over 100 mismatch samples, tt | 0.691 | 0.695 | 0.698 | | extracted | E |
| word at 0.55 V | 77,675 | 103,352 | 137,476 | codes | model | C |
| word at 1.1 V | 50,821 | 71,802 | 100,616 | codes | model | C |
| smallest gain over the range | 41.6 | 48.2 | 55.8 | codes/mV | model | C |
| INL after two-point trim, trimmed at each corner | 2.76 | 3.00 | 3.24 | % FS | model | C, D |
| error after trim at 0.55 V, trimmed at each corner | -1.87 | -1.66 | -1.50 | % FS | model | D |
| error after trim at 1.1 V, trimmed at each corner | -1.40 | -1.32 | -1.23 | % FS | model | D |
| code noise at DC, estimate | 4.72 | 5.40 | 7.46 | LSB12 | model | C |
| model against core, mean count at 0.55, 0.8, 1.1 V | | | 0.44 | % | model, extracted | C |
| conversion error, mean count against the ring | | 0.005 | 0.009 | % | extracted | H |
| input current, 85 C | 0.044 | 0.044 | 0.061 | nA | extracted | H |
| supply current, mid-scale, logic excluded | 14.52 | 23.89 | 44.15 | uA | extracted | H |
| supply current at 0.55 V, logic excluded | 17.13 | 27.51 | 49.40 | uA | extracted | G |
| ring rail ripple | 0.88 | 1.09 | 1.20 | mV | extracted | H |
| regulator phase margin, ring running | 65.1 | 70.7 | 75.8 | deg | schematic | H |
| rail within 2% after a 2 us supply ramp | 1.90 | 1.94 | 1.94 | us | extracted | H |
| ring oscillating after the ramp | 1.81 | 1.81 | 1.97 | us | extracted | H |
| reference within 5% after the ramp | 1.64 | 1.68 | 1.77 | us | extracted | H |
| sampler offset, 100 mismatch samples, tt | -37.7 | 4.1 | 54.0 | mV | extracted | E |
| phase delay spread, 100 mismatch samples, tt | 60 | 137 | 302 | ps | extracted | E |
| phase_tracking, 5 mismatch samples of the whole converter, tt | 0.5 | 1.2 | 2 | transitions | extracted | E |
| supply current, 5 mismatch samples of the whole converter, tt | 23.68 | 23.95 | 24.30 | uA | extracted | E |

The supply current is at each corner's own supply and temperature, and counts every analog
block and the core's kit cells. Only the logic's input pins and the sample clock's driver stay
out. At tt it meets the specification's 30 uA by 6.1 uA, and mismatch moves it by about 1%:
five samples of the whole converter read 23.68 to 24.30 uA (run E). One of the 100 sampler
samples of run E reads 54.0 mV of offset, over the 50 mV that the row holds in its own 20
samples, which is listed in `signoff/pending`. The input current is the largest over
the range at 85 C at each corner (0.061 nA at ff). The mismatch rows give least,
mean and greatest. The code noise is the rms of 40 words at 0.55, 0.825 and 1.1 V, the worst of
the three, in LSBs of a 12-bit word over the range (7.7 codes at tt). It comes from the ring's
frequency noise, which ngspice cannot simulate in a running ring. The model carries it as
an estimate: the ring's own noise from .noise at its operating point, referred to the input, and
the regulator's noise on vring times the ring's measured rail sensitivity (about 400 MHz/V). The
ring's own flicker noise dominates, with about ten times the rail's power in the frequency. The
code noise misses its stretch figure of 0.5 LSB12.

## Supply current by block

The `split` bench feeds every block's supply terminals from a source of its own, with the core
from its extraction, and its items add up to the supply's current within 0.001% (run G, uA).

| block | tt | tt, 0.55 V | ss | ff |
|---|---|---|---|---|
| reference | 2.13 | 2.13 | 1.08 | 4.60 |
| OTA | 1.12 | 1.13 | 0.56 | 2.44 |
| ring, from vring | 3.40 | 4.19 | 2.35 | 5.00 |
| level shifters' input inverters, from vring | 0.80 | 0.96 | 0.59 | 1.34 |
| level shifters, from vdd | 11.34 | 13.29 | 6.36 | 23.07 |
| samplers at 10 MHz | 1.80 | 1.85 | 1.54 | 2.06 |
| counter-clock delay cell | 3.29 | 3.96 | 2.02 | 5.63 |
| four phase load dummies | 0.00 | 0.00 | 0.00 | 0.00 |
| total | 23.90 | 27.51 | 14.51 | 44.15 |

The ss and ff columns are at mid-scale. The level shifters carry about half of the current,
because each output swings 1.2 V at the ring rate into its wire, its sampler's input pair and
its load cell. Each sampler sits beside its shifter, so the wire is 2 to 2.6 fF of each output's
load. The phase
load dummies present the delay cell's gate load to o1 to o4 and never switch.

## Trim

The word is trimmed by two points, with the input held at 0.6 and 1.05 V. The input is then
estimated as

    vin = 0.6 V + (word - word(0.6 V)) * 0.45 V / (word(1.05 V) - word(0.6 V))

Offset and gain are zero at the trim points by construction. What remains is the bow of the
square-root body-effect law: the error is largest near 0.813 V, 3.00% of full scale at tt
(16.5 mV), and turns negative outside the trim points, -1.66% at 0.55 V and -1.32% at 1.1 V.
A trim holds only at the temperature, supply and vref where it was taken, and the table's rows
after trim are each trimmed at their own corner. A trim taken at 27 C does not hold at 85 C or
-20 C, where the word moves by more than the bow that remains after trim. A polynomial
correction of the square-root law is planned in the logic.

![INL after trim](img/inl.png)

![frequency against input](img/freq_vs_input.png)

## Regulator and start-up

The ring rail is regulated by a five-transistor OTA and a PMOS pass device with a Miller
capacitor and nulling resistor. Its loop gain is measured with the ring running, by tones
injected at the OTA's feedback gate. It crosses near 2 MHz with 70.7 degrees of margin at tt (run H).

![regulator loop gain](img/regulator_loop_gain.png)

![start-up](img/startup.png)

## Logic

| figure | value | source |
|---|---|---|
| standard cells | 2,409 (284 flip-flops) | flow, run F |
| cell area | 34,648 um2 | flow, run F |
| die | 311 x 311 um at 46% utilisation | flow, run F |
| route violations | 0 | flow, run F |
| worst setup slack, slow and fast corners, 5% derate | 1.234 ns | flow, run F |
| worst hold slack, slow and fast corners, 5% derate | 0.101 ns | flow, run F |
| power, typical corner | 744 uW | flow, run F |

The counter's clock is constrained at 250 MHz and the sample clock at 10 MHz. The registers that
capture the counter and H (its copy taken on the falling ring_clk edge) must be clocked no later
than the samplers' clock plus the counter clock's delay cell (about 0.35 ns at light load in the
kit's typical Liberty), because a later capture can read a count one ring cycle high and the
next one low. The flow's constraints ignore clock latency on the ring_clk to clk crossing and do
not check this. The power is a
vectorless estimate of OpenSTA at the typical corner, with ring_clk at 111 MHz, the phase
samples toggling at 5 MHz and reset held released, the other nets' activity propagated from
them, and no simulation stands behind it. Sequential cells take 43% of it, the clock trees 30% and combinational logic 28%. It is
over twenty times the analog power.

## Runs

| run | what | commit |
|---|---|---|
| C | `make model`, the model bench at tt, ss and ff | b1e54a5 |
| D | `make linearity`, 2200 words at each corner (doc/linearity.md) | b1e54a5 |
| E | `make mc`, 100 samples of the ring and sampler benches and 5 of the converter at tt (doc/mismatch.md) | b1e54a5 |
| F | `signoff sim signoff/viswell.toml flow`, its report made again with reset held released | 32c81a7 |
| G | `make split`, the split bench at tt, ss and ff | 7e941c8 |
| H | CI run, `.ci/run` on a clean clone with an empty HOME | b1e54a5 |

The plots are made by `make plots` (doc/plots.py) from the model bench's tables (run C), the
linearity ramp (run D), the regulator and converter benches at tt and the drawn core's GDS. The
frequency, INL and layout plots were made again by doc/plots.py from runs C and D and the GDS of
b1e54a5. The loop gain and start-up plots are still those of the tree that added this datasheet,
before the cells were sized for the core, where the phase margin at tt read 70.5 against 70.7
degrees in run H. The supply in the start-up plot is the
converter deck's own ramp source, redrawn from the deck, since the deck does not save it.
