# Common-mode reference reads low from the replica's tail copy

## What was seen

The first run of `signoff sim signoff/biquad_fd.toml ota_fd_ac --corner tt` held the output common mode 18.0 mV above vcm. The operating point showed vref at 0.753 V where the core's sinks needed 0.771 V on ctrl. The replica's tail copy in bias_fd drew 24.6 uA where a twentieth of the core's tail (424 uA) is 21.2 uA, so the residual current into the replica's sink was 23.4 uA against the 26.8 uA that each core sink carried.

## Cause

The tail copy's drain sat on the replica's folding node at 2.9 V, where the core's tail drain sits near 0.7 V below the input pair. At 1 um length the copy drew 16 % more from that drop alone, and the difference of two currents amplified the error into the residual.

## Fix

A copy of one input device (a twentieth of the pair, 0.56 um) now stands between the tail copy and the replica's folding node, with its gate on vbnc, so the tail copy's drain sits at 0.41 V. At tt the held common mode came to 5.9 mV with the first sinks and 0.5 mV with the longer sinks, and to at most 14.0 mV (ss_hot, phase 2 held) over the four corners.
