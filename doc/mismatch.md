# Mismatch run

This page is written by `make mc` (benches/mc.py); edit neither by hand.

100 samples at tt with seed 1 (sample numbers from 10001), extracted ring, level shifters and samplers, `signoff sim` on 2026-12-25 at 4c10300-dirty (the working tree that became the next commit).

### ring

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| span_ratio |  | 0.6935 (10069) | 0.697 | 0.00167 | 0.7013 (10023) | at most 0.88 | none |
| monotonic |  | 1 (10001) | 1 | 0 | 1 (10100) | at least 1 | none |
| f_lo_mhz | MHz | 105.2 (10066) | 108.8 | 1.59 | 112.2 (10095) |  |  |
| f_hi_mhz | MHz | 73.64 (10066) | 75.84 | 1.07 | 78.37 (10015) |  |  |
| phase_delay_ps | ps | 886 (10008) | 940.5 | 23.9 | 1013 (10086) |  |  |
| phase_spread_ps | ps | 71.65 (10055) | 231.5 | 83.9 | 459.8 (10034) |  |  |

### sampler

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| offset_mv | mV | -67.81 (10054) | 4.892 | 22.3 | 59.08 (10096) | at least -50 and at most 50 mV | 10054, 10096 |
| hysteresis_mv | mV | -0.1221 (10085) | -0.03113 | 0.0352 | 0.1221 (10073) |  |  |
| decision_ns | ns | 0.7275 (10009) | 0.7615 | 0.0151 | 0.793 (10018) | at most 2 ns | none |
