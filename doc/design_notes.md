# Design notes

Each failure met while building the converter, with its cause and its fix. Simulated figures are
from the schematic unless a note says extracted; only the notes under Model give figures of the
model. Where a note of the first
cut does not name its run, the figure was printed by `signoff sim signoff/viswell.toml BENCH
--corner CORNER` of the bench the note names, in an earlier session whose logs are not kept.

## Ring

- **Ring too fast under its real load.** With PMOS L of 0.6 um the loaded ring ran 180 MHz at tt
  and 241 MHz at ff with the input at 0.55 V, above the 200 MHz that the 250 MHz counter leaves.
  The level shifter's input is only 1.5 fF, lighter than the estimate the first sizing used.
  We lengthened the PMOS to 0.9 um, which gives 154 MHz at ff (``ring`` bench, ff).

## Bias

- **Start-up node stalled the simulator at ff.** With MS3 at 1/1 um and MS2 (the 0.15/20 um
  pull-up on the start-up node) sourced from vbp, gear runs of the regulator bench at ff and
  85 C stopped with "timestep too small" at vbp. MS3 is now 2/0.5 um and MS2 is sourced from
  vdd. The start-up node then sits at 2 to 26 mV across the corners and the crossings, and the
  reference draws 1.1 uA (ss) to 4.6 uA (ff) in all.

## Level shifter and sampler

- **Sampler stuck near mid-rail.** An input that flipped during evaluation cut one side of the
  StrongARM latch off from the tail, and both outputs sat near 0.6 V for over 3 ns at ss (a run of
  an earlier session whose bench was not recorded). A weak bypass NMOS (0.15/0.5 um, gate at vdd)
  from each side of the input pair to the tail keeps both sides connected.
- **Sampler lost its state while precharging at ff (not reproduced).** In a run of the ff
  converter deck cut at 7.9 us (outside CI, schematic, with the delay cells of the Logic section,
  rshunt 1e11 and the default chgtol), s0 fell from 1 to 0 about 10 ns into the precharge phase,
  at the moment its input o0 fell, and three of 40 samples decoded 2 to 4 transitions off
  (phase_tracking 4). We traced the ff converter deck of the CI run of b690207 again, with
  chgtol 1e-15 and every sampler's inner nodes and outputs saved (outside the repository, same
  figures as that CI run). In 100 sample clocks no sampler output moved while the clock was low.
  Every change came 0.12 to 0.22 ns after a rising clock edge, and phase_tracking read 2. We take
  the earlier loss of state to be the simulator's, from the latch charge that the default chgtol
  let the step control ignore (Benches).
- **Sampler hysteresis of 330 mV.** The sampler bench (schematic, `signoff sim` at tt) finds the
  input that flips the latch by bisection from each held state. It read +165 mV to set q from 0
  and -165 mV to clear it from 1. The NAND SR latch loaded set_b and reset_b unequally, depending
  on its state: the NMOS of the NAND whose output was low had a full channel under its gate,
  while its partner's source floated, so the side that would flip the latch was the slower one. A
  copy without the SR latch resolved 20 mV both ways. The drawn cell showed the same sensitivity
  to its wiring, with a 51 mV offset at tt and 111 mV at ss from a fraction of a fF of
  imbalance, and a 2.19 ns decision at ss (`signoff run signoff/sampler.toml`, extracted).
  Two identical 0.15 um inverters now buffer set_b and reset_b, so both latch nodes see the
  same load whatever the latch holds, and a NOR SR latch takes their outputs. The tail and input
  devices went from 0.3 to 1 um, because at ss both inputs sit near mid-rail, close to the input
  pair's threshold. The schematic now reads 0.06 mV of hysteresis (the bisection's step) at
  every corner and decides in 0.45, 1.20 and 0.29 ns at tt, ss and ff. Extracted, the offset is
  3.5, 8.9 and 3.1 mV and the decision 0.74, 1.81 and 0.46 ns.
- **Sampler offset from clock coupling.** After the resize, the drawn sampler still read 22 mV
  of offset at ss (`signoff run signoff/sampler.toml` on that draft, extracted). set_b coupled about 28 aF more to clk than reset_b, through a clk route on the
  centre line and a Metal3 crossing. Two clk spines, one on each side, and the cross on Metal1
  brought it to 8.9 mV, with set_b at 2.170 fF against reset_b at 2.173 fF.
- **Sampler offset under mismatch.** The project row sampler_offset read 59.6 and -54.2 mV in
  2 of its 20 samples at tt (CI run of 2e1b2d2), with a sigma of 22.3 mV over the 100 samples of
  `make mc`. Runs of the schematic at tt with mismatch left on one group of devices at a time
  (20 samples each, outside the repository) put 47% of the variance in the latch NMOS M3/M4
  (0.5/0.13 um), 32% in the input pair (1/0.13 um) and 18% in the bypass NMOS (0.15/0.5 um), the
  rest under 3% each. The input pair went to 2/0.26 um, the latch NMOS to 1/0.26 um and the
  bypass to 0.3/1 um (the same W/L), four times the area each; the latch PMOS, tail and SR
  latch stayed. This was the first attempt on the row. The schematic's sigma fell to 9.7 mV, and
  the drawn cell (14.0 x 9.65 um, was 8.15 um tall) reads a sigma of 7.0 mV over the 20 samples
  of the row, none over 12.3 mV (whole spec run of 35c7bc2), and 9.9 mV over the 100 of `make
  mc`, from -18.7 to 30.0 mV (doc/mismatch.md, at 4feee66), all extracted. Its decision at ss
  fell from 1.81 to 1.24 ns, because the larger pair draws more current with both inputs near
  its threshold. The cost is load on the level shifters
  (Level shifter too slow under the drawn core's load).
- **Phase delays spread under mismatch (open).** The ring bench prints the delay from each ring
  phase to its level shifter's output and the spread of the five. Without mismatch the spread was
  12 ps on the schematic and 144 ps with the drawn cells at tt (CI run of 2e1b2d2), where p0
  carried the ring's feedback wire, and `make mc` read 72 to 460 ps, mean 232 ps, on a mean
  delay of 940 ps, against about 920 ps between ring transitions at 0.55 V. The shifter's latch
  is built of 0.15 um devices and limited in current, so its delay is slow and follows their
  mismatch. With the drawn core and the buffered shifters (next notes) the spread is 47 ps at tt
  without mismatch (whole spec run of 35c7bc2) and 51 to 314 ps, mean 164 ps, on a mean delay
  of 834 ps in `make mc` at 4feee66 (doc/mismatch.md), against about 950 ps between ring
  transitions at 0.55 V. A static error in the phase spacing moves the decoded phase of single
  samples and leaves the mean count alone, and the decode tolerates one bubble. phase_tracking
  is not yet run under mismatch, so the effect stays unmeasured and the finding stands in the
  pending list.
- **Level shifter current.** Output inverters after the latch cost 0.5 uA per copy (a run of an
  earlier session whose bench was not recorded), so the first cut let the latch nodes drive the
  sampler and the logic load directly. The drawn core's load brought the inverters back (next
  note).
- **Level shifter too slow under the drawn core's load.** The shifter's bench loaded out and outb
  with 4 fF each, and out was a latch node. In the drawn core each output carries 4.7 to 5.3 fF
  of wire (Layout, Shifter outputs loaded three times over the estimate), and the resized
  sampler's input pair and the delay cell add up to about 7 fF more. At 7 fF a scratch run of
  the schematic (outside the repository) read 733, 1326 and 516 ps at tt, ss and ff, over the
  1 ns row at ss. Inverters on the latch nodes (0.4 um PMOS, 0.3 um NMOS) now drive out and outb,
  so the samplers' charge and kickback no longer reach the latch, and the bench carries the
  core's extracted wire, an extracted sampler while it evaluates and the kit delay cell. Out then
  falls through four stages (inb, latch, latchb, out) and rises through two, and the falling edge
  read 1083 ps at ss (`signoff run signoff/level_shifter.toml` on that first buffered draft,
  extracted, 2026-12-26). Runs of
  the extracted netlist with device widths edited (outside the repository) showed inb rising
  210 ps after in fell at ss, because the input inverter's 0.15 um PMOS has only the 0.75 V rail
  as gate drive, and the latch NMOS setting the rising edge. That PMOS went to 0.6 um and MN1 and
  MN2 from 0.3 to 0.45 um, and the cell from 6.0 to 8.65 um tall. The row now takes the slower of
  the two edges: 481, 822 and 335 ps at tt, ss and ff (extracted, CI run of 2478bcc), and 677 ps
  at ss with 1.32 V (review R7, `make crossings` at 35c7bc2). The larger input loads each ring
  phase: core_ring_frequency fell from 96.4 to 88.1 MHz at tt (71.2 to 64.8 at ss, 129.1 to
  119.3 at ff, extracted, CI run of 2478bcc), and the five shifters' delays now lie 34, 52 and
  23 ps apart at tt, ss and ff (`signoff run signoff/core.toml` on the working tree that became
  35c7bc2, extracted). The supply current at tt read 26.96 uA in the whole spec run of 35c7bc2 against
  15.6 uA in the CI run of 2e1b2d2, under the 30 uA row. The drawn wiring, the sampler's larger
  input pair and the output inverters arrived together and were not measured apart. The ring and
  regulator benches also grew slower (Benches).
- **Level shifter slower than its row on the ring's own edges.** The shifter's bench drove in
  with 100 ps edges through 1 kOhm, while the ring's phases rise in 1.5 to 3.5 ns. Driven by the
  drawn ring at 0.55 and 1.1 V on the well, the unchanged shifter read 1287, 1617 and 1101 ps on
  its slower edge at tt, ss and ff, with rise and fall 325 to 592 ps apart at tt (extracted, 1 fF
  on each output). The rising edge is the slow one. At ss and -20 C the latch NMOS gated by the
  phase passes about 20 nA/um at 0.375 V and 1 uA/um at 0.5 V (a DC sweep outside the
  repository), so no pull-down acts before the phase passes 0.55 to 0.6 V, 0.5 to 0.9 ns after
  its 0.375 V crossing. Three attempts, each on the schematic first:
  - Latch NMOS from 0.45 to 0.6 um, the input inverter's PMOS from 0.6 to 0.45 um and the output
    NMOS from 0.3 to 0.15 um, which puts the output inverters' switching point high so that out
    rises early in latchb's slow fall: 1142, 1424 and 979 ps with 1 fF loads, drawn and kept.
  - A vring inverter pair squaring the phase before the latch: 1713 ps at ss, because each 0.75 V
    stage at ss and -20 C takes 400 to 880 ps. It did cut a phase's load to 0.45 um of gate and
    raised the ring from 123 to 152 MHz at tt.
  - out taken as NOR(latchb, inb), to shorten the falling path: 1515 to 1714 ps at ss.
  With the drawn core's wires and the resized sampler the kept cell reads 1202, 1530 and 1031 ps
  (`signoff sim signoff/level_shifter.toml level_shifter_delay` on the tree of d89857d), and the
  row stands in the pending list. The same run reads 2.68 uA per shifter at tt and 0.55 V, where
  the old bench's loads gave 3.27 uA for the old cell, and the extraction adds 200 to 290 ps at
  ss over the schematic, most of it on the latch nodes (1.2 to 1.3 fF each, 0.37 fF between
  them).
- **Sampler offset at the core's own common mode.** The sampler bench held both inputs at vdd/2,
  where the input pair (2/0.26 um) had been made four times larger for matching. It now finds
  out and outb's crossing from an extracted level shifter driven by a 3.5 ns ramp, with the
  core's wires and a second sampler as its load, and bisects the thresholds about that level.
  out crosses outb at 0.96 to 1.16 V at tt over the 20 samples, where the review read 0.92 to
  0.97 V in the old core. At this common mode the latch NMOS carry most of the offset (about 22 mV sigma, against
  10 for the pair and 8 for the latch PMOS, schematic runs with mismatch left on one group at a
  time, outside the repository). The old sizes read 40.1 mV in the worst of 20 samples (sigma
  20.0 mV, 1 fF loads). A 0.5/0.26 um pair alone gives 19 mV sigma, so the pair stops at 1/0.26
  um, and a weak tail (0.3/0.5 um, was 1/0.13 um) lowers the pair's overdrive and its share.
  The row reads 2.8 to 36.5 mV over its 20 samples with the core's loads (sigma 14.8 mV signed,
  5.6 ps as a timing error at worst, decision 0.94 to 1.00 ns, `signoff sim
  signoff/viswell.toml sampler --samples 20` on the tree of d89857d), and the input charge into
  one input fell from 6.25 to 3.52 fC at tt (extracted). Over the 100 samples of `make mc` at
  b1e54a5 the offset reads -37.7 to 54.0 mV (sigma 18.6 mV), one sample over the 50 mV that the
  row holds in its own 20 (doc/mismatch.md), and the miss stands in the pending list. A 2/0.5 um
  latch NMOS gave 15.9 mV sigma against 17.7 on the schematic and is the next attempt.

## Supply current

- **Supply row left out the core's kit cells.** The five kit delay cells in the drawn core ran
  from a port of their own, vddd, that the converter bench fed from a separate source, so the
  supply row (26.96 uA at tt in the whole spec run of 35c7bc2) counted none of their current.
  Four of them drove nothing and only matched the loads on o1 to o4, yet switched at the ring rate,
  about 3.2 uA each at tt. The cells now run from vdd and the core has no vddd port. The dummies
  are a cell of our own, pin_load (Layout), which presents the gate load and switches nothing. The
  sample clock's kit inverter keeps a bench supply of its own, because it stands for the chip's
  clock driver.
- **Counter clock kept on its delay cell.** The counter clock's sg13g2_dlygate4sd3_1 stays, and
  counts in the row at 3.3 uA at tt (split bench), because a 50 ps buffer there decoded one
  sample in 100 a ring cycle high at ff (Logic). The smaller dlygate4sd1_1 has not been tried
  with phase_tracking at ff.

## Logic

- **Wrong first count with a slow ring.** A reset synchroniser on the ring-clock side held the
  counter in reset into the first samples when the ring ran slower than the sample clock, and the
  first valid count read 2555 instead of 5 at 5 MHz (the Icarus logic case at 5 MHz in
  tests/cases/logic). The counter now takes rst_n directly. On release only bit 0 can change, so
  the counter lands on 0 or 1.

- **One sample in 100 a ring cycle off at ff.** The project row phase_tracking read 10 transitions
  at ff (converter bench, schematic, `signoff sim` run here): sample 60 of 100, taken 0.19 ns after
  p0 fell, decoded one ring cycle (10 transitions) high, which fits H + 1 taken after H had already
  moved (the sampler outputs were not recorded in that run), and its count read 143 against 133 and
  the next one 123. The mean count was still within 0.02% of the ring, so the conversion row alone
  would not have shown it. The samplers decide on the level shifter's out against outb, the counter
  clock follows out alone through a 50 ps kit buffer, so at ff the counter clock could fall before
  the samplers' view of p0 did. The five phase loads are now kit delay cells (sg13g2_dlygate4sd3_1,
  about 0.35 ns at tt in the kit's Liberty), so the counter and its hold register move after the
  samplers' view on both edges, as the logic's own Icarus bench already assumed (it delays the
  counter clock 0.15 ns behind the samplers' view). With them phase_tracking reads 1 over 100
  samples at tt (CI run, schematic) and at ss (`signoff sim` while the deck carried rshunt 1e11).
  At ff the run stops in CI; a run cut at 7.9 us showed no ring-cycle error in 40 samples, but a
  sampler fault of its own (Level shifter and sampler).

- **Wrapper broken by the decimator's outputs.** With word and word_valid added to the top, the
  co-simulation build stopped, because Verilator 5.046 makes a missing pin fatal even without
  -Wall. The wrapper now names both outputs and leaves them open.

- **Logic cases cut short.** In the Icarus case runner, `grep | head -5` under pipefail ended the
  script with status 141 at the first case with more than five errors, so the later cases never
  ran and the run still failed for the wrong reason. The runner now prints the first errors with
  `grep -m 5`.

- **Flow near its CPU line.** The first complete flow of the logic took about 254 CPU-seconds
  against the 5 minutes of the flow bench, most of it pin access and detailed routing
  (`flow/run.sh` on the working tree before 32c81a7, whose logs are not kept). One site
  of padding either side of every cell brought it to 176 (157 user and 19 system, two threads).
  At a placement density of 0.6 one routing violation outlived ten detailed-route passes, so the
  flow places at 0.5 in a core at 40% utilisation.

## Model

The runs below are `signoff sim signoff/viswell.toml model` on the working tree before the commit
that adds the model, with the extracted core. Their logs are not kept.

- **Table frequencies a few tenths of a percent off.** The first table took each window's
  frequency from its first and last transition. A ring's rising and falling transitions are not
  evenly spaced (740 and 1150 ps apart at 0.55 V and tt), so a window holding an odd number of
  them read up to 0.5% off. The steps between table points ranged from 3.4 to 6.0 MHz, and the
  cubic through them bent the slope of the word between 47 and 77 codes/mV at tt. The frequency is
  now taken over whole ring periods, from one transition to the same transition ten later, and
  the steps run smoothly from 5.4 to 4.0 MHz.
- **Sampler kickback in the short table windows.** With the samplers clocked, each 45 ns window
  held one clock edge or none, and the kick moved its frequency. The table is now taken with the
  clock held, and a last window with the clock running gives the ring time that each sample clock
  costs (38, 72 and 21 ps at tt, ss and ff). The model subtracts it from each sample.
- **Counter clock edges lost in Verilator.** The model first scheduled each sample's ring-clock
  edges with intra-assignment delays. Verilator 5.046 kept only the last pending one, so the
  counter saw almost no edges and the logic bench read counts of 6 where the model had 106. The
  edges now wait in a queue that one process plays out. Icarus gives the same output as Verilator
  on the model testbench.
- **Noise law misfit at ss.** The regulator's noise on vring peaks near 180 kHz and falls off
  above 500 kHz at ss, and a white-plus-flicker fit up to 1 MHz missed it by a factor of four,
  which the bench refused. The sinc2 filter takes about 60 dB off noise at 100 kHz, so the fit now
  stops there.
- **Inner nets lost under a layout fault.** Under a planted layout fault signoff keeps only the
  net names labelled in the top cell of the extraction, and the model bench could not find the
  ring's phases. The core now labels p0 to p4 on its phase wires. The first model fault, the vring
  rail drawn over the well tap, was refused by the extraction as a short between two ports; the
  fault now leaves out the via from the ring's well strap to the core's well port.
- **Model fault unread at ss.** In the CI run of 45e35ab the planted fault with the missing via
  left the ring's n-well with no DC path, and at -20 C the table deck's operating point failed
  ("timestep too small" at clk_in). The gain row then had no figure at ss, so signoff did not
  count the fault as caught, although the gain read 0.08 codes/mV at tt and ff. The model's
  decks now carry rshunt=1e12. With it the fault reads 0.24, 0.16 and 0.16 codes/mV at tt, ss
  and ff, and the good core's gain moved from 49.28, 42.48 and 57.12 to 49.36, 42.56 and 57.28
  codes/mV (`signoff sim signoff/viswell.toml model` at the three corners on both trees).
- **Logic fault read as no figure.** Under the planted logic fault the logic bench echoed its
  first mismatches, which began with ERROR, and signoff voided the run instead of reading its
  9250 failures. The testbench now calls them mismatches and keeps them in its own log.

## Benches

- **Transfer bench stopped in the well diode.** With the tile floorplan and the resized cells the
  tt transfer deck stopped with "timestep too small" at 2.935 us in the well junction, and a rerun
  of the same deck stopped at the same point (the whole spec run on the tree of 7e941c8 and a
  rerun of its deck outside the repository). The same deck with only the step capped at 100 ps,
  as the converter bench has been since b45594a, ran through, and the transfer bench now has the
  cap.
- **Model bench ended before the ring's last transition.** At ss with 1.1 V on the well the
  model bench stopped with "the ring stopped before the last sample edge": the agreement run
  ended 2 ns after its last sample edge, and a rising transition of the slower ring came 2.4 ns
  after the one before (whole spec run on the tree of 7e941c8). The run now goes on 30 ns past
  the last sample edge, a whole period of the slowest ring.
- **Ten intervals skipped a period at ff.** The ring bench's first version of the ten intervals
  took each shifter output's crossing after the previous output's. At ff a shifter's output rises
  more than one ring interval after it falls, so the outputs change order, and one interval read
  7.5 ns and another 2 ps. Each crossing is now taken after its own ring phase's. Intervals that
  end on a falling output can then be slightly negative at ff (about -25 to +9 ps), because the
  falls overtake the rises (`signoff sim signoff/viswell.toml ring --corner ff` on a branch after
  ed73bb3).
- **Sampler bench lost its loop vectors.** Vectors made after the first `tran` belong to that
  run's plot and are gone at the next, so the bisection stopped with "&middle: no such
  variable". They are made before the first run, in the const plot. `meas ... find
  v(out,outb)` is rejected, so the difference is a `let` vector.
- **CPU time.** The core (about 190 PSP devices) took 100 to 130 CPU-seconds per simulated
  microsecond with gear integration at reltol 1e-4, which puts the converter bench near 30
  minutes. Each time point needs 6 to 7 Newton iterations whatever the tolerances, so the cost
  is the device evaluation. The ring, converter and transfer benches run gear at reltol 1e-3
  (about 35 CPU-seconds per microsecond at the default chgtol), the sample clocks start at 3 us,
  and the transfer bench starts from a settled operating point. With chgtol 1e-15 the core costs
  76 CPU-seconds per microsecond at tt and 115 at ff (CI run of b690207), which puts the
  converter bench over its line at every corner (README, CPU time).
- **Converter bench over its CPU line.** With chgtol 1e-15 the converter bench took 1044, 925
  and 1588 CPU-seconds at tt, ss and ff in the CI run of b690207, against a line of 900. Three
  attempts on the ff deck of that run, each run alone with ngspice outside signoff beside other
  jobs on this machine:
  1. reltol 2e-3 in place of 1e-3 cut the cost per microsecond by about 30%, but the run stopped
     with "timestep too small" at 5.416 us in the well diode.
  2. Trapezoidal integration in place of gear took 973 CPU-seconds, 39% less, with every
     converter figure within 0.6% of the gear run (ring 133.4 against 134.1 MHz) and
     phase_tracking 2. Still over the line at ff, and not yet shown over a whole run, so the
     benches keep gear.
  3. The KLU solver had used 1630 CPU-seconds before the run was stopped by hand, more than the
     default solver for the whole run.
  The 100 sample clocks alone are 10 us of simulation, over 1,100 CPU-seconds at ff, so the line
  is out of reach for this deck at this accuracy. cpu_converter stays in the pending list.
  Trapezoidal integration was later run over whole runs and the bench uses it: its ff run took
  1082 CPU-seconds in the whole spec run of 35c7bc2, still over the line.
- **Transfer bench over its CPU line.** It took 642 CPU-seconds at tt in the CI run of b690207,
  against a line of 600. The bench holds each of its three input levels for 20 sample clocks, so
  only its start and its integration could change. Three attempts:
  1. Sample clocks from 0.5 us instead of 1 us: 602 CPU-seconds in the CI run of 2e1b2d2, but
     777 in the CI run of 191668b, so the figure moves by a fifth with the machine's load.
  2. Sample clocks from 0.25 us: 723 against 756 CPU-seconds for the 0.5 us deck, the two run
     side by side outside signoff with other jobs on the machine, 4% less.
  3. Trapezoidal integration: 456 CPU-seconds in that same batch, with a count ratio of 0.7009
     against 0.7011 with gear and every mean count within 0.1.
  The transfer and converter benches now run trapezoidal integration (Trapezoidal integration
  failed at the default chgtol). The transfer bench then took 503 CPU-seconds at tt in the whole
  spec run of 35c7bc2, under its line.
- **Logic co-simulation tripled the CPU time.** With any XSPICE device in the deck ngspice forces
  trtol to 1, and a 1.5 us run of the converter went from 9,100 to 31,200 time points. The
  converter and transfer decks restore it with `set xtrtol=7`, which brought that run from 148
  to 54 CPU-seconds.
- **Simulator stops at latch regeneration.** ngspice stopped with "timestep too small" in 4 of
  the 20 mismatch runs of the ring bench (samples 7, 12, 13 and 14, at 2.424, 0.670, 0.803 and
  0.570 us) and in the ss and ff converter runs (11.85 and 3.78 us). An earlier version of this
  note called the stops random. They are not: a rerun of the same deck stops at the same time
  point, so each stopping deck is a fixed test case. They are not kept in the repository; each
  is made again by `signoff sim signoff/viswell.toml` on main at 393c2c7 (ring bench at tt,
  mismatch samples 7, 12, 13 and 14; converter bench at ss and at ff).
  - *What happens.* A diagnostic copy of the kit's PSP 103.6, compiled with OpenVAF outside the
    repository, printed every device whose terminal voltages passed 3 V during a Newton
    iteration. It reproduced the stop of sample 14 at 570.212 ns. The last accepted point lay
    0.13 ns after the samplers' clock rose, where sampler 4's set_b and reset_b had begun to
    split, and the next step tried was 74 ps. In the first iteration of that step the clock node
    went to 11 V and sampler 4's nodes to 10 kV; four iterations later PSP returned NaN. Every
    retry at a smaller step started from that NaN iterate, as ngspice restarts OSDI devices from
    the failed iterate. Sample 13 showed the same in level shifter 2 at 802.96 ns, while its
    cross-coupled pair flipped, with a 200 ps step. The message names the well node or the well
    diode only because they are the first entries ngspice checks, and every entry is NaN by then.
    A clean run also has iterates beyond 3 V, at about 1,000 time points in 3 us, and they
    recover.
  - *Cause.* The latch nodes of the samplers and level shifters swing a few femtocoulombs, below
    ngspice's default chgtol of 10 fC, which floors the charge tolerance of the step control. The
    step control therefore did not follow the latches, and a step could span many regeneration
    time constants at the moment the regeneration starts. There the Jacobian of the regenerative
    mode (C/h - gm) passes through zero, the Newton update is unbounded, and PSP has no voltage
    limiting to stop it.
  - *Fix.* `chgtol=1e-15` for every simulation, in `[spice] options` of the configuration. It
    also sets the accuracy of the main figure: the tt ring bench (3 us version) read 117.76 MHz
    at 0.55 V with the default, 118.47 MHz at 3e-15 and 118.48 MHz at 1e-15, so the default
    carried 0.6% of integration error. The benches' abstol values of 1e-14 and 1e-15, left from
    a withdrawn diagnosis, are gone; the leakage bench keeps its own for the current it reads.
  - *Attempts*, each on the kept decks and then on whole runs:
    1. chgtol 3e-15 (1.4 times the CPU time of the default). The four mismatch decks and the ss
       and ff converter decks ran through. A ring run with 20 samples at each of tt, ss and ff
       (60 decks, outside CI) still stopped in 4: ss sample 9 at 1.070 us (samplers, 0.26 ns
       after the clock rose), ff sample 3 at 0.998 us (level shifter 3 flipping), ff sample 10
       at 0.039 us and ff sample 15 at 1.013 us.
    2. chgtol 1e-15 (1.8 times the CPU time of the default). All eight stopping ring decks ran
       through, and so did the whole CI run of commit b690207: 33 simulations, every transistor
       row met at tt, ss and ff and in all 20 mismatch samples.
    3. With the drawn cells extracted (CI run of 2e1b2d2), the regulator deck stopped at ff at
       0.2196 us of its loop-gain run at 1.1 V input ("trouble with node xbias.vbp", which is only
       the first entry checked), and a rerun stopped at the same point. A copy that ran only that
       loop-gain run with every node saved stopped at 0.8346 us. Its last accepted points were
       steps of 200 ps, the deck's tstep, across a flip of level shifter 3, so the step control
       again did not follow a latch, here the extracted shifter's. On the whole deck chgtol
       1e-16 ran through (268 CPU-seconds), and so did a maximum step of 100 ps (143) or 50 ps
       (189). The regulator bench now caps its step at 100 ps. The other benches keep 200 ps and
       finished in that run; the same can happen in them, and a cap there has not been measured.
  - *Cost.* The ring bench now measures two periods in 75 ns windows instead of ten in 250 ns,
    and the leakage bench five periods in 140 ns windows instead of ten in 250 ns. The converter
    and transfer decks are unchanged.
  - *Not changed.* The inner nodes of bias and ldo got their estimated wiring (1 to 2 fF each in
    their schematics, which no LVS reads). The two series NMOS of each NAND in the sampler's SR
    latch leave a node that only junctions hold while q is high and set_b low, as in any static
    NAND. No wild iterate started there, so it stays. The drawn cells get their wiring from
    extraction, so the ring, level shifter and sampler schematics carry no wire capacitors.
  - *Earlier readings.* The previous version of this note tried abstol 1e-12, rshunt, cshunt,
    pivrel, the KLU solver, a shorter maximum step, itl4, backward Euler and chgtol 1e-15, and
    read a bench of one sampler that stopped on the vdd source's current check as numerical
    noise in the model current. The diagnostic run above supersedes that reading: the current
    check fails because every entry is NaN.
- **Regulator bench stalled at ff.** With the level shifter outputs left unloaded, their edges
  shrank the time step at ff until gear stopped at the bias cell's vbp, whatever the tolerances.
  Each output now carries its wire and the gates it drives in the core (5 fF on out, 3 fF on
  outb; since the shifters' outputs were buffered, 12.5 and 11 fF from the core's extraction),
  and the bench converges. The eight injected tones are plain series sources, because one
  behavioural source that held the whole sum and switched it off made matters worse, and the
  vref step is a second run with the tones at zero.
- **Ring and regulator benches slower with the buffered shifters.** After the level shifters'
  outputs were buffered (Level shifter and sampler), the ring bench took 95, 92 and 145
  CPU-seconds at tt, ss and ff and the regulator bench 262, 190 and 324 (whole spec run of
  35c7bc2), against 63, 63 and 108 and 115, 108 and 145 in the CI run of 2e1b2d2. Each shifter
  has four more devices and two more switching nodes; where the extra time goes was not traced.
  Attempts on the ff decks of that run, outside signoff with other runs on the machine:
  1. The regulator deck without the shifters' output loads took 263 CPU-seconds, with the same
     margin, so the loads are not the cost.
  2. Trapezoidal integration: the regulator deck took 200 CPU-seconds with a margin of 65.12
     against 65.23 degrees, still over its line of 180, and the ring deck took 71 against its
     line of 120. The same ring deck at reltol 1e-4 with trapezoidal integration read 140.13 MHz
     at 0.55 V, where gear at 1e-3 read 140.48 (0.25% fast) and trapezoidal integration at 1e-3
     read 139.44 (0.5% slow), so the ring bench kept gear, the more accurate of the two here.
  3. Side by side on the ff decks (with the ring's 100 ps cap, four runs beside the three
     converter runs of a CI run): the ring deck with trapezoidal integration at reltol 5e-4 took
     110 CPU-seconds against 127 with gear and read 140.04 MHz at 0.55 V, within 0.1% of the
     reltol 1e-4 reference, against 140.25 with gear. The regulator deck with trapezoidal
     integration and shorter settling (the tones 0.5 us before the DFT window instead of 1 us,
     the step 0.6 us into its run instead of 0.8 us, read 0.6 to 0.8 us after it) took 163
     against 325 and read a margin of 65.12 against 65.23 degrees, an overshoot of 3.50 against
     3.43% and a ripple of 1.11 against 1.10 mV. Both benches now run so. In `signoff sim
     signoff/viswell.toml ring regulator --corner tt,ss,ff --samples 20` on the tree that became
     the next commit (five runs side by side), every ring deck finished at tt, ss and ff and in
     20 mismatch samples at each, and the regulator at every corner. The ring took 91, 88 and
     116 CPU-seconds at tt, ss and ff and 88 to 99 in the tt samples, and the regulator 148, 125
     and 159, against lines of 120 and 180.
  In the CI run of d1a6e67 the ring took 87, 87 and 119 CPU-seconds and the regulator 159, 129
  and 181, one second over its line at ff. cpu_ring (one second under) and cpu_regulator stay in
  the pending list.
- **Ring bench stopped across a shifter flip.** In the whole spec run of 35c7bc2, mismatch sample
  10 of the ring bench at tt stopped with "timestep too small" at 397.48 ns, naming the well
  diode (the kit's ddnwpsub that stands for the well's junction to the substrate), and the 52
  other runs finished. The same deck run alone stopped at the same time point. Every node saved
  to the stop showed the last four steps at about 200 ps while level shifter 0 flipped:
  its inb fell from 0.73 to 0.11 V, latchb from 1.18 to 0.73 V, and latch undershot to -79 mV,
  and the next step failed. The same deck with its step capped at 100 ps, the regulator bench's
  cap, ran to the end with a span ratio of 0.696; on the nominal tt deck the cap cost 94.6
  against 92.9 CPU-seconds and moved the ring from 105.77 to 105.87 MHz at 0.55 V. The ring
  bench now caps its step at 100 ps. A run of that deck with a shorter window (tran to 398 ns
  from 390 ns, whose default step limit is 160 ps) also passed the point, which fits a step that
  is too long for the flip rather than a fault in the well diode. With the cap, `make mc` at
  4feee66 finished all 100 of its ring samples. In `make crossings` at 35c7bc2 the start-up
  bench's ff run then stopped the same way at 5.343 us, naming the same diode, while shifter 3
  flipped (its inb fell from 0.72 to 0.03 V over steps of 106, 157 and 150 ps and its latch
  undershot to -59 mV, nodes saved on a rerun of that deck that stopped at the same point). With
  the 100 ps cap that deck ran to the end (827 CPU-seconds), and the start-up bench caps its step
  too (commit 62d503d); its seven crossing and corner runs were made again with it.
- **Trapezoidal integration failed at the default chgtol.** At reltol 1e-3 the default
  trapezoidal method stopped with "timestep too small" at the first sampler evaluation, and in
  the regulator bench where the injected tones switch off. With chgtol 1e-15 (Simulator stops at
  latch regeneration) the converter's ff deck ran through on trapezoidal integration (attempt 2
  on the converter's CPU line), and so did the transfer deck, so both benches use it now. Side
  by side outside signoff, on the working tree that became 27ea6c8 before its sampler was
  resized, the converter's tt deck took 1576 CPU-seconds with gear (312,209 time points) and 940
  with trapezoidal integration (166,364). The ring read 96.948 against 96.845 MHz, the mean count
  96.96 against 96.84, and phase_tracking 1 in both. The transfer deck gave a count ratio of
  0.7011 with gear and 0.7009 with trapezoidal integration. The ring and regulator benches took
  it up later (Ring and regulator benches slower with the buffered shifters); the others keep
  gear.
- **Input current read high.** With 200 ps steps the mean well current read 1.4 nA at tt and
  85 C, and tightening reltol to 1e-5 alone still gave 0.6 nA. Runs with 20 ps steps read
  20 to 40 pA with either sign, so the error is the integration of the well's kickback charge.
  The leakage bench holds the step to 20 ps over three input points.
- **Converter stopped at tt with the pin_load core.** In the whole spec run of the tree that
  became 08aed73, the tt converter deck stopped with "timestep too small" at 11.7797 us, ngspice
  naming the well diode, after 89,098 time points of about 130 ps on average, and a rerun of the
  same deck stopped at the same point. This is the stop that the ring, regulator and start-up
  benches had met across level shifter flips, and the converter was the last transient bench
  without their 100 ps cap. With only the cap added, the same deck ran to its end in 816
  CPU-seconds against about 670 for the stopped run scaled to full length, and read 29.77 uA,
  phase_tracking 1 and a count error of 0.004%. The transfer bench, which has no cap, finished
  in that run. The cap also moved the ff figures, which the longer steps had blurred: in the CI
  run of e0b964e the ff converter read 52.50 uA, 1.12 mV of ripple and phase_tracking 1, against
  53.32 uA, 1.40 mV and 2 without the cap, and its supply now agrees with the split bench's
  52.45 uA.
- **Mismatch summary without the converter's figures.** The first `make mc` with converter
  samples reported all five as "figures missing from the log", because benches/mc.py read only
  ngspice's run.log and the converter's phase_tracking comes from its post script's post.log.
  It now reads both, and its test writes the converter's figures the same way.
- **make sim failed on a fresh clone.** The target built the netlists and the co-simulation
  library but not the layouts that the converter bench simulates since the core was drawn, so
  every row ended with "there is no file build/layout/core.gds". The target now builds the
  layouts too, and every target says how long its run takes. tests/test_make.py dry-runs each
  command of the README in a copy of the sources without build/ and fails when a simulation comes
  before the build of a file that the configurations or decks read, or without a word on its
  time. On the Makefile of f840ce7 it fails make sim on the layouts and seven more commands on
  the time.
- **Well junction smaller than the drawn well.** The decks sized the well's junction stand-in
  at 12 x 3 um, the plan's estimate. The ring's n-well is drawn 14.2 x 2.71 um (layout/ring.tcl),
  and every deck now uses that.

## Layout

- **One column of tiles slowed the ring.** With the five tiles (shifter, load cell and sampler
  side by side) stacked in one column beside the turned ring, every phase wire fans out from the
  ring's 2 um tap pitch to the 12 um tile pitch, and equal lengths made each about 30 um. With
  the vertical legs 0.6 um apart neighbouring phases coupled by 1.4 to 2.0 fF, and core_ring
  read 59.5 MHz at tt; on Metal5 2 um apart it read 69.7 MHz at tt and 50.3 at ss against the
  60 MHz row, with 4.4 to 5.3 fF on each phase net (`signoff sim signoff/core.toml core_ring` on
  drafts after ed73bb3, extracted). Three tiles right of the ring and two mirrored on its left let no wire
  fan out over more than one tile. The core reads 86.1, 63.1 and 117.2 MHz at tt, ss and ff,
  2.6 to 2.7 fF on p1 to p4 and 3.5 fF on p0, where the old floorplan gave 88.1, 64.8 and 119.3
  MHz and 2.3 to 3.2 fF. Each output net carries 2.7 to 3.3 fF against 5.1 to 6.2 (same bench on
  the tree of d89857d, extracted, net totals of the extraction).
- **Input current ten times higher with the tile floorplan.** input_current read 0.82, 0.59 and
  1.01 nA at tt, ss and ff at 85 C (whole spec run on the tree of 7e941c8, extracted core), against 0.072, 0.050
  and 0.099 nA before, and the current flowed out of the well. The same bench with the new
  shifter alone read 0.068 nA at tt and with the new sampler alone 0.056 nA. The well's port ran
  on Metal3 down across the Metal4 clock strap under the column, 34 aF of coupling. The bench
  averages the input current over five whole ring periods, which are no whole number of clock
  periods, so one clock edge's charge (34 aF times 1.2 V) over about 50 ns read as 0.8 nA.
  Removing the phases' coupling to the well changed nothing. The port now leaves over the ring's
  upper end, clear of the clock, and the bench reads 0.044 nA at tt (`signoff sim
  signoff/viswell.toml leakage --corner tt` on the tree of b1e54a5, extracted core).
- **Folded ring too slow for the core.** The ring's p4 to p0 feedback wire gives p0 1.77 fF in
  the ring's own extraction against 0.95 fF on the others. A ring with its stages in the order 0,
  4, 1, 3, 2 and every link on its own Metal3 track brought the phases to 1.48 to 1.84 fF and
  the spread of the rising intervals at the shifters' outputs from 132 to 83 ps at tt, but it
  raised the mean by 0.5 fF and cut ring_frequency to 63.2 MHz at ss, and core_ring to 60.7 MHz at
  ss with the old floorplan (`signoff run signoff/ring.toml` and `signoff sim signoff/core.toml
  core_ring` on a branch after ed73bb3, extracted). With the tile floorplan's own 2% it would miss the 60
  MHz row at ss. A first draft on Metal2 tracks 0.45 um apart coupled each stage's input to its
  output and read 58.7 MHz at ss on the ring alone. The linear ring stays, and p0 keeps its 0.8 fF
  of extra wire (pending, phase_spread).
- **Own rule tests blind to four mutations.** tests/test_rules.py still passed with the Metal2 to
  Metal5 width threshold cut from 0.39 to 0.3 um, with wrong layer numbers for Metal3 to Metal5,
  with the 0.6 um space beside lines past 10 um cut to 0.4 um on Metal2 to 5, and with p+ inside
  an n-well counted as a substrate tie, because the tests took their layer numbers from rules.py
  itself and had no case at the thresholds. They now draw on the kit's layer map, check which
  rule fails, and have a failing and a passing case for each rule group. Each mutation, applied to
  a copy of rules.py, fails 1 to 12 of the 67 cases; rules.py itself was right.

- **Ring at 55 MHz after drawing.** A first floorplan ran every phase on its own Metal2 track
  along the whole row, which put 2.3 fF of coupling between consecutive phases, and these switch
  in opposite directions. The extracted ring ran at about 55 MHz at tt, so the ring_cell bench
  found no second edge (`signoff run signoff/ring.toml` on that draft, whose log is not kept). Short Metal1 links from stage to stage, with only the p4 to p0 feedback
  on Metal2, give 92.4 MHz extracted against 97.6 MHz schematic (`signoff run
  signoff/ring.toml`). The feedback still gives p0 0.8 fF more than p1 to p4.
- **Kit device generators with their default contacts.** Gate contacts at both ends and Via1 on
  every terminal broke M1.b, M2.b, V1.b and the Metal1 and Metal2 minimum areas in the sampler.
  The devices are now generated without contacts or vias, and the script draws them.
- **Sampler slow after drawing.** A first sampler layout ran every net on Metal3 tracks with
  Metal4 spines and put 9.6 fF of wiring on each latch node, and its extracted decision took
  0.90 ns at tt and 1.55 ns at ss (`signoff run signoff/sampler.toml` on that draft, with the
  bench of that time, whose logs are not kept). Shared gate columns and short Metal2 cross links cut the
  wiring to 2.2 fF.
- **Shifter outputs loaded three times over the estimate.** The drawn core puts the five shifters
  in one 14 um row under the ring's taps and the five samplers 15 um apart above them, so each
  out and outb pair is folded to an equal 59 um. Extracted, these wires carry 4.7 to 5.3 fF
  each, against the 2 fF (out) and 1 fF (outb) that core.spice had estimated, and about 1.8 fF
  of that is between out and outb. The phase wires came out at 0.70 to 0.80 fF against 1.5, the
  well at 0.46 against 3 and clk at 6.5 against 8 (`signoff run signoff/core.toml`, net totals
  less the cells' own). With the drawn core the ring runs faster than with the estimates (114.7
  against 108.6 MHz at 0.55 V and tt in a ring bench run while the core was being drawn, whose
  log is not kept). On the tree of 27ea6c8 the row core_ring_frequency read 96.4, 71.2 and
  129.1 MHz at mid-scale at tt, ss and ff, with the five shifters' delays 62, 98 and 52 ps apart
  (`signoff run signoff/core.toml`, extracted). The shifters' own bench still loaded each output
  with 4 fF, so the shifter was resized (Level shifter and sampler, Level shifter too slow under
  the drawn core's load).
- **Phase load dummy sized for the wrong charge.** A first pin_load with the A pin's own pair
  (0.42/0.13 um) drew 0.59 of the delay cell's input charge, because the A pin also charges the
  cell's first inner node through gate-drain overlap and 0.38 fF of kit wiring. Doubled to 0.84 um
  it matched the whole charge (0.99 to 1.03), but in the level shifter's bench with the extracted
  shifter, sampler and wire it added 4.0 to 9.3 ps to the shifter's delay against the delay cell,
  and the 0.42 um pair took 1.0 to 2.0 ps off (scratch runs outside the project). The inner node
  moves after the input passes mid-swing, so the delay follows the charge up to mid-swing. The
  cell's row now compares that charge, and a 0.5 um pair reads 0.94 to 0.99 of the delay cell's at
  tt, ss and ff (`signoff run signoff/pin_load.toml`).
- **pin_load's substrate tap against its NMOS.** With the 0.84 um pair the NMOS had to clear the
  p+ tap by 0.33 um (pSD.j), and moving it up broke the Metal1 space to the in pad. The tap sits
  0.07 um lower than the kit cells' own.
- **Magic's box left in a generated device cell.** In batch mode, after the device cells are
  made, Magic kept its box in the last one, and getcell placed nothing. The scripts load the
  top cell and reset the box before placing.
