# Settle fit found no slewing part at ss_hot

## What was seen

The model bench's first fit of the settle loop took the slewing part as the stretch where the output's slope stays within 90 % of its steepest value, and required it to cover at least 25 % of the step. At ss_hot it found no slewing part in the falling step and the bench failed, while the rising step and the other corners fitted.

## Cause

At ss_hot the tail current droops while the OTA slews, so the falling step's slope sinks steadily from its peak instead of holding flat. The stretch within 90 % of the peak covered too little of the step.

## Fix

benches/model_fit.py takes the slewing part where the slope stays within 75 % of its steepest value, and requires it to cover at least 40 % of the step, so the wider share of slope is paid for by a longer stretch. A pure exponential still fails the rule (tests/test_model_fit.py). At ss_hot the fit now reads 32.5 V/us and a time constant of 9.53 ns (model bench in the sign-off run on b1ee775, OTA core extracted).
