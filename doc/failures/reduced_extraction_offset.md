# Fully merged extraction reads the offset high

## What was seen

With every device's fingers merged into one instance, ota_offset over 1920 mismatch samples at tt (480 at each of the seeds 21, 31, 41 and 51) read a sigma of 1.561 mV on the fully merged netlist (`signoff sim signoff/biquad.toml ota_offset --corner tt --samples 480 --seed S -D ota_netlist=NETLIST` for each seed S, with NETLIST from layout/reduce.py without `--instances`) and 1.378 mV on Magic's netlist (`make reduced-compare`), 13 % high against the comparison's 5 %. Every other figure of the comparison held: the phase margin 0.46 deg low at tt, the rest within 0.001 dB and 0.07 %. The offset over the row's own 40 samples had read 1.82 mV against 1.78 mV on the two netlists, which hid it.

## Cause

The kit draws a length and width shift of 3 nm once an instance, not scaled by area. A merged device draws it once, where Magic's N fingers draw it N times and average it. Operating points with each merged device 1 nm shorter (layout/length_sensitivity.py) put the offset that one 3 nm draw moves at 0.41 mV for each input device, 0.33 mV for each mirror device and 0.31 mV for each folding source, and under 0.03 mV for the cascodes and the tail. Merged, these add 0.69 mV² to the variance. The mirror and the folding sources carry more than half of it, although the plan expected the input pair alone.

## Fix

layout/reduce.py deals the fingers of a named device to a few instances in turn (`--instances NET=COUNT`, by the gate's net), so that each instance draws its own shift. The Makefile keeps the input pair, the mirror and the folding sources in 3, 3 and 4 instances, 25 transistors in all against 11 fully merged and 142 in Magic's netlist, and merges the rest. doc/verification.rst (Reduced extraction) gives the comparison on that netlist and each device's share.
