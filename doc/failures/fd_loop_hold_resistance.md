# Sense capacitors held through 1 GOhm leave the loop bench's common mode off

## What was seen

The plan holds each CMFB sense capacitor at vcm - vref through a bench source and at least 1 GOhm, so that the held-clock loop bench has an operating point. In the first cut of the bench, which found its operating point by a 15 us pseudo-transient (`optran 0 0 0 10n 15u 0`), `signoff sim signoff/biquad_fd.toml loop_fd --corner tt` with 1 GOhm held both OTAs' output common mode 0.37 to 0.46 V below vcm in all four phase and SAR states, and the measurement refused every figure. A path of 1 MOhm from each summing node to vcm did not move them. At the crossing (3.0 V, 105 C) v1's common mode sat 0.49 V low. A debugging copy of the deck printed ctrl 1.0 mV above vref, while the hold sources asked for 0.4 V less. Replacing the four 1 GOhm holds by 1 MOhm in that copy put both common modes within 0.5 mV of vcm. A 4 ms pseudo-transient with 1 GOhm did not finish in 15 minutes, and an `.ic` on ctrl is not used by the pseudo-transient.

The bench then ran with 1 MOhm holds, whose pole near 200 kHz lies only a decade below the common-mode crossovers. The pseudo-transient stayed in force for every later `op` and `ac`, so each run took 177 to 263 s, of which ngspice's analysis time counted only 37 to 42 s.

## Cause

Newton did not solve the clock generator from a flat start, so the operating point was the end of a pseudo-transient. ctrl carries about 1.5 pF of sense capacitors, refresh capacitors and sink gates, so two 1 GOhm holds in parallel settle it with a 0.75 ms time constant, fifty times the pseudo-transient. The outputs' common mode moves about 300 mV for each mV of ctrl, so ctrl must sit within about 0.1 mV of its DC level.

## Fix

The bench finds each operating point by Newton. A `.nodeset` puts every net of the clock generator at its held level, written from clock_level so that each state gets its own, and ngspice's gmin stepping does the rest. The fallback to a pseudo-transient is turned off, so a state without an operating point fails. A DC solution has no time constant, so the holds are 1 GOhm again, and their pole near 200 Hz lies five decades below the common-mode crossovers. The margins, 1 MOhm pseudo-transient against 1 GOhm Newton (schematic):

| Corner | Differential (deg) | Common mode (deg) | Held common mode (mV) | ngspice elapsed (s) |
| --- | --- | --- | --- | --- |
| tt | 76.61, 76.67 | 76.14, 76.31 | 0.42, 0.38 | 235, 51 |
| ss_cold | 76.71, 76.78 | 75.11, 75.27 | 1.61, 1.62 | 177, 52 |
| ss_hot | 77.62, 77.68 | 74.52, 74.72 | 1.08, 13.48 | 263, 38 |
| ff_cold | 75.44, 75.44 | 77.94, 78.03 | 1.79, 0.34 | 207, 51 |
| ff, 3.0 V, 105 C | 76.62, 76.62 | 75.72, 75.84 | 1.01, 22.44 | 235, 66 |

The worst margins moved by 0.2 degrees or less. The second OTA's common-mode loop in phase 1 with the SAR connected, whose crossover is the lowest (28 MHz at tt), moved by 0.7 to 1.2 degrees at every corner, cold ones included, which points to the 1 MOhm holds' pole rather than to the offset below.

At 105 C the holds carry the switches' leakage into ctrl, read from the operating point as the holds' current: at ss_hot 8 pA in phase 1 and 25 pA in phase 2, which across two 1 GOhm holds in parallel put the outputs' common mode 5 and 13 mV low; at ff, 3.0 V, 105 C 23 and 43 pA put it 13 and 22 mV low, 8 mV inside the bench's ±30 mV refusal band. In the running filter the refresh capacitors reset ctrl every period, so this offset belongs to the bench alone.

## Later: 10 MOhm from grounded sources

At ff, 3.6 V, 105 C with cap bcs the leakage into ctrl reached 57 pA in phase 1 and 80 pA in phase 2, and through the two 1 GOhm holds it put the held output common mode of ota_fd_ac 40.5 mV low, so ota_fd_ac and loop_fd refused every figure at that crossing. Every FD bench that holds ctrl (ota_fd_ac, loop_fd and the FD sizer's operating-point deck) now holds each sense capacitor through 10 MOhm from a source referred to ground, `bhold_p hold_p 0 v = v(outp) - v(vcm) + v(vref)`, so that the hold's current stays off the outputs. The leakage then moves the held common mode by under 0.5 mV, and the holds' pole (13 to 20 kHz with 1.6 to 2.4 pF on ctrl) lies three decades under the lowest common-mode crossover, 23.8 MHz at ss_hot, which loop_fd now prints as cm_crossover_mhz. The loop margins moved by 0.12 degrees or less at every corner. The crossing row fd_ota_output_cm_fast_hot holds the held common mode at ff, 3.6 V, 105 C within its ±30 mV band.
