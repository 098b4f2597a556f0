# make test passed while a sign-off run failed

## What was seen

In make test by .ci/run on a clean clone of 7dbefee, `signoff run signoff/biquad_fd.toml` ended SIGNOFF FAIL (its planted fault was not counted as caught), yet make test and .ci/run exited 0.

## Cause

The Makefile ran each filter's sign-off as `signoff run ... | sed ...` in the background and waited for `$!`, which is the process id of sed, the last command of the pipe. The wait returned sed's status, never signoff's.

## Fix

Each sign-off now runs in a subshell with `set -o pipefail`, and the Makefile's shell is bash, so the wait returns signoff's status. A failing pipe's status was checked by hand in bash. The next run (4cdc83a) ended SIGNOFF PASS on every configuration and exited 0.
