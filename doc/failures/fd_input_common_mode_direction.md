# Input common mode moves the summing nodes the other way

## What was seen

The plan of the fully differential filter expected an input common mode of vcm ± 0.25 V to move the first OTA's input common mode by about half of that, the same way. filter_fd_dc moves the input common mode to vcm + 0.25 V and then to vcm - 0.25 V after its settled levels and prints the summing nodes' common mode at both. At every corner (`signoff sim signoff/biquad_fd.toml filter_fd_dc --corner tt,ss_hot,ss_cold,ff_cold`, schematic) it read 1.397 to 1.404 V with the input 0.25 V high and 1.591 to 1.596 V with it 0.25 V low: about 0.4 times the shift, in the opposite sense.

## Cause

A common-mode charge is not integrated, so in steady state the summing nodes settle where each phase's common-mode charge balances. The input branch's bottom plate falls from the input's common mode to vcm on phase 1 while its top plate joins the summing node, and that step couples into the summing node with the opposite sign.

## Fix

None needed in the design. The input pair stays saturated at both levels at every corner, and the differential output moves by 0.14 to 0.18 mV (row fd_input_cm_rejection, printed). The deck's comments and the datasheet state the measured sense.
