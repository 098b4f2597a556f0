# Clock generator benches start from an unpowered operating point that is not zero

## What was seen

At ss_cold, the clkgen bench's operating point failed Newton, gmin stepping and source stepping, and ngspice's pseudo-transient fallback found it ("Transient op finished"). That left the clock generator's NAND latch to start in whatever state the fallback reached. The printed t=0 solution of both clock benches (clkgen and clkgen_fd) had the supply at 0 V but high_source and low_source at 1.5 V at every corner, although both follow the supply's ramp from zero.

## Cause

ngspice strips the braces of a parameter expression in a B source without grouping it. `v = {vcm + 0.5} * v(shape)` therefore reads `vcm + 0.5 * v(shape)`, and `{vcm - 0.5}` reads `vcm - 0.5 * v(shape)`. Both sources sat at vcm before the supply rose, so the switches' far sides were driven to 1.5 V through their source resistors while the supply was at 0 V. That operating point is far from trivial, and the ramp was not the start from zero that it seemed.

## Fix

Both benches now bracket each level, `({vcm + 0.5}) * v(shape)`, so every source is at zero at t=0. Newton then solves the operating point directly at all four corners. Every node and branch current reads 0 with no gmin or source stepping, and the latch's state follows from the clock's level as the supply ramps. Both benches also turn off the pseudo-transient fallback with `optran 1 1 1 0 1u 0`, as the loop benches do. An operating point that Newton does not find now aborts ngspice's transient, and the run fails. A hand run of the ss_cold deck with the old sources and the fallback turned off ended in "tran simulation(s) aborted", and clkgen_measure found no record.

The figures come from `signoff sim signoff/biquad.toml clkgen --corner tt,ss_hot,ss_cold,ff_cold -j 2` and `signoff sim signoff/biquad_fd.toml clkgen_fd --corner tt,ss_hot,ss_cold,ff_cold -j 2`, before and after the fix, on the schematic. Each row's worst figure over the four corners is in the table below.

| Row | Limit | clkgen before | clkgen after | clkgen_fd before and after |
| --- | --- | --- | --- | --- |
| Non-overlap | at least 1.5 ns | 2.8224 ns, ff_cold | 2.8224 ns, ff_cold | 2.8626 ns, ff_cold |
| Early phase lead | at least 1.0 ns | 1.0782 ns, ff_cold | 1.0782 ns, ff_cold | 1.0129 ns, ff_cold |
| Settling window | at least 90 ns | 91.447 ns, ss_hot | 91.445 ns, ss_hot | 91.453 ns, ss_hot |
| Phase nets low, highest level | at most 30 mV | 4.8272 mV, ff_cold | 4.8272 mV, ff_cold | 6.7686 mV, ff_cold |
| Phase nets high, drop below vdd | at most 30 mV | 2.6315 mV, ss_cold | 2.6319 mV, ss_cold | 11.283 mV, ss_hot |

No clkgen figure moved by more than 0.003 ns or 0.03 mV at any corner, the complement skew and the edge time included. No clkgen_fd figure moved in its printed digits. The clkgen_fd bench had found its operating point by Newton at every corner before the fix, but from the same wrong sources and with the fallback still on.
