# Fully differential DC levels miss a 0.2 mV stillness check

## What was seen

The first cut of the fully differential DC bench ran a -1 V differential level from power-up to 19.95 us and a +1 V level for 20 us, and checked each level's last two 1 us block means against 0.2 mV. `signoff sim signoff/biquad_fd.toml filter_fd_dc --corner tt` gave no figure because the low level's block means differed by 0.228 mV. The filter itself had settled: read without the check, the gain was -0.0085 dB and the output entered its bands at 12.1 us.

## Cause

The Butterworth step response rings with a 2.25 us time constant. A 1 V differential step from discharged arrays that starts 5 periods late, as after the supply ramp, leaves 0.28 mV between the last two blocks at 20 us on the charge model, and the 2 V step to the high level leaves 0.32 mV. Levels long enough for 0.2 mV need about 24 us each and put the run well past its CPU-time budget.

## Fix

The stillness check is 0.5 mV on a ±1 V level, which bounds the gain's reading error near 0.002 dB, a fiftieth of the gain's limit. The charge model reads 0.28 and 0.32 mV at the bench's two levels with a gain error of 0.0008 dB, and 16 us levels above 0.5 mV (tests/test_filter_fd_dc_start.py).
