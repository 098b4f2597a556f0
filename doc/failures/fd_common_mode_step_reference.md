# Common-mode step measured against the phase's own transient

## What was seen

The first cut of benches/settle_fd_measure.py took the common mode over the 10 ns before the step as its reference. At tt it reported that the common mode never came back within 1 mV (89.9 ns, the whole phase), although the kick of 78 mV had decayed by 3040 ns.

## Cause

The common mode moves by about 6 mV between the clocked phases (refresh charge sharing and switch charge), and the step at 3021 ns lands 19 ns after a phase edge, while that movement is still settling. The phase's clocked level was 3.4 mV above the level just before the step.

## Fix

The kick is taken against the common mode at the same moment one clock period earlier, so the clocked pattern cancels. At tt the recovery then read 20.9 ns with no overshoot, and the tests hold a 3 mV clocked pattern under a known kick.
