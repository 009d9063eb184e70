Design review
=============

The plan was read against the specification before any design work, and the findings below are
the faults that were shown with a failing case. A second reading of the plan added the cases
S1 and S2. The failing cases are the plan's figures, worked out by reading it, not simulated
here. A review of the first cut added D1 and D2, each with a run of its own, the sampler bench
found D3 and the drawn core D4. Each row names the run that now covers the case.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A rail-dominant regulator with 2 pF on vring crosses near 33 to 40 MHz with 12 to 16
       degrees of margin.
     - serious
     - The pass gate is the dominant pole: a 0.73 pF cap_cmim Miller capacitor with a 19.7 kOhm
       rhigh nulling resistor, 2.4 pF on vring. Crossover is 1.2 to 3.4 MHz (``regulator``
       bench, schematic, CI run).
     - ``regulator`` bench at every corner, row regulator_phase_margin.
   * - R2
     - A loop broken at the OTA output, with the ring held at its DC point, reads 55 to 84
       degrees for a loop that has 14 to 25.
     - serious
     - The loop is broken at the OTA's feedback gate (the ``fb`` port of ``ldo``) with eight
       2 mV tones on odd harmonics of 0.5 MHz, and the loop gain is taken by a DFT over one
       2 us period while the ring and level shifters run. The overshoot after a 10 mV vref step
       is printed beside it.
     - ``regulator`` bench, at 0.55 and 1.1 V input, the worse margin as the figure.
   * - R3
     - End dummies tied to vdd forward-bias their p+ against the input well and draw about
       0.6 uA at 85 C.
     - serious if built so
     - The two end dummies have gate, source, drain and body on ``well``.
     - ``leakage`` bench at 85 C at every corner, row input_current, on the extracted ring.
   * - R4
     - Ten single-threaded runs at 15 minutes each do not fit a 30-minute CI run.
     - serious for the CI aim
     - The transfer bench starts from a settled operating point with its sample clocks at
       0.25 us, the converter's sample clocks start at 3 us, and both run trapezoidal
       integration. The buffered level shifters of D4 doubled the ring and regulator benches,
       which now run trapezoidal integration too, and the regulator bench settles for 0.5 us
       instead of 1 us. In the CI run of e0b964e every bench met its line (converter 698, 626
       and 889 CPU-seconds against 900, ring 77 at ff against 120, regulator 164 at ff against
       180) and the whole run took 30.6 minutes against 30. The converter at ff and the
       regulator met their lines by less than a run's load moves them (the regulator took 200
       at ff in a more loaded run), so they stay on the pending list with the whole run's time
       (cpu_converter, cpu_regulator, ci_time).
     - CPU time of every bench at every corner in the README, from the CI run of e0b964e.
   * - R5
     - The square-root law leaves about 7.5% of full scale after two-point trim against the 4%
       of the INL stretch row.
     - serious for a stretch row
     - The row was expected to stay unmet until the digital correction lands. The drawn ring's
       curve is straighter than the plan's: after trim at 0.6 and 1.05 V the model fitted from
       the extracted core leaves 3.01, 2.75 and 3.22% of full scale at tt, ss and ff.
     - ``model`` bench, stretch row inl on a 200-word ramp at every corner, and ``make
       linearity``, 2200 words at every corner (doc/linearity.md), both at commit cc34873, both
       from the model.
   * - R6
     - 0.85 pF on vring gives 10 mV of ripple, not 5 mV.
     - minor
     - 2.4 pF on vring.
     - ``converter`` bench prints vring_ripple_mv, held to 5 mV by the project's row
       rail_ripple.
   * - R7
     - At ss, -20 C and 1.32 V the level shifter's cross-coupled PMOS is strongest against an
       NMOS that sees only 0.75 V.
     - minor
     - Series PMOS gated by the input limit the contention.
     - ``make crossings`` (doc/crossings.md): the extracted shifter alone at ss, -20 C and
       1.32 V, resized for D4, rises in 353 ps and falls in 677 ps against its own 1 ns limit
       (``make crossings`` on a clean clone of 35c7bc2), and the ring, leakage, regulator and
       sampler benches met their rows at that crossing in the same run.
   * - R8
     - With the rail up and the input at 0 V behind 50 kOhm, about 2 uA leaves the input at
       85 C.
     - minor, outside the range
     - The datasheet states the sequencing and the current.
     - ``startup`` bench of ``make crossings``, made again at 62d503d (doc/crossings.md): up to
       1.35 uA leaves the input at ff and 85 C with the well at 67 mV, and the ring settles
       within 1% 239 to 418 ns after the input steps to 0.55 V.
   * - R9
     - Scaling from tt puts the tuning ratio near 0.86 at ff and 85 C.
     - minor
     - Ratio aimed at 0.80 or less at tt.
     - ``ring`` bench at every corner and in the 20-sample mismatch run, rows tuning_span and
       tuning_span_mismatch.
   * - S1
     - Every row on the count is a mean. Five samplers stuck at 0 move the mean count over 100
       clocks by at most 0.09%, so dead, swapped or inverted samplers pass the 1% rows while the
       word can be ten codes wrong.
     - serious
     - The converter bench compares each sample's decoded phase with the ring's own transition
       count at that clock edge.
     - ``converter`` bench, project row phase_tracking (at most two transitions after a constant
       offset is removed), with pytest cases for a stuck sampler, a wrong latency and swapped
       crossing edges. At ff it found one sample a ring cycle off, and later a sampler that
       seemed to lose its state while precharging (D2).
   * - S2
     - Slow frequency noise of 40 ppm rms, from flicker noise in the ring and noise on vring,
       gives 4.6 codes at the word, but drawn as independent jitter per sample it gives 0.12.
     - serious for a stretch row
     - The model gets a correlated frequency-noise term from .noise of the ring and of vring
       times the ring's rail sensitivity, stated as an estimate: white noise averaged over each
       sample plus flicker noise drawn as one first-order process a decade from 10 Hz to 1 MHz.
       The estimate gives 5.40, 4.72 and 7.45 LSB12 at tt, ss and ff against the stretch row's
       0.5, mostly from the ring's own flicker noise (pending list, stretch_code_noise).
     - ``model`` bench, stretch row code_noise at every corner (``make model`` at commit
       cc34873, model).
   * - D1
     - ngspice stopped with "timestep too small" in 6 of the 33 simulations of a whole run (the
       ss and ff converter runs and 4 of the 20 mismatch runs of the ring bench), at the same
       time point on every rerun, so a row could go without its figure at any change.
     - serious
     - The stops start where a sampler or level shifter latch begins to regenerate within one
       long step: its nodes hold less charge than ngspice's default chgtol, so the step control
       did not follow them, and the unlimited Newton update of the kit's PSP went to NaN.
       ``chgtol=1e-15`` in ``[spice] options`` for every simulation (design notes, Benches).
     - The stopping decks, made again from main at 393c2c7, and the whole ``signoff run`` of the
       CI run of b690207, in which all 33 simulations finish. With the drawn cells the regulator
       deck stopped at ff in the CI run of 2e1b2d2 and now caps its step at 100 ps (design
       notes, Benches). With the buffered level shifters of D4, mismatch sample 10 of the ring
       bench stopped at 397.48 ns in the whole spec run of 35c7bc2, after 200 ps steps across a
       shifter flip, and the ring bench caps its step at 100 ps too; the start-up bench's ff
       crossing run stopped the same way at 5.343 us and caps its step since 62d503d. ``make mc``
       at 4feee66 (all 100 ring samples), the start-up crossings made again at 62d503d and the CI
       runs of d1a6e67 and 2478bcc (every deck finished) cover it.
   * - D2
     - In a run of the ff converter deck cut at 7.9 us, with the default chgtol and rshunt 1e11,
       sampler s0 fell from 1 to 0 during precharge and phase_tracking read 4 transitions.
     - serious if real
     - Not reproduced. The ff converter deck of the CI run of b690207, traced again with chgtol
       1e-15 and every sampler's inner nodes saved, showed no sampler output moving while the
       clock was low in 100 sample clocks, and phase_tracking read 2. The earlier loss of state
       is taken to be numerical (D1).
     - ``converter`` bench at ff, project row phase_tracking.
   * - D3
     - The sampler needed 165 mV to flip from either held state (330 mV of hysteresis, schematic at
       tt), and the drawn cell read 51 mV of offset at tt and 111 mV at ss with a 2.19 ns decision
       at ss.
     - serious for the drawn core
     - Identical inverters buffer set_b and reset_b ahead of a NOR SR latch, so the latch nodes
       see equal loads in either state, and the tail and input devices are 1 um wide. Extracted,
       the offset is 3.1 to 8.9 mV, the hysteresis below 0.2 mV and the decision 0.46 to 1.81 ns
       (design notes, Level shifter and sampler). The input pair and latch NMOS later grew to four
       times their area for matching.
     - ``sampler`` bench: project rows sampler_offset and sampler_decision in 20 mismatch samples
       at tt, the drawn cell's row decision_time at tt, ss and ff, and ``make mc``.
   * - D4
     - The level shifter's own bench loaded each output with 4 fF. The drawn core puts 4.7 to
       5.3 fF of wire on each output, and the resized sampler's input pair and the delay cell add
       about 7 fF more. At 7 fF the schematic's delay read 1326 ps at ss against the shifter's
       1 ns row.
     - serious for the drawn core
     - Inverters on the latch nodes drive out and outb, the input inverter's PMOS is 0.6 um and
       the latch NMOS 0.45 um. The bench carries the core's extracted wire, an extracted sampler
       while it evaluates and the kit delay cell, and its row takes the slower of the two edges:
       481, 822 and 335 ps at tt, ss and ff, extracted, in the CI run of 2478bcc (design notes,
       Level shifter and sampler).
     - ``signoff/level_shifter.toml``, row shift_delay at tt, ss and ff in ``make check``, and
       ``signoff/core.toml``, row core_ring_frequency on the drawn core.

Whole analog current
--------------------

A review of the converter at f840ce7, with the whole CI run green, measured the analog current
block by block and tried the README's commands on a fresh clone. Its findings W1 to W6 and the
case P4 of the second plan's review are below. The failing cases were measured or read at
f840ce7; the fixes and the runs that cover them are this project's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - W1
     - The supply row left out about 16 uA drawn inside the drawn core: the five kit delay
       cells ran from vddd, which the converter bench fed apart from vdd, and four of them only
       matched the phase loads yet switched at the ring rate, about 3.2 uA each at tt. Counted,
       the row read about 42.8 uA against 30.
     - serious
     - The core's kit cells run from vdd and the core has no vddd port. The dummies on o1 to o4
       are pin_load, a 0.5/0.13 um gate pair with nothing behind it, whose input charge up to
       mid-swing is 0.94 to 0.99 of the delay cell's (its own row, pin_load_match). The counter
       clock keeps its delay cell (P4). Only the logic's input pins and the sample clock's
       driver stay out of the row. The row reads 29.77 uA at tt, 0.23 uA inside its limit (converter
       bench at tt with the step cap of b45594a, extracted core).
     - ``converter`` bench, row supply_current at tt; ``split`` bench (``make split``).
   * - W2
     - No bench showed where the analog current goes, so the shifters' share (18.8 of 26.8 uA on
       vdd) was found by hand.
     - serious for the power aim
     - The ``split`` bench feeds every block's supply terminals of the extracted core from a
       source of its own and prints the reference, the OTA, the ring, the shifters' input
       inverters, the shifters, the samplers, the counter-clock delay cell and the dummies at
       mid-scale and 0.55 V, with a check that they add up to the supply within 1%. At tt and
       mid-scale the shifters draw 17.1 of 29.8 uA and the dummies nothing (``make split`` at
       08aed73, extracted core).
     - ``make split`` at tt, ss and ff, recorded in the README and the datasheet.
   * - W3
     - phase_tracking was never simulated under mismatch, while the phases' delays spread by
       51 to 314 ps over 100 mismatch samples of the ring bench.
     - serious if phases mistrack
     - ``make mc`` runs the whole converter for five fixed-seed mismatch samples at tt and
       records phase_tracking for each. It reads 1 transition in all five (doc/mismatch.md,
       ``make mc`` at b45594a), while the phase delays spread by 47 to 345 ps over the 100
       ring samples of the same run.
     - ``make mc`` (doc/mismatch.md).
   * - W4
     - The converter bench ramps vref with the supply, so startup_rail reads the moment vref
       passes 0.735 V, not the regulator's own start-up.
     - minor
     - The ``startup_vref`` bench of ``make crossings`` starts with vref in place before the
       supply ramps, and with vref arriving in 1 us from 3 us, after the supply. The rail is within 2% by 1.92 to 2.08 us with vref early, and within 0.04 to 0.82
       us of vref's own settling with vref late (``make crossings`` step at 08aed73).
     - ``make crossings`` (doc/crossings.md).
   * - W5
     - ``make sim CORNER=tt`` on a fresh clone ended with "there is no file
       build/layout/core.gds" for every row, and after ``make layout`` it ran for 15 minutes
       with no word.
     - serious for users
     - Every target builds what it simulates and prints how long its run takes before it
       starts.
     - tests/test_make.py dry-runs each command of the README in a copy of the sources
       without build/; on the Makefile of f840ce7 it fails make sim on the layouts and seven
       more commands on the missing time.
   * - W6
     - The well junction stand-in was sized 12 x 3 um against a drawn well of 14.2 x 2.71 um.
       tests/test_rules.py passed with four separate mutations of layout/rules.py. The ring
       cell's row comment claimed that one phase loaded twice over or left unloaded fails,
       and 6 fF on p0 alone reads 63.7 MHz at ss. The README did not say that no antenna rule
       runs on the drawn cells.
     - minor
     - The decks take 14.2 x 2.71 um. The rule tests take the kit's layer numbers and have a
       failing and a passing case for each rule group. The comment says what the bounds catch
       (all five phases at 6 fF or unloaded) and what they do not. The README says that signoff
       runs no antenna rules on the drawn cells and that the project has none of its own.
     - pytest (tests/test_rules.py: each mutation, applied to a copy, fails 1 to 12 cases);
       the ring_cell bench on copies of its deck (``signoff sim`` of signoff/ring.toml).
   * - P4
     - A 0.5 uA budget for the core's delay cells leaves only an inverter for the counter
       clock's delay, and a 50 ps buffer there decoded one sample in 100 a ring cycle high at
       ff (phase_tracking 10 against 2).
     - serious
     - The counter clock keeps its kit delay cell (sg13g2_dlygate4sd3_1, 3.3 uA at tt and
       mid-scale in the ``split`` bench), counted in the row. The smaller dlygate4sd1_1 is not
       used until phase_tracking holds with it at ff, which has not been run.
     - ``converter`` bench at ff, row phase_tracking (1 transition in the CI run of e0b964e);
       ``split`` bench.

Cells sized for the core
------------------------

A review of main at f840ce7 ran the sampler, level shifter and ring benches and found the cells
sized for bench conditions that the core never presents. Its findings C1 to C4 and the case P8
of the second plan's review are below. The failing cases were measured at f840ce7 and
reproduced here; the fixes and the runs that cover them are this project's.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 25 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - C1
     - The sampler bench held its inputs at vdd/2, and the input pair was made four times larger
       for matching there, while in the core out crosses outb near 1 V, where 50 mV moves the
       decision by about 12 ps at tt and 24 ps at ss. The pair's gate charge was a large share of
       each shifter output's load.
     - serious for the power aim
     - The sampler bench finds out and outb's crossing from an extracted level shifter with the
       core's wires and bisects the thresholds about it, and prints the offset also in ps. The
       pair went from 2/0.26 to 1/0.26 um and the tail from 1/0.13 to 0.3/0.5 um, which cut the
       charge into one input from 6.25 to 3.52 fC at tt (extracted).
     - Rows sampler_offset and sampler_decision over 20 samples at tt in the ``sampler`` bench
       (2.8 to 36.5 mV and 0.94 to 1.00 ns in the CI run of b1e54a5), row decision_time of ``signoff/sampler.toml`` at tt, ss and ff.
   * - C2
     - The level shifter's row used 100 ps input edges. On the ring's own edges (1.5 to 3.5 ns)
       the rising delay read 1.00 to 1.41 ns at tt and 1.25 to 1.79 ns at ss, with rise and fall
       0.38 to 0.69 ns apart.
     - serious
     - The bench is driven by the drawn ring at 0.55 and 1.1 V on the well, with the core's
       wires, and prints rise and fall apart and the current per shifter. The latch NMOS went to
       0.6 um, the input inverter's PMOS to 0.45 um and the output NMOS to 0.15 um. Three
       recorded attempts left the row unmet: 1202, 1530 and 1031 ps at tt, ss and ff in the CI run of b1e54a5
       (design notes, Level shifter and sampler), and it stands in the pending list. The shifters draw 11.3 uA at tt and
       mid-scale against 17.1 (``make split`` at 7e941c8).
     - ``signoff/level_shifter.toml``, row shift_delay at tt, ss and ff (pending), and the
       ``split`` bench.
   * - C3
     - The five samplers stood in a row about 75 um wide, 30 to 40 um above the shifters, so each
       shifter output carried about 5 fF of wire, about 5 uA at tt for the ten outputs.
     - serious for the power aim
     - Each sampler sits beside its shifter and load cell as one tile, three tiles right of the
       ring, turned, and two mirrored on its left. A single column of five tiles was drawn first
       and slowed the ring to 69.7 MHz at tt and 50.3 MHz at ss against the 60 MHz row, because
       the phase wires then fan out over two tiles (design notes, Layout). The output nets carry
       2.7 to 3.3 fF against 5.1 to 6.2 fF, the phase nets 2.6 to 3.5 fF against 2.3 to 3.2 fF.
     - ``signoff/core.toml`` (DRC, LVS, row core_ring_frequency: 86.1, 63.1 and 117.3 MHz at tt, ss and ff in the CI run of b1e54a5), and every bench
       that simulates the extracted core.
   * - C4
     - The ring's p4 to p0 feedback wire puts 1.77 fF on p0 against 0.95 fF on p1 to p4 in the
       ring's own extraction, and the interval before p0's rise is about 100 ps longer than
       the others at tt.
     - minor
     - Not repaired. A folded ring (stages 0, 4, 1, 3, 2, links on Metal3) evened the wiring and
       cut the rising intervals' spread from 132 to 83 ps at tt, but slowed the ring by 6%, which
       with the tile floorplan misses the 60 MHz row at ss (design notes, Layout). The ring
       bench now prints the ten intervals between transitions at the shifters' outputs and at
       the ring's phases.
     - ``ring`` bench, intervals printed at tt, ss and ff (the rising intervals spread by 133, 192 and 123 ps at tt, ss and ff in the CI run of
       b1e54a5); pending,
       phase_spread.
   * - P8
     - A sampler input pair of 1 x 0.13 um read 59.6 and -54.2 mV in 2 of 20 samples at
       mid-rail, over the 50 mV row.
     - minor
     - The offset row is judged at the core's own crossing before the pair shrinks. The old
       pair read 40.1 mV at worst over the 20 samples there (1 fF loads), the new 1/0.26 um pair
       with a weak tail 36.5 mV with the core's loads (``signoff sim`` on the tree of
       d89857d).
     - Row sampler_offset, 20 samples at tt, ``sampler`` bench; ``make mc`` at b1e54a5 reads
       54.0 mV in 1 of its 100 samples, listed in the pending list (sampler_offset_yield).
