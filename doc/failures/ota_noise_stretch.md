# Noise stretch is out of reach at the OTA's binding rows

## What was seen

The architecture priced the 60 nV/rtHz stretch row as area, about 280 um2 for each input device, and not power. The OTA program with the noise constraint added was infeasible. Its phase-one problem missed by a factor of 1.17 and named the blocking rows as the phase margin at ff_cold, the noise row itself, the settling at ss_hot, the shortest pMOS cascode length and the mirror's saturation at ss_hot.

`python3 -m sizer.size` prints this in its noise pricing step. The design without the noise row reads 131 nV/rtHz at tt from `signoff sim signoff/biquad.toml ota_noise --corner tt`, against a prediction of 134 nV/rtHz.

## Cause

The flicker noise of the pair, the folding sources and the mirror must all fall together. Input devices large enough for 60 nV/rtHz put their drain capacitance on the folding nodes and their gate capacitance on the summing node. The folding pole then limits the phase margin at ff_cold, and the lower feedback factor costs settling time at ss_hot. Both of those rows already bind. So the stretch costs speed as well as area, and no power buys it back within 65 degrees and 60 ns.

## Fix

None. The noise row is a stretch and is held only where every binding row still holds, which it does not. It stays printed as unmet with its best figure.
