# Sizer put the binding phase margin at the wrong corner

## What was seen

The crossing at ff, 3.0 V, 105 C with cap bcs was added to the sizer's corners. The program then still predicted its lowest phase margin at ff_cold (65.7 deg, against 66.3 deg at the crossing), while ota_ac on the schematic read 64.1 deg at ff_cold and 62.5 deg at the crossing (`signoff sim signoff/biquad.toml ota_ac`, first-cut sizes). An operating point of the same bench showed why. The core's currents were not the ones the program had sized:

| Corner | Tail | Folding sources | Cascode branch |
| --- | --- | --- | --- |
| tt | 0.94 | 1.07 | 1.33 |
| ss_cold | 0.83 | 1.05 | 1.50 |
| ff_cold | 0.89 | 1.11 | 1.54 |
| ff, 3.0 V, 105 C | 1.00 | 1.06 | 1.17 |

Each figure is the current over its design value. Once the program was given these factors, its optimum moved to a 363 um input pair whose bench phase margin was 57.6 deg at the crossing against 65.5 deg predicted, and a leaner optimum settled in 96 to 106 ns at ss_hot against about 70 ns predicted.

## Cause

The bias copies the 10 uA pin current through nMOS sinks whose drains sit 1 to 1.5 V above the pin diode's, and feeds the tail from a diode whose drain is 0.2 V above the tail's. Channel-length modulation then moves the tail and folding currents by several percent, and the cascode branch, which carries their difference, by up to 54 %. The three-pole model also misses lag that the bench has: the 200 Ohm common-mode source in front of the large input pair (2.6 deg on the 363 um pair) and smaller nodes. Its slewing term assumes the whole tail or folding current reaches the load, while the settle bench showed about two thirds of it. These errors grow with the design the program chooses, so a margin fixed in advance does not hold.

## Fix

The sizer now measures what the benches see on each design it produces, and solves again until the measurements stop moving (`make size`, sizer/bench.py). Each round takes the core's currents from operating points at every corner, runs the project's own ota_ac at every corner, settle at ss_hot and ota_offset over its 40 fixed seeds on the candidate, and holds the program to them. The bias currents enter the device fits as tracking factors, the phase margin gets each corner's excess lag over the three-pole model, and settling and offset are scaled by their ratio to the model. The lags and ratios move half way each round, because a full step overshot. The sizer's wire loads are the extracted ones of the drawn core (62 fF on each folding node, 47 fF on the mirror node, 42 fF on out and 37 fF on inn).

The targets are now stated in bench terms: phase margin 63 deg, settling 80 ns, offset sigma 2.4 mV, gain 68 dB. With the earlier 72 dB gain and 60 to 75 ns settling, the program was infeasible once it saw the bench, each time blocked by settling at ss_hot against phase margin at the crossing with the pMOS cascode at its shortest length. The result converged in six rounds, and the crossing is now where the sizer and the bench both put the lowest phase margin.
