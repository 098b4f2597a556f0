# Noise bench reads the common-mode loop's noise

## What was seen

The first cut of benches/ota_fd_noise.sp fed back outp alone (inn on outp, the input source on inp) and left outn to the common-mode loop. `signoff sim signoff/biquad_fd.toml ota_fd_noise` printed 964 nV/rtHz at tt and 1152 nV/rtHz at ss_hot, nine times the single-ended core's figure.

## Cause

With feedback on one side only, the circuit is not symmetric, so noise at ctrl (the floating node of the sense capacitors and the off switches) reaches the differential output instead of cancelling as common mode.

## Fix

The bench keeps both sides in differential unity feedback and puts the input source and its 200 Ohm in series with the feedback into inp. The circuit stays symmetric, the input source sees the whole differential input noise, and the figure came to 107.3 nV/rtHz at tt and 125.5 nV/rtHz at ss_hot.
