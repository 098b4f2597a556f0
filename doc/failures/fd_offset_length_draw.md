# FD offset rests on the project's seeds and misses the length draw

## What was seen

The FD offset row read 1.62 mV over its own 40 seeds, and the FD program predicted 1.60 mV, calibrated on those same seeds. Other sets of 40 read 2.35 to 3.24 mV, the last over the 3 mV limit; `make offset-pool` pooled six sets at 2.47 mV over 240 samples (schematic, tt). The single-ended set was the high draw the other way: 1.78 mV against 1.47 mV pooled over 120 samples on the schematic.

## Cause

The kit draws each instance's length and width once, 3 nm each, not scaled by area. The FD pair was one 36-finger instance a side at 0.5 um, where the threshold rolls off steeply: Vgs moves about 0.48 V/um at the pair's bias, 1.4 mV a side for one draw, 78 % of the offset variance. The FD program had no term for it. The single-ended program had one, but its slope was a monomial fitted to differences between the swept lengths 0.5 and 0.75 um, which averages the roll-off: it read 0.20 V/um at the FD pair's size where the local slope is 0.48 V/um, and 0.14 V/um at 0.65 um where it is 0.07 V/um. Both programs scaled their offset model to the row's own 40 seeds, so a low draw of those seeds hid the miss.

## Fix

- characterise sweeps the pair, the folding sources and the low devices (mirror, sinks) again 10 nm beside each length up to 1.5 um, and fits the local slope as a sum of two monomials (about L**-5 and L**-0.7); its worst error fell from 47 % to 20 % for the pair at tt.
- The shared core model (sizer/core.py) counts the length and width draws of the pair, the folding sources and the low devices in both programs. At the first cut's FD sizes it predicts 2.29 mV against 2.47 mV pooled.
- Both programs scale their offset model by the pooled sigma of `make offset-pool` (at least 120 samples from seeds 101 to 103 and 201 to 206, never the row's 1 to 40) over the model's, on the committed design, and the pool records the sizes it ran so that a stale pool stops the sizer.
- The FD program holds 1.9 mV. Its noise row now binds first and lengthens the pair to 0.69 um; the resized core pools at 0.965 mV over 240 samples on the schematic.
