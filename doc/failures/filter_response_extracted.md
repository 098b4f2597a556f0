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

Extraction found 54.6 fF between the integrating array's plates (cp and cn) beside its 51 cap_cmim devices, 2.1 % of the array. The filter's pole frequency and Q are set by the switched capacitors against the integrating arrays, and the charge model (filter/charge_model.py with 52.09 units in each array) gives -0.30 dB at 200 kHz and a pole 2 % low for that much, as the benches showed.

Half of it was the layout's wiring: cp's TopMetal1 straps beside and across the Metal5 mesh of cn, and dummy units with their plates on cn beside cp. The other half, 0.540 fF a unit, is the fringe between each unit's own plates. Magic extracts it from a lone unit drawn by the kit's generator, while the kit's cap_cmim model already carries the plate perimeter as its CJSW term (40 aF/um), so the sign-off's extracted netlist counts it twice.

## Fix

The array's wiring was redrawn (design failure note "Integrating array wiring added 1 % between its plates"): cp now runs on TopMetal2, cn on narrow Metal5 links outside the top plates, and every dummy has both plates on vss. The cp–cn capacitance beyond the units' own fringe fell from 27.0 fF to 0.05 fF. With the redrawn core, filter_tone read 0.149 dB at tt and 0.168 dB at ff_cold (`signoff sim signoff/biquad.toml filter_tone --corner tt,ff_cold`, extracted), and the function rows are met.

The doubly counted fringe, 27.5 fF or 1.1 % of each array, still stands in every extracted whole-filter run. It is the extraction's and not the design's, and on the charge model (`network` of filter/unit_counts.py with the arrays 1.1 % larger) it moves the deviation at 200 kHz from +0.033 dB to -0.137 dB and the largest of the three tones from 0.038 dB to 0.137 dB, against the kit's own cap_cmim model with the real wiring alone. The rows are judged with it, so their figures carry that margin.
