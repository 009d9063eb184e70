# Mismatch run

This page is written by `make mc` (benches/mc.py); edit neither by hand.

100 samples of the ring and sampler benches and 5 of the converter at tt with seed 1 (sample numbers from 10001), extracted ring, level shifters and samplers, `signoff sim` on 2026-12-27 at b1e54a5.

### ring

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| span_ratio |  | 0.6913 (10016) | 0.695 | 0.00141 | 0.6984 (10039) | at most 0.88 | none |
| monotonic |  | 1 (10001) | 1 | 0 | 1 (10100) | at least 1 | none |
| f_lo_mhz | MHz | 100.1 (10023) | 103.3 | 1.41 | 107.7 (10027) |  |  |
| f_hi_mhz | MHz | 69.54 (10038) | 71.79 | 0.973 | 74.8 (10027) |  |  |
| phase_delay_ps | ps | 725.3 (10089) | 755.7 | 13.3 | 796.9 (10063) |  |  |
| phase_spread_ps | ps | 59.54 (10090) | 136.5 | 50.1 | 302.1 (10038) |  |  |
| rise_interval_spread_ps | ps | 51.66 (10086) | 202.8 | 69.2 | 390.3 (10013) |  |  |
| fall_interval_spread_ps | ps | 38.62 (10051) | 215.2 | 89.3 | 474.7 (10023) |  |  |

### sampler

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| offset_mv | mV | -37.72 (10041) | 4.138 | 18.6 | 54.05 (10048) | at least -50 and at most 50 mV | 10048 |
| offset_ps | ps | 0.1177 (10056) | 2.738 | 2.2 | 9.98 (10048) |  |  |
| vcm_v | V | 0.9374 (10056) | 1.124 | 0.05 | 1.167 (10077) |  |  |
| hysteresis_mv | mV | -0.2442 (10049) | -0.08423 | 0.0386 | 0 (10092) |  |  |
| decision_ns | ns | 0.9265 (10086) | 0.9634 | 0.0134 | 1.002 (10019) | at most 2 ns | none |

### converter

5 of 5 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| phase_error_max | transitions | 0.5 (10004) | 1.2 | 0.57 | 2 (10003) | at most 2 transitions | none |
| count_error_pct | % | 0.001373 (10005) | 0.004926 | 0.00352 | 0.009135 (10001) | at most 1 % | none |
| ring_mhz | MHz | 86.22 (10005) | 86.86 | 0.612 | 87.72 (10002) |  |  |
| supply_ua | uA | 23.68 (10005) | 23.95 | 0.251 | 24.3 (10002) |  |  |
| vring_ripple_mv | mV | 1.083 (10001) | 1.153 | 0.0865 | 1.3 (10004) | at most 5 mV | none |
