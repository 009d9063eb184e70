# Mismatch run

This page is written by `make mc` (benches/mc.py); edit neither by hand.

100 samples of the ring and sampler benches and 5 of the converter at tt with seed 1 (sample numbers from 10001), extracted ring, level shifters and samplers, `make mc` started on 2026-12-26 at b45594a. The simulated files did not change before it ended; its summary was written again by benches/mc.py once it read the converter's post.log.

### ring

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| span_ratio |  | 0.6917 (10058) | 0.6952 | 0.00151 | 0.6987 (10060) | at most 0.88 | none |
| monotonic |  | 1 (10001) | 1 | 0 | 1 (10100) | at least 1 | none |
| f_lo_mhz | MHz | 101.9 (10034) | 105.8 | 1.61 | 109.8 (10013) |  |  |
| f_hi_mhz | MHz | 70.61 (10034) | 73.57 | 1.15 | 76.32 (10013) |  |  |
| phase_delay_ps | ps | 805.1 (10049) | 837.9 | 16.8 | 880.7 (10070) |  |  |
| phase_spread_ps | ps | 47.26 (10081) | 164.8 | 65 | 345.1 (10021) |  |  |

### sampler

100 of 100 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| offset_mv | mV | -18.65 (10089) | 3.525 | 9.89 | 30.03 (10083) | at least -50 and at most 50 mV | none |
| hysteresis_mv | mV | 0 (10001) | 0.007323 | 0.0199 | 0.0611 (10083) |  |  |
| decision_ns | ns | 0.6792 (10087) | 0.7029 | 0.011 | 0.7288 (10040) | at most 2 ns | none |

### converter

5 of 5 samples finished.

| figure | unit | least (sample) | mean | sigma | greatest (sample) | limit | samples outside |
|---|---|---|---|---|---|---|---|
| phase_error_max | transitions | 1 (10001) | 1 | 0 | 1 (10005) | at most 2 transitions | none |
| count_error_pct | % | 0.002115 (10002) | 0.004195 | 0.00171 | 0.00642 (10001) | at most 1 % | none |
| ring_mhz | MHz | 87.88 (10005) | 89.04 | 0.913 | 89.94 (10002) |  |  |
| supply_ua | uA | 29.37 (10005) | 29.84 | 0.314 | 30.22 (10002) |  |  |
| vring_ripple_mv | mV | 1.008 (10002) | 1.08 | 0.0542 | 1.135 (10005) | at most 5 mV | none |
