# Planted faults stopped applying after the cores were resized

## What was seen

The first `.ci/run` after both cores were resized (9d256c6) failed in signoff/ota.toml's faults check: cascode_gate_on_vbp.patch did not apply ("1 out of 1 hunk FAILED"), and tail_diode_double_width.patch and vbnc_diode_gate_on_vbn.patch would not have either.

## Cause

Each patch carries three lines of context around its one changed line, and those lines hold the device sizes that the resizing changed.

## Fix

The three patches were written again against the resized cells, with their deliberate-bug text kept and the settling figure of the tail diode fault brought to the present sizes. tests/test_fault_patches.py runs `patch --dry-run --fuzz=0` on every patch under tests/faults, so a resize that breaks a patch fails pytest before any sign-off runs.
