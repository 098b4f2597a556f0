# Whole-filter run time

## What was seen

The whole-filter benches take about twice the architecture's 3 minutes of CPU time for one bench run at the slowest corner. These are ngspice's analysis times from `signoff sim signoff/biquad.toml BENCH --corner CORNER` on the schematic:

| Bench | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| filter_dc (2 × 19.95 us) | 346 s | 365 s | 385 s | 409 s |
| filter_tone (38.2 us) | 347 s | 358 s | 357 s | 393 s |

## Cause

A run solves about 1300 circuit equations with about 140 PSP transistors, 70 of them in the clock generator. Each 200 ns clock period needs about 460 accepted time points, and all but about 30 of them fall around the edges of the eight clock phases. Each point takes about four Newton iterations, and device evaluation takes 85 % of the time. The records can't be shortened, because each DC level must settle from discharged arrays for at least 18 us and the tone window needs 18 us of start-up before 20 us of whole tone periods.

## Fix

The transient's step is 5 ns, which caps the time step in the quiet part of each phase and saved 15 % against a 1 ns step. Nothing in the design is changed for run time. You should budget about 7 CPU minutes for each whole-filter run, so the four corners of both benches take about 50 CPU minutes, or about 7 minutes of CI on 8 cores.

The tone bench was shortened later. It now starts from the three tones' steady state on the charge model (python3 filter/tone_start.py) with its window at 6.1 us, 26.2 us in all, because start-up from power-up is shown by filter_dc's filter_startup row. Its figures agree with the former 38.2 us record within 0.0021 dB and 0.01 mW at tt and ss_hot (doc/verification.rst, Run time).
