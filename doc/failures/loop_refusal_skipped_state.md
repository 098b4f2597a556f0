# Loop bench's refusal skips the next SAR state

## What was seen

A copy of the loop bench with its clock-generator nodesets removed, run with `signoff sim` at tt, found no operating point in any state. The deck refused phase 1 with the SAR connected and then went straight to phase 2 with the SAR connected: the two states with the SAR removed were never simulated and printed nothing. The row still failed ("not measured", with ngspice's operating-point error), so no wrong figure came out of it.

## Cause

The refusal ended with ngspice's `continue` inside an `if` in the inner of two nested `foreach` loops. In this ngspice it left the inner loop instead of going on to its next value.

## Fix

The refusal is an `else` branch around the two OTAs' injections, so every phase and SAR state is simulated and refused on its own. The same copy of the bench then refused all four states at tt. A failed operating point writes no vectors, so the deck also sets the held clock to 0 and the supply to 1 V in ngspice's const plot before each `op`; a state without an operating point therefore reads as not held.
