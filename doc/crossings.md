# Crossings

The specification's corners take supply, temperature and the passive devices' corner together
with the transistors. These runs take them the other way, once and outside CI, with each block's
shortest bench. They come from `make crossings` on a clean clone of commit 35c7bc2
(2026-12-26), with the ring, level shifters, samplers and the wires between them from the drawn
core's extraction and bias and ldo from the schematic. At that commit the ring bench still took
200 ps steps; it caps them at 100 ps since 4feee66 (design notes, Benches). The crossings of the
earlier core with estimated wires (make crossings at 2e1b2d2) are in this file's history. The
crossings are defined in `sim/crossings.toml`, and every row was judged at each of them as at a
corner.

| crossing | process | vdd | temp | resistors and capacitors |
|---|---|---|---|---|
| ss_high_vdd | ss | 1.32 V | -20 C | slow |
| ff_low_vdd | ff | 1.08 V | 85 C | fast |
| ff_slow_rc | ff | 1.2 V | 27 C | slow |
| ss_fast_rc | ss | 1.2 V | 27 C | fast |

Every simulation finished and every row that these benches carry was met.

| figure | limit | ss_high_vdd | ff_low_vdd | ff_slow_rc | ss_fast_rc |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.656 | 0.731 | 0.721 | 0.667 |
| tuning_monotonic | 1 | 1 | 1 | 1 | 1 |
| ring at 0.55 and 1.1 V (MHz) | | 79.9, 52.4 | 139.4, 101.9 | 139.6, 100.6 | 79.2, 52.9 |
| input_current at 85 C (nA) | at most 5 | 0.037 | 0.137 | 0.081 | 0.056 |
| regulator_phase_margin (deg) | at least 50 | 74.8 | 67.0 | 79.9 | 58.4 |
| overshoot after a 10 mV vref step | | 0.04% | 2.4% | 0.02% | 8.1% |
| sampler offset (mV) | | 1.7 | 1.9 | 2.0 | 1.7 |
| sampler decision (ns) | at most 2 | 0.70 | 0.68 | 0.55 | 0.91 |

The regulator has its least margin with slow transistors and fast passives (58.4 degrees), and
there its step overshoots by 8.1%, as it did at 2e1b2d2 (57.5 degrees, 8.8%). The cause was not
traced.

## Level shifter at ss with 1.32 V (review R7)

The level shifter alone (`level_shifter_delay` bench, extracted, with the core's wire, an
extracted sampler and the kit delay cell on its outputs) at ss, -20 C and 1.32 V rises in
353 ps and falls in 677 ps, against its own limit of 1 ns on the slower edge. The stronger
cross-coupled PMOS is held back by the series PMOS that the input gates, and the shifter still
switches.

## Start-up with the input at 0 V (review R8)

The `startup` bench ramps the supply in 2 us with the input held at 0 V behind 50 kOhm, then
steps the input to 0.55 V at 4 us. The input current is the mean over the microsecond before the
step, and it leaves the input towards the source. Recovery is the time from the step to the
first ring edge after which every period lies within 1% of the final one. In `make crossings` at
35c7bc2 the ff run stopped with "timestep too small" at 5.343 us (design notes, Benches). The
bench now caps its step at 100 ps, and all seven runs below were made again with it on a clean
clone of 62d503d (2026-12-26), seven side by side, every one to its end.

| corner | current out of the input | well | ring at 0 V | ring at 0.55 V | recovery |
|---|---|---|---|---|---|
| tt | 0.27 uA | 13 mV | 155 MHz | 106 MHz | 298 ns |
| ss | 0.04 uA | 2 mV | 119 MHz | 80 MHz | 418 ns |
| ff | 1.35 uA | 67 mV | 193 MHz | 142 MHz | 239 ns |
| ss_high_vdd | 0.04 uA | 2 mV | 120 MHz | 80 MHz | 389 ns |
| ff_low_vdd | 1.35 uA | 67 mV | 192 MHz | 141 MHz | 243 ns |
| ff_slow_rc | 0.25 uA | 12 mV | 200 MHz | 139 MHz | 335 ns |
| ss_fast_rc | 0.28 uA | 14 mV | 119 MHz | 80 MHz | 264 ns |

The current is the ring PMOS sources' junctions forward-biased into the well, as the review
estimated (about 2 uA at 85 C), and it stops when the input enters its range. The ring keeps
running with the well near 0 V, at up to 199.7 MHz (ff_slow_rc), at the 200 MHz to which the
ring is held in range for the 250 MHz counter. The datasheet must state that the input is
applied with the supply or after it, and that up to 1.4 uA leaves the input until it does.

## Start-up with vref before or after the supply

The converter bench ramps vref with the supply, so its startup_rail reads the moment vref itself
passes 0.735 V. The `startup_vref` bench takes the two other orders: vref at 0.75 V before the
supply ramps (vref_late = 0), and vref ramping in 1 us from 3 us, after the supply has settled
at 2 us (vref_late = 1). Times are from the start of the supply ramp, with the input at 0.825 V
and the sample clock from 2.5 us. The runs come from `signoff sim sim/crossings.toml startup_vref
--corner tt,ss,ff --at vref_late=0,1`, the step of `make crossings` that runs it, on the tree of
commit 08aed73 (schematic bias and ldo, extracted core). Every run finished.

| corner | vref | rail within 2% | rail after vref settles | ring oscillating | reference within 5% |
|---|---|---|---|---|---|
| tt | before | 2.08 us | | 1.40 us | 1.68 us |
| tt | after | 4.15 us | 0.17 us | 4.09 us | 1.68 us |
| ss | before | 1.92 us | | 1.96 us | 1.64 us |
| ss | after | 4.81 us | 0.82 us | 4.64 us | 1.64 us |
| ff | before | 2.04 us | | 1.02 us | 1.77 us |
| ff | after | 4.02 us | 0.04 us | 3.89 us | 1.77 us |

vref settles within 2% at 3.98 us in the late runs. With vref in place early, the rail follows
the supply up and the ring starts before the ramp ends (1.02 to 1.96 us). The rail is within 2%
at 1.92 to 2.08 us, against 1.94 to 1.98 us in the converter bench, where vref rises with the
supply. With vref late, the rail follows it within 0.82 us at the slowest corner (ss). Every
start-up row holds in both orders with a wide margin to its 10 us.
