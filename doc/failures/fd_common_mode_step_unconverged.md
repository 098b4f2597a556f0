# Common-mode step read against a loop still settling at ff, 3.0 V, 105 C

## What was seen

At the crossing ff_hot_low (ff, 3.0 V, 105 C, cap bcs) settle_fd read a common-mode recovery of 48.30 ns on the extracted FD core, over row fd_cm_step's 45 ns, and 46.11 and 48.82 ns with the input common mode 0.25 V above and below vcm (`make crossings`, benches/crossings_fd.toml). The schematic without wire loads had read 38.90 ns there.

## Cause

The bench reads the kick against the common mode one clock period earlier (see "Common-mode step measured against the phase's own transient"), which holds only if the CMFB has converged. The step comes at 3020 ns, two periods after the clock resumes from the two held phases of 1 us, during which the switches' leakage at 105 C moves ctrl. Just before the step the common mode still moved by 0.76 to 0.81 mV from one period to the next at ff_hot_low, so the reference took most of the 1 mV band. At ss_hot the same move reads 0.1 to 0.2 mV, and the recovery 38.72 ns where the converged loop gives 36.02 ns.

## Fix

A copy of the bench with four more clocked periods before the step (the step at 3820 ns, the record to 4200 ns) reads a period-to-period move under 0.13 mV before the step at every crossing, and a recovery of 34.48 ns at ff_hot_low. It is not taken yet: the FD program calibrates its common-mode recovery on this bench at ss_hot, and with the corrected bench it settles on another core (the nMOS cascodes in 6 fingers against 8, the input pair 530.82/0.685 um against 536.49/0.69 um). The correction goes with the next resizing of the FD core (signoff/pending, fd_crossings).
