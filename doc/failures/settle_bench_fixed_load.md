# Settle bench carries more fixed load than the filter

## What was seen

benches/settle.sp loads the OTA's output with 42 units of fixed load, with the comment "as in the top level", while cells/biquad.spice carries 36 units on each OTA output. The settle waveforms of the sign-off run on b1ee775 slew on the whole folding current into 6.2 pF (the model bench's fit of the settle loop counts 92 load units, 42 of them the fixed load), about 0.3 pF more than the filter's second integrator sees.

## Cause

When the sizer's count of fixed load units fell from 42 to 36, filter/type_units.py typed the new count into cells/biquad.spice, but the settle bench holds its load as hand-written instances and kept the old count.

## Fix

The sizer now types each candidate's own fixed-load count into its copy of the settle bench before it runs it (sizer/bench.py), so the settling it calibrates on is that of the filter it sizes. `make size` was run again with the bench aligned and with the noise row held (the design failure note "Noise bound rises once the program is held to the benches"). It settled on 34 units of fixed load and new sizes for every core and bias device. filter/type_units.py typed the 34 units into cells/biquad.spice, the settle bench carries the same 34, and tests/test_ota_sizes.py holds the bench's count, the top level's v1 and vout counts and the sizes file's units equal. The core was redrawn from the new cells/ota.spice, and the fully differential settle bench and top level carry the same count (tests/test_ota_fd_sizes.py).
