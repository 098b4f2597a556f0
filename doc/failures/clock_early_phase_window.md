# Clock generator first cut misses the early-to-late gap at ff_cold

## What was seen

The first cut of the clock generator took each early phase from the middle of its delay chain and each late phase from the end, so both edges of a late phase trailed the early one by the same two slow inverters. A transient of the cell driving 16 tgate instances on each late phase and 8 on each early phase, with a 5 MHz bench clock through 200 Ohm, gave:

| Corner | Non-overlap (ns) | Early-to-late fall (ns) | Settling window (ns) |
| --- | --- | --- | --- |
| tt | 2.55 | 1.41 | 94.7 |
| ff_cold | 2.22 | 0.96 | 95.9 |
| ss_hot | 4.79 | 2.17 | 90.9 |

The early-to-late gap at ff_cold was under the architecture's 1 ns, and lengthening the chain to fix it would have pushed the ss_hot window (late phase rising to early phase falling) under 90 ns.

## Cause

A late phase that rises after its early phase spends the early-to-late gap a second time at the start of the phase. Only the falling order matters for bottom-plate sampling.

## Fix

Each late phase now comes from a NAND of the early and late taps, so it rises with the early tap and falls with the late one. The gap is then spent once, and the last two delay stages could be lengthened (2.1 um) for margin at ff_cold. The same transient now gives a non-overlap of 2.4 to 5.4 ns, an early-to-late gap of 1.2 to 2.7 ns and a window of at least 91.2 ns over the four corners.
