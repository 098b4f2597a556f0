# Whole-filter operating point

## What was seen

The first run of `signoff sim signoff/biquad.toml filter_dc --corner tt` stopped before its transient began. The deck started from `.ic` on both integrating arrays, as the architecture prescribes. ngspice reported `Transient op failed, timestep too small` and `trouble with node "ibias"`, after dynamic gmin stepping, true gmin stepping and source stepping had all failed. The clock generator alone converged only by source stepping. With the clock generator replaced by ideal phase sources (a debugging run, not a bench) the same filter converged at once.

A start with `uic` ran, but v1 and vout reached 2.75 V and 2.68 V in the first 150 ns while the bias came up, so the arrays did not start discharged.

## Cause

The clock generator's long-channel delay chains and its NAND latch make a chain of high-gain stages that Newton iteration does not settle from a flat start. With the two OTAs and the switches around it, neither gmin stepping nor source stepping reaches a solution.

## Fix

The whole-filter decks also hold the eight phase nets with `.ic` at the levels that clk low gives them (phase 2 on). The operating point is then solved with the latch's outputs fixed, and the transient releases them at its start. In the run that followed at tt, vout stayed within 0.3 mV of vcm until the first phase 1, and its readings over both levels stayed within 2 mV of the charge model's. Any other deck that simulates the whole filter from an operating point needs the same two lines.
