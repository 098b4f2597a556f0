# FD sizes file rebuilt unequal in its last digits

## What was seen

`.ci/run` on a clean clone of 947d8e4 stopped at signoff's [[rebuilt]] check: sizer/ota_fd_sizes.toml differed from the file that the same sizer had just rebuilt, in the sixth digit of a few duals (0.0274802 against 0.0274801). Every size, current and bench figure was equal, and the two runs' logs were equal line for line.

## Cause

Both sizers scale their offset model by the pooled sigma over the model's sigma at the committed design, and read that design, its currents included, from the committed sizes file. A rebuild that moved a current in its sixth digit (387.277 to 387.278 uA) moved the ratio in its sixth digit, and the next rebuild's duals with it, so the file was never a fixed point of the sizer.

## Fix

The ratio is rounded to three digits (sizer/sizing.py, offset_ratio): the pool's own standard error is 4.6 to 6.5 %, so the further digits carried nothing. Two rebuilds on the committed files then came out byte-equal for both products, and signoff's [[rebuilt]] check passed in the runs that followed.
