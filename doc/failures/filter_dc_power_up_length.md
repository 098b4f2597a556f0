# DC gain levels from power-up outlast 20 us

## What was seen

The DC gain bench was changed to start each level from a 1 us supply ramp with the clock running and no initial condition. With the former 19.95 us levels, `signoff sim signoff/biquad.toml filter_dc --corner ff_cold` and `--corner ss_hot` gave no figure. The measurement stopped at the low level because its last two 1 us block means differed by 0.0121 % (ff_cold) and 0.0129 % (ss_hot), against the 0.01 % that it allows. The filter itself started at both corners. The clock generator ran from the first periods of the ramp, vout came within 1 mV of its level after 12.5 us, and the readings matched the response from discharged arrays delayed by about 1 us.

## Cause

The Butterworth step response rings once more after it enters the 1 mV band, with a 2.25 us time constant and a 14 us ring period. From discharged arrays the 19.95 us levels already read 0.0078 % at the low level, so a start 1 us later put the last blocks on the steep side of that ring.

## Fix

Each level now runs 23.95 us (120 periods), where the ring has turned. The charge model puts the last two blocks within 0.001 % of each other for any start up to 2 us after the ramp begins, and the former length above 0.01 % (tests/test_filter_dc_start.py). The bench costs about 20 % more simulated time.
