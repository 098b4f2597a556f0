# Fully differential tone window from 2.1 us depends on the start state

## What was seen

The fully differential tone bench starts from `.ic` with both integrators at the three tones' steady state, which the charge model gives (python3 filter/tone_start.py). The first cut opened its DFT window at 2.1 us. On the charge model that start moved no tone's gain, but a start state 10 % off moved the 200 kHz gain by 0.25 dB, more than the response row's whole 0.2 dB limit, and 3 % off moved it by 0.07 dB. The transistor filter's response differs from the charge model by up to 0.15 dB (about 2 %) at the corners, so the window would have read part of its own start.

## Cause

The start's error rings out with the filter's 2.25 us time constant, and the 200 kHz tone is the smallest of the three at the output (-12.3 dB), so the same ring is largest against it.

## Fix

The window opened at 4.1 us, where a start 3 % off moves no tone's gain by more than 0.006 dB (tests/test_tone_start.py). A start at the charge model's answer also pulls a filter whose Q or f0 is off toward that answer, by up to 0.02 dB for a true 0.25 dB from 4.1 us, so the window now opens at 6.1 us, where the pull stays under 0.004 dB (tests/test_filter_tone_measure.py). The run is 26.2 us.
