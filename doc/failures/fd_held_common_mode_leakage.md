# Held output common mode drifts at high temperature in the FD OTA benches

## What was seen

ota_fd_ac read the held output common mode 13.5 mV below vcm at ss_hot and 22.4 mV below at ff, 3.0 V, 105 C, where the other corners read under 2 mV. The first-cut cells read the same (22.8 mV at the crossing, phase 2 held). It was first taken for an error of the vref replica.

## Cause

An operating point of the sized core at ff, 3.0 V, 105 C showed ctrl only 1.0 mV below vref, so the replica gives the sinks the gate voltage they need. The rest is the bench's hold: each sense capacitor is held at vcm − vref through 1 GOhm, and about 23 pA of junction leakage on ctrl (the CMFB's switches) drops about 12 mV across the two resistors in parallel. In the clocked filter the refresh restores ctrl every period, so the drop is a property of the bench, not of the CMFB.

## Fix

None in the cells. The sizer records ctrl − vref at every corner (replica_error_mv in sizer/ota_fd_sizes.toml, at most 1.8 mV) beside the bench's held figure. The held figure stays inside the benches' ±30 mV band with 7.6 mV to spare at the crossing; a hold resistance of tens of MOhm would remove the drop and still leave the hold's pole far below the loop's crossing.

## Later

At ff, 3.6 V, 105 C the same drop reached 40.5 mV and took the held figure out of its band. The holds are now 10 MOhm from grounded sources (design failure note "Sense capacitors held through 1 GOhm leave the loop bench's common mode off", section "Later"), which leaves the drop under 0.5 mV at every corner and crossing.
