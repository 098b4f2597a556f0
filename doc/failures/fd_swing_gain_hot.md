# FD gain falls at the ends of the swing at 3.0 V, 105 C

## What was seen

A DC sweep of the FD OTA in differential unity feedback, each output moved by a DC shift in its feedback path, read 68.1 dB at ss_hot at the operating point, 64.0 dB with each side at vcm ± 0.5 V and 60.6 dB at ± 0.6 V; ff, 3.0 V, 105 C with cap bcs read 62.0 dB at ± 0.6 V. A transistor THD run of 2 Vpp differential at 10 kHz read -83.5 dBc at ss_hot (HD3) against -98.7 dBc at tt. The single-ended OTA read 67.1 dB at worst over the same swing.

## Cause

The pMOS cascode of the output at the top of the swing is squeezed. The bias trims the folding sources' drop to 0.40 V at tt, and at ss_hot it sits at 0.455 V, so that cascode keeps 0.46 V at 3.0 V, 0.115 V over its saturation voltage. The program held exactly that, saturation with 0.1 V to spare, but the kit's PSP model raises the output conductance well before saturation ends: the cascode's gm/gds fell from 142 at the operating point to 17. The FD cascodes were narrow (48 um at 195 uA) for the folding pole, and so close to the edge.

## Fix

- characterise fits both cascodes again at the drop they keep at the swing's ends (pMOS: vdd - vcm - 0.6 V - 0.45 V at each corner's supply; nMOS: 0.5 V).
- The shared core model holds the gain at the swing's ends at every corner: the single-ended core at each end, the FD core as gm over the mean conductance of the two outputs, one at each end. Both hold 62 dB; the FD program scales its model by what ota_fd_ac showed at the corner, as it does the gain at the operating point.
- ota_ac and ota_fd_ac print the DC loop gain with the outputs at vcm ± 0.6 V, inputs at vcm, and the rows ota_swing_gain and fd_ota_swing_gain hold at least 60 dB at every corner.
- The resized FD core reads 63.6 dB at ss_hot on the sizer's bench. Its folding sources (533 um at 2.41 um, lengthened by the noise row) and its pair (0.69 um) put several times the resistance under the squeezed cascode, so the cascode's lower gm/gds there costs less.
