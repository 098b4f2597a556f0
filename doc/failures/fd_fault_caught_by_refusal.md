# CMFB fault gave no figure instead of a failing one

## What was seen

The planted CMFB fault (tests/faults/cmfb_share_switch_on_charge_phase.patch) was first aimed at row fd_ota_gain. In the first whole `signoff run signoff/biquad_fd.toml` (make test by .ci/run on a clean clone of 7dbefee) the faults check failed: "no item of spec:fd_ota_gain went from pass to fail". With the fault, the held output common mode lay 175 to 334 mV from vcm, so ota_fd_ac's measurement exited non-zero and every run of the row gave no value. signoff counts a row that gives no value as an error, not as a row that went from pass to fail.

## Cause

The held output common mode was only a refusal inside the measurement, not a figure with a row of its own, so a CMFB that fails to hold it could never show as a figure out of its band.

## Fix

ota_fd_ac's measurement prints the held output common mode as output_cm_mv in every case and, outside vcm ± 30 mV, withholds the loop figures (gain, unity-gain frequency, phase margin), which then read "not measured". Row fd_ota_output_cm holds output_cm_mv within ± 30 mV at every corner and the crossing, and the fault is aimed at it. On a patched copy, `signoff sim signoff/biquad_fd.toml ota_fd_ac --corner tt,ss_hot` read -334 and -234 mV, and the unpatched cells read 0.38 mV at tt.

## Later: the operating point of the broken loop

When ota_fd_ac turned off ngspice's fallback to a pseudo-transient, so that Newton alone found each operating point, the fault's runs at three corners stopped with "The operating point could not be simulated successfully", gave no value, and the faults check failed again in `make test` by .ci/run on a clean clone of the resized cores. Newton finds the sound core's operating points, but not that of a loop that the fault has broken. The fallback is on again in ota_fd_ac. On a patched copy, `signoff sim signoff/biquad_fd.toml ota_fd_ac --corner tt,ss_hot,ss_cold,ff_cold` read -333 mV at tt and -277 mV at ss_hot and ss_cold; ff_cold found no operating point even by the pseudo-transient. The sound cells read the same figures with the fallback on as without it.

A later run of .ci/run still failed the check: at ff_cold the broken loop had no operating point even by the pseudo-transient, so the row had no value there, and signoff counts a row with a missing value as an error rather than as a fail. With the fault, the plate of the miswired refresh capacitor has no DC path in the held phase 2, since both of its switches are open. ota_fd_ac now sets `.option rshunt=1e12`, 1 TOhm from every node to ground, which gives that plate a DC level. On the patched copy the four corners then read -313, -277, -222 and -321 mV (tt, ss_hot, ss_cold, ff_cold), all outside the band. On the sound cells the option moved the gain by under 0.001 dB and the held common mode by under 0.2 mV.
