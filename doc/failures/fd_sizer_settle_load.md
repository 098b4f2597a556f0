# FD program reads settling short of the settle bench

## What was seen

On the first-cut FD cells the program's settling model read 46.9 ns at ss_hot where `signoff sim signoff/biquad_fd.toml settle_fd --corner ss_hot` read 74.1 ns, 1.58 times more. Uncalibrated, the program picked a 236 uA tail, which would have missed the 80 ns target by about as much.

## Cause

The program's load on each output held the SAR's 40 units, the 10-unit damping branch, the series integrating and sampling arrays and the CMFB's capacitors. settle_fd also carries the filter's fixed load (36 units) and the 10-unit coupling of its common-mode step on each output, which the program left out, so its load was about half the bench's.

## Fix

The writer counts the fixed and step units in settle_fd and the program adds them to the load. With them the bench reads 1.17 times the model, and the calibration loop carries the rest as a ratio. The sized core settles in 80.6 ns at ss_hot on a 385 uA tail.
