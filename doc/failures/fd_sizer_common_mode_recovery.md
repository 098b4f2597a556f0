# First FD program design recovers slowly from a common-mode step

## What was seen

The first design that the FD program produced with the bench calibration (385 uA tail is the final one; this one had a 321 uA tail, 2 sense and 9 refresh units) recovered from settle_fd's common-mode step in 80.2 ns at ss_hot, against the 45 ns of the common-mode step row. The run was the sizer's own settle_fd run in build/sizer_fd.

## Cause

The program held the common-mode loop's unity-gain frequency with the ota_fd_ac load alone (the SAR's 2 pF). In settle_fd the step lands in phase 1, where only the sense capacitors couple the outputs to ctrl, and each output carries about twice that load. The least-power design put the sense capacitors at their lower bound of 2 units, so ctrl saw under a tenth of the outputs' common-mode swing against the sinks' gate capacitance.

## Fix

The program holds a recovery row at the settle corner: ln(75 mV / 1 mV) time constants of the common-mode loop, with settle_fd's load and the sense capacitors alone, under 36 ns, scaled by the bench's recovery over the model's. The sized design has 5 sense units a side and recovers in 35.0 ns at ss_hot in the sizer's run.
