# Loop and settle benches find no operating point

## What was seen

The first run of `signoff sim signoff/biquad.toml settle --corner tt` stopped before its transient: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, although the integrator's nodes were set by `.ic`. The first runs of the loop bench, whose integrators were held by 1 GOhm as the architecture proposes, failed the same way in every clock phase.

For the loop bench, `.nodeset` on the clock nets, on every node of the clock generator, and even on every node of a solved transient did not help. Looser tolerances (abstol 1e-10, vntol 1e-4) with a 1 TOhm shunt on every node solved tt, ss_hot and ff_cold, but some phase at ss_cold still failed, and which one changed with each option tried. The same network with its clock generator replaced by ideal phase sources (a debugging run, not a bench) solved in all 16 cases, and with the clock generator's NAND latch cut, all but one.

## Cause

Newton iteration does not settle the clock generator's latch and long-channel chains together with the switches that they drive and the two held integrator loops. In the clock generator alone, only true gmin stepping or source stepping reaches the solution.

## Fix

The settle bench holds the eight clock nets with `.ic` at their phase 1 levels for its operating point, as the whole-filter decks do, and releases them at the first time step. The loop bench takes its operating point from a 15 us pseudo-transient (`optran 0 0 0 10n 15u 0`) that starts with the clock nets at the held phase, so the latch starts in its only state. The holds across the integrating arrays are 1 MOhm instead of 1 GOhm, so the held loops settle within that time. Their pole near 60 kHz lies three decades below the loop crossovers. At tt the eight margins agree within 0.01 degrees with a 1 GOhm run that Newton solved, and all 16 operating points (four corners, two phases, SAR connected and removed) are found, with v1 and vout within 1 mV of VCM.
