# Settle bench carries more fixed load than the filter

## What was seen

benches/settle.sp loads the OTA's output with 42 units of fixed load, with the comment "as in the top level", while cells/biquad.spice carries 36 units on each OTA output. The settle waveforms of the sign-off run on b1ee775 slew on the whole folding current into 6.2 pF (the model bench's fit of the settle loop counts 92 load units, 42 of them the fixed load), about 0.3 pF more than the filter's second integrator sees.

## Cause

When the sizer's count of fixed load units fell from 42 to 36, filter/type_units.py typed the new count into cells/biquad.spice, but the settle bench holds its load as hand-written instances and kept the old count.

## Fix

Not made yet, and listed in signoff/pending as settle_load. The settling row is judged on the heavier load, so its 81.5 ns at ss_hot is pessimistic for the filter. The sizer calibrates its settling on this bench, so the bench's load sets the sizes too. A trial of `python3 -m sizer.size` on a copy with the bench at 36 units gave other sizes for every core device (tail 261 uA against 272 uA, pMOS cascode 89.75 um against 98.75 um, and 37 units of fixed load), so aligning the bench means resizing, typing the cells, redrawing the core and running every row again. The bench's load should then be typed from the sizer's count like the top level's.
