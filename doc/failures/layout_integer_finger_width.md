# A whole width drew the single-ended pair at 9 um fingers

## What was seen

After the single-ended core was resized, `make reduced` stopped at signoff's match: xin1 and xin2 read W=270 um in the layout against 291 um in the schematic. A unit cell drawn alone with the kit's generator at w=9.7 l=0.635 nf=2 read 9.7 um.

## Cause

layout/ota.tcl reads w=291u as the string 291, and `expr {291 / 30}` in Tcl divides two integers as integers, so finger_width returned 9.00. Every earlier width had a decimal point.

## Fix

finger_width divides in floating point (`double()`). The pair draws 30 fingers of 9.70 um again and the match passes.
