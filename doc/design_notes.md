# Design notes

Each failure met while building the first cut, with its cause and its fix. Every simulated figure
is from the schematic; none is from the model or an extracted layout. Where a note does not name its run,
the figure was printed by `signoff sim signoff/viswell.toml BENCH --corner CORNER` of the bench
the note names, in an earlier session of this issue whose logs are not kept.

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
- **Sampler lost its state while precharging at ff (open).** In a run of the ff converter deck cut
  at 7.9 us (outside CI, schematic, with the delay cells of the Logic section and rshunt 1e11), s0
  fell from 1 to 0 about 10 ns into the precharge phase, at the moment its input o0 fell, and three
  of 40 samples decoded 2 to 4 transitions off (phase_tracking 4). The SR latch should hold while
  set_b and reset_b are precharged. The latch's inner nodes were not recorded in that run, so the
  path is not traced yet; the ff converter run stops in CI anyway, and phase_tracking stays
  pending.
- **Level shifter current.** Output inverters after the latch cost 0.5 uA per copy (a run of an
  earlier session whose bench was not recorded). The latch nodes now drive the sampler and the
  logic load directly.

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

## Benches

- **CPU time.** The core (about 190 PSP devices) took 100 to 130 CPU-seconds per simulated
  microsecond with gear integration at reltol 1e-4, which puts the converter bench near 30
  minutes. Each time point needs 6 to 7 Newton iterations whatever the tolerances, so the cost
  is the device evaluation. The ring, converter and transfer benches run gear at reltol 1e-3
  (about 35 CPU-seconds per microsecond), the sample clocks start at 3 us, and the transfer bench
  starts from a settled operating point.
- **Logic co-simulation tripled the CPU time.** With any XSPICE device in the deck ngspice forces
  trtol to 1, and a 1.5 us run of the converter went from 9,100 to 31,200 time points. The
  converter and transfer decks restore it with `set xtrtol=7`, which brought that run from 148
  to 54 CPU-seconds.
- **Random simulator stops (open).** ngspice stops with "timestep too small" in about one run in
  five of the ring bench: in two CI runs of this issue, first the ff run and 4 of the 20 mismatch
  runs at tt, then, with the delay cells of the Logic section, 4 other mismatch runs and not the ff run. The
  converter bench stopped the same way at ff, 2.5 us into the run, and in the last CI run at ss
  (11.9 us) and ff (3.8 us). The message names the well node or one of the well diode's junctions,
  but these are only the first free node and the first junction diodes that ngspice checks. Most
  stops fall 60 to 130 ps after a sample clock edge, and once a Newton iteration fails, ngspice's
  OSDI interface starts the next try from the failed iterate (read in its source); in the two stops
  read, that iterate had turned to NaN, so every smaller step failed too. Sets of the 23 ring decks
  of one CI run, rerun here with one change each (copies outside the repository, not committed),
  stopped as follows: the well diode removed 4, the end dummies removed 3, the sample clock held 2,
  all three removed together 0; abstol 1e-12 4, rshunt 1e11 5, cshunt 1e-18 2, pivrel 0.1 3, the
  KLU solver 7, a 100 ps maximum step 3 or more. chgtol 1e-15 (11 runs) and backward Euler (maxord
  1: one ring run to 1 us, one converter run to 4.5 us) did not stop, at 2.5 and 3.4 times the CPU
  time, over the lines set for the benches. Stress runs of the ring bench with a 50 MHz sample
  clock (8 decks each) narrow it to the StrongARM latch: 2 of 8 stopped as built, 0 of 8 with the
  five samplers replaced by 2 fF loads, 4 of 8 without the bypass NMOS and 5 of 8 without the SR
  latch. A bench of one sampler with its clock inverter at ff, its input toggling every 31 to 42.5
  ns (24 periods, outside the repository, 14 CPU-seconds a run), stops the same way in 6 of 24
  runs, each time on the check of the vdd source's branch current. Tighter tolerance made it worse
  (reltol 1e-4: 14 of 24); backward Euler gave 2, itl4 200 gave 1, the bypass gates driven from a
  tie-off PMOS instead of vdd gave 3, and a copy of the model with GIDL switched off gave 7. That
  points to a current that the model returns with more numerical noise than the convergence check
  allows, not to a step-size problem, but the cause inside the latch is not found. rshunt 1e11 let
  the ff converter run complete once, before the counter clock got its delay cells, and with them
  it stopped again at 8.0 us, so the deck does not carry it. Every row whose run stops stays
  pending with the figures of the corners that ran. An earlier note here blamed the well diode's
  inner node for a cold stop at ss and set abstol to 1e-14 for it; at abstol 1e-12 the ss run of
  the set above stopped too, as other runs stop at 1e-14, so that stop reads as the same effect,
  and the note is withdrawn.
- **Regulator bench stalled at ff.** With the level shifter outputs left unloaded, their edges
  shrank the time step at ff until gear stopped at the bias cell's vbp, whatever the tolerances.
  Each output now carries its wire and the gates it drives in the core (5 fF on out, 3 fF on
  outb), and the bench converges. The eight injected tones are plain series sources, because one
  behavioural source that held the whole sum and switched it off made matters worse, and the
  vref step is a second run with the tones at zero.
- **Trapezoidal integration fails.** At reltol 1e-3 the default trapezoidal method stopped with
  "timestep too small" at the first sampler evaluation, and in the regulator bench where the
  injected tones switch off. Every bench uses gear.
- **Input current read high.** With 200 ps steps the mean well current read 1.4 nA at tt and
  85 C, and tightening reltol to 1e-5 alone still gave 0.6 nA. Runs with 20 ps steps read
  20 to 40 pA with either sign, so the error is the integration of the well's kickback charge.
  The leakage bench holds the step to 20 ps over three input points.
