# Crossings

The specification's corners take supply, temperature and the passive devices' corner together
with the transistors. These runs take them the other way, once and outside CI, with each block's
shortest bench. They come from `make crossings` at commit 2e1b2d2 (the run was made on its
working tree just before that commit, on 2026-12-25), with the ring, level shifters and samplers
from their extraction and bias and ldo from the schematic. The crossings are defined in
`sim/crossings.toml`, and every row was judged at each of them as at a corner.

| crossing | process | vdd | temp | resistors and capacitors |
|---|---|---|---|---|
| ss_high_vdd | ss | 1.32 V | -20 C | slow |
| ff_low_vdd | ff | 1.08 V | 85 C | fast |
| ff_slow_rc | ff | 1.2 V | 27 C | slow |
| ss_fast_rc | ss | 1.2 V | 27 C | fast |

Every simulation finished and every row that these benches carry was met.

| figure | limit | ss_high_vdd | ff_low_vdd | ff_slow_rc | ss_fast_rc |
|---|---|---|---|---|---|
| tuning_span | at most 0.88 | 0.657 | 0.736 | 0.723 | 0.668 |
| tuning_monotonic | 1 | 1 | 1 | 1 | 1 |
| ring at 0.55 and 1.1 V (MHz) | | 81.9, 53.9 | 142.8, 105.0 | 143.1, 103.5 | 81.1, 54.2 |
| input_current at 85 C (nA) | at most 5 | 0.079 | 0.114 | 0.073 | 0.050 |
| regulator_phase_margin (deg) | at least 50 | 74.1 | 66.1 | 79.7 | 57.5 |
| overshoot after a 10 mV vref step, 1.1 V input | | 0.05% | 2.9% | 0.02% | 8.8% |
| sampler offset (mV) | | 3.2 | 3.3 | 3.5 | 3.4 |
| sampler decision (ns) | at most 2 | 0.78 | 0.70 | 0.56 | 1.05 |

The regulator has its least margin with slow transistors and fast passives (57.5 degrees), and
there its step overshoots by 8.8%. The cause was not traced.

## Level shifter at ss with 1.32 V (review R7)

The level shifter alone (`level_shifter_delay` bench, extracted) at ss, -20 C and 1.32 V rises in
824 ps and falls in 751 ps, against its own limit of 1 ns. The stronger cross-coupled PMOS is
held back by the series PMOS that the input gates, and the shifter still switches.

## Start-up with the input at 0 V (review R8)

The `startup` bench ramps the supply in 2 us with the input held at 0 V behind 50 kOhm, then
steps the input to 0.55 V at 4 us. The input current is the mean over the microsecond before the
step, and it leaves the input towards the source. Recovery is the time from the step to the
first ring edge after which every period lies within 1% of the final one.

| corner | current out of the input | well | ring at 0 V | ring at 0.55 V | recovery |
|---|---|---|---|---|---|
| tt | 0.26 uA | 13 mV | 157 MHz | 109 MHz | 307 ns |
| ss | 0.04 uA | 2 mV | 122 MHz | 82 MHz | 406 ns |
| ff | 1.35 uA | 67 mV | 196 MHz | 144 MHz | 238 ns |
| ss_high_vdd | 0.04 uA | 2 mV | 123 MHz | 82 MHz | 386 ns |
| ff_low_vdd | 1.35 uA | 67 mV | 196 MHz | 145 MHz | 239 ns |
| ff_slow_rc | 0.24 uA | 12 mV | 203 MHz | 143 MHz | 336 ns |
| ss_fast_rc | 0.28 uA | 14 mV | 121 MHz | 82 MHz | 267 ns |

The current is the ring PMOS sources' junctions forward-biased into the well, as the review
estimated (about 2 uA at 85 C), and it stops when the input enters its range. The ring keeps
running with the well near 0 V, at up to 203 MHz, just above the 200 MHz to which the ring is
held in range for the 250 MHz counter. The datasheet must state that the input is applied with
the supply or after it, and that up to 1.4 uA leaves the input until it does.
