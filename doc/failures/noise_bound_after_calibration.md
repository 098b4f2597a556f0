# Noise bound rises once the program is held to the benches

## What was seen

The program without any bench measurement (the first round of `python3 -m sizer.size`, settle bench at the candidate's own fixed load) finds 87.5 nV/rtHz at 1 kHz feasible, so about 90 nV/rtHz looked reachable for some 10 % more power. After the first round of bench runs the bisection on the noise bound found 131.7 nV/rtHz, and after six rounds, when the calibration had stopped moving, 125.7 nV/rtHz. The first round's candidate read a phase margin of 60.25 degrees at ff_hot on ota_ac (schematic core), 4.7 to 9.3 degrees of lag beyond the program's three-pole model, and a settling of 94.2 ns at ss_hot, 1.20 times the program's figure.

## Cause

The noise row is bought with input, folding-source and mirror area. The larger pair adds gate capacitance on the summing node (0.34 pF without the noise row, 0.58 pF with it held at 126 nV/rtHz) and drain capacitance on the folding nodes. That lowers the settle loop's feedback factor and the folding pole, and the phase margin at ff_hot and the settling at ss_hot already bind. The uncalibrated program counts neither the excess lag that ota_ac shows nor the 1.23 ratio of settle's figure to its own model, so it prices the noise too low. At 60 nV/rtHz the calibrated phase-one problem misses by a factor of 1.31 and names the phase margin at ff_hot (share 0.37), the noise row (0.24), the settling at ss_hot (0.12) and the shortest pMOS cascode length (0.12).

## Fix

Each bench round of the sizer now bisects the noise bound with the phase-one problem deciding feasibility, and holds the lowest feasible bound rounded up to a whole nV/rtHz. The converged design holds 126 nV/rtHz at tt, with a dual of 0.168 and 6.3 % more power than the same program without the noise row (sizer/ota_sizes.toml, [noise_row]). `signoff sim signoff/biquad.toml ota_noise` reads 107.8 to 141.0 nV/rtHz on the extracted core (123.2 at tt, worst at ss_hot), so the stretch row of 60 nV/rtHz stays missed.
