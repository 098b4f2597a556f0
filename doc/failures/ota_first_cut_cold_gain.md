# OTA first cut loses gain at the cold corners

## What was seen

The hand-sized first cut of the OTA met its rows at tt and ss_hot, but its DC gain fell below the specification's 66 dB at both cold corners:

| Corner | gain_db | ugf_mhz | pm_deg |
| --- | --- | --- | --- |
| tt | 70.3 | 74.6 | 70.7 |
| ss_hot | 72.3 | 60.6 | 72.0 |
| ss_cold | 59.1 | 65.1 | 72.6 |
| ff_cold | 60.5 | 84.8 | 68.2 |

The runs were `signoff sim signoff/biquad.toml ota_ac --corner CORNER` on the first-cut cells/ota.spice and cells/bias.spice.

## Cause

An operating point at ss_cold showed both mirror devices (xmir1, xmir2) in triode, with 0.29 V across them against a saturation voltage of 0.36 V. The first cut's vbnc came from a weak diode whose voltage did not track the mirror's overdrive, and the mirror ran at 0.48 V of overdrive (2 um length at 190 uA), so it needed more drop than the cascode gate left it. At tt the same devices had only 50 mV to spare.

## Fix

The sizer now holds the mirror at 0.35 V and the folding sources at 0.4 V at every corner, with each device's saturation voltage at least 0.1 V below that, and the bias sets the two cascode gates for exactly those drops at tt. It does this with long diodes whose widths come from operating points of the sized core. The resized OTA gives 68.0 to 70.0 dB over the four corners.
