# Mismatch run

This page is written by `make mc` (benches/mc.py); edit neither by hand.

100 samples at tt with seed   1 (sample numbers from 10001), extracted ring, level shifters and samplers,   `signoff sim` on 2026-12-26 at 4feee66.

### ring

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| span_ratio |  | 0.6907 (10091) | 0.6951 | 0.00148 | 0.6981 (10078) | at most 0.88 | none |
| monotonic |  | 1 (10001) | 1 | 0 | 1 (10100) | at least 1 | none |
| f_lo_mhz | MHz | 103.2 (10010) | 105.8 | 1.45 | 109.6 (10090) |  |  |
| f_hi_mhz | MHz | 71.72 (10059) | 73.53 | 0.995 | 76.13 (10090) |  |  |
| phase_delay_ps | ps | 798.7 (10080) | 834.2 | 16.4 | 871.2 (10071) |  |  |
| phase_spread_ps | ps | 51.18 (10055) | 164.3 | 59.3 | 314.3 (10061) |  |  |

### sampler

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| offset_mv | mV | -18.65 (10089) | 3.525 | 9.89 | 30.03 (10083) | at least -50 and at most 50 mV | none |
| hysteresis_mv | mV | 0 (10001) | 0.007323 | 0.0199 | 0.0611 (10083) |  |  |
| decision_ns | ns | 0.6792 (10087) | 0.7029 | 0.011 | 0.7288 (10040) | at most 2 ns | none |
