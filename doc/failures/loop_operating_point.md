# Loop and settle benches find no operating point

## What was seen

The first run of `signoff sim signoff/biquad.toml settle --corner tt` stopped before its transient: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point all failed, although the integrator's nodes were set by `.ic`. The first runs of the loop bench, whose integrators were held by 1 GOhm as the architecture proposes, failed the same way in every clock phase.

For the loop bench, `.nodeset` on the clock nets, on every node of the clock generator, and even on every node of a solved transient did not help. Looser tolerances (abstol 1e-10, vntol 1e-4) with a 1 TOhm shunt on every node solved tt, ss_hot and ff_cold, but some phase at ss_cold still failed, and which one changed with each option tried. The same network with its clock generator replaced by ideal phase sources (a debugging run, not a bench) solved in all 16 cases, and with the clock generator's NAND latch cut, all but one.

## Cause

Newton iteration does not settle the clock generator's latch and long-channel chains together with the switches that they drive and the two held integrator loops. In the clock generator alone, only true gmin stepping or source stepping reaches the solution.

## Fix

The settle bench holds the eight clock nets with `.ic` at their phase 1 levels for its operating point, as the whole-filter decks do, and releases them at the first time step. The loop bench takes its operating point from a 15 us pseudo-transient (`optran 0 0 0 10n 15u 0`) that starts with the clock nets at the held phase, so the latch starts in its only state. The holds across the integrating arrays are 1 MOhm instead of 1 GOhm, so the held loops settle within that time. Their pole near 60 kHz lies three decades below the loop crossovers. At tt the eight margins agree within 0.01 degrees with a 1 GOhm run that Newton solved, and all 16 operating points (four corners, two phases, SAR connected and removed) are found, with v1 and vout within 1 mV of VCM.

## Later fix of the loop benches

The pseudo-transient stayed in force for every later `op` and `ac` of each state, so the loop bench ran about twenty 15 us transients of the whole filter a corner, and its 15 us had not quite settled the held loops (v1 and vout 0.2 to 1.6 mV above a 30 us run). Both loop benches (benches/loop.sp and benches/loop_fd.sp) now set every net of the clock generator by `.nodeset` to its held level, written from the clock_level parameter so that alterparam and reset carry it to each state, and turn off ngspice's fallback to a pseudo-transient, so that a state without an operating point fails its row. Newton with gmin stepping then solves every state at the four corners and at ff, 3.0 V, 105 C. The nodesets that failed before were on the clock nets alone or on a solved transient's node values at one phase; these cover all 30 nets of the clock generator at the phase being held. The single-ended margins did not move (within 0.001 deg), and each loop run takes 56 to 90 s instead of 188 to 221 s (design failure note "Loop bench's refusal skips the next SAR state" covers a refusal bug found on the way).
