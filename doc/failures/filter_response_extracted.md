# Filter response misses with the extracted OTA core

## What was seen

With the OTA core resized and simulated on its extracted netlist, `signoff sim signoff/biquad.toml filter_tone --corner CORNER` read a response error of 0.311 dB at tt, 0.348 dB at ff_cold and 0.282 dB at ss_hot, against the specification's 0.2 dB. The first cut's schematic had read 0.053 dB and 0.052 dB at the same corners. The deviation from the Butterworth grows with frequency:

| Corner | 50 kHz | 100 kHz | 200 kHz |
| --- | --- | --- | --- |
| tt | -0.060 dB | -0.239 dB | -0.311 dB |
| ff_cold | -0.063 dB | -0.260 dB | -0.348 dB |
| ss_hot | -0.057 dB | -0.222 dB | -0.282 dB |

The DC gain on the same netlist stays within 0.007 dB of 0 dB, so the error lies in the pole frequency and Q, not in the gain. The power-up of the tone bench is not the cause: the former deck, which started from .ic, read 0.2823 dB at ss_hot against 0.2820 dB for the deck that starts from the supply ramp.

## Cause

Not yet found. A pole frequency and Q both about 1 to 2 % low would give deviations of this shape. The candidates are capacitance that the layout adds in parallel with the integrating arrays or at the summing nodes, and the resized OTA's settling in the filter's own loops.

## Fix

None yet. The rows function and function_typical stand in signoff/pending until the cause is found in the OTA core or its layout.
