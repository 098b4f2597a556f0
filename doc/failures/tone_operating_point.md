# Tone and model step benches reach their operating point only through fallbacks

## What was seen

The whole-filter tone bench (filter_tone) starts from `.ic` on both integrators, both summing nodes and the clock generator's eight phase nets. Its operating point needed ngspice's dynamic gmin stepping at every corner. With a reduced extraction of the OTA core whose input pair's fingers were dealt to five instances a side (layout/reduce.py with `--instances inp=5 --instances inn=5`), the same core with its fingers grouped differently, Newton, dynamic gmin stepping, true gmin stepping, source stepping and the pseudo-transient all failed at tt ("Transient op failed, timestep too small"), and the rows had no value. A reduced extraction with the pair in five instances a side, the mirror in three and the folding sources in four failed in the same way at tt, in filter_tone and in the model bench's transistor step (model_step). The fully differential tone bench (filter_fd_tone) needed dynamic gmin stepping in both of its operating points at every corner.

## Cause

There are two causes.

1. Newton does not converge from a flat start. With only the clock generator's nets set to their held levels, as in the loop benches, the bias network and the OTA cores still ran to tens or thousands of volts within ngspice's 100 iterations. Gmin stepping was needed at every corner, and with the pair in five instances it failed as before.
2. With the clock generator, the bias network and both cores started near their levels, Newton converged at every node at tt but failed on the branch current of the common-mode source. That 1.5 V source behind 200 Ohm carries only about 1 pA of leakage. From one iteration to the next this current alternated between 0.70 and 1.71 pA, and ngspice's test requires the change to stay below reltol times the current plus abstol (1 pA). Whether the alternation stays under 1 pA depends on the netlist: at tt it did with Magic's netlist and with the fully merged reduced netlist, but not with the two netlists whose pair was dealt to five instances. Gmin stepping, source stepping and the pseudo-transient all end in the same test, so all of them failed.

## Fix

Both single-ended decks (benches/filter_tone.sp and benches/model_step.sp) and the fully differential deck (benches/filter_fd_tone.sp) keep their `.ic` lines and add `.nodeset` on every other net of the clock generator, the bias network and both OTA cores:

| Nets | Start level |
| --- | --- |
| 24 nets of the clock generator: buffer, latch, both chains and drivers | their phase 2 level (clk low), 0 or vdd |
| nand1 and wide2x in the clock generator, which sit between two off devices (0.05 to 1.45 V over the corners) | 1.2 V |
| The bias network, and in the fully differential filter its common-mode reference | fixed levels, or vdd less a fixed drop |
| The internal nets of both OTA cores | fixed levels, or vdd less a fixed drop |

Each fixed level lies within 70 mV (single-ended) or 0.12 V (fully differential) of the operating point at all four corners. Each deck turns off the pseudo-transient with `optran 1 1 1 0 1u 0`, as the loop benches do, so if Newton, gmin stepping and source stepping find no point, the run fails. In filter_fd_tone the setting still holds after the `reset` between its two transients: a hand run of a failing deck showed no "Transient op" line after `reset`. Both single-ended decks also drive vcm from the Norton form of the same source (`icommon 0 vcm {vcm / 200}` with 200 Ohm from vcm to ground). The network sees the same circuit, and the wobbling current no longer enters a convergence test. The fully differential deck keeps its voltage source. On the schematic it converged by Newton at every corner, while the Norton form needed gmin stepping at ff_cold.

Hand runs of the operating point alone (a 20 ns transient) show how much margin the levels have. With the netlist whose pair, mirror and sources were dealt to 5, 3 and 4 instances, Magic's netlist and the one with the pair alone in five instances, at the four corners, filter_tone was solved by Newton in all 12 cases. It stayed that way with every bias and core level moved down by 60 or 100 mV. When the levels were moved up by 60 mV, ss_cold needed gmin stepping with all three netlists. model_step was solved by Newton in 11 of the 12 cases and needed gmin stepping (which completed) with the pair alone in five instances at ff_cold. The other attempts all left gmin stepping in the log: nodesets on the clock generator alone, on the clock generator with the bias network, or on the clock generator with the cores, and `itl1=1000`. The model bench's block runs (model_nodes, model_transfer and model_settle) have no `.ic` start, are not changed here, and still reach their operating points by dynamic gmin stepping.

## Figures before and after

Each row is one `signoff sim` command, run before and after the change. The logs are searched for "gmin stepping", "source stepping" and "Transient op". The single-ended OTA core is extracted and the fully differential filter is the schematic.

| Command | Before | After |
| --- | --- | --- |
| `signoff sim signoff/biquad.toml filter_tone --corner tt,ss_hot,ss_cold,ff_cold -j 2`, pair, mirror and sources in 5, 3 and 4 instances | tt failed (every fallback); dynamic gmin stepping at the other three | Newton at all four |
| the same with `-D ota_netlist=` the fully merged reduced netlist | dynamic gmin stepping at all four | Newton at all four |
| `signoff sim signoff/biquad.toml filter_tone -D ota_netlist=NETLIST --corner tt -j 1`, pair alone in five instances | failed (every fallback) | Newton |
| `signoff sim signoff/biquad.toml filter_tone -D ota_netlist=build/extracted/ota.spice --corner tt -j 1` | not run | Newton |
| `signoff sim signoff/biquad.toml model --corner tt,ss_hot -j 2` | model_step failed at tt (every fallback); dynamic gmin stepping at ss_hot | Newton at both |
| `signoff sim signoff/biquad_fd.toml filter_fd_tone --corner tt,ss_hot,ss_cold,ff_cold -j 2` | dynamic gmin stepping in both operating points at all four | Newton at all four |

The next table gives filter_tone's response error in dB (before, then after). The supply power (3.2367, 2.8557, 2.8777 and 3.6767 mW) and v1_peak_ratio did not change in their printed digits.

| Netlist | tt | ss_hot | ss_cold | ff_cold |
| --- | --- | --- | --- | --- |
| pair, mirror and sources in 5, 3 and 4 instances | no value, then 0.15099 | 0.13926, then 0.13937 | 0.14226, then 0.14208 | 0.16997, then 0.16982 |
| fully merged | 0.15240, then 0.15224 | 0.13933, then 0.13896 | 0.14196, then 0.14214 | 0.16942, then 0.16951 |
| pair alone in five instances | no value, then 0.15172 | | | |
| Magic's own | 0.15173 (after only) | | | |

The response moved by at most 0.00037 dB. Over the window, vout differs between the two runs by at most 10 to 30 uV at the sampling instants, about reltol (1e-4) of its swing. A start within Newton's tolerance of the gmin-stepped point, together with the changed time steps, accounts for this.

For the model at ss_hot, level_error_pct reads 0.0025379 before and 0.0023962 after, settle_error_pct 0.005145 and 0.008432, transistor_level_v 1.9984 in both, transistor_settle_us 10.630 and 10.628, and settle_window_ns 91.103 and 91.102. Every other printed figure is the same in both runs. The 2 ns change in the transistor's 1 % settling time is a linear interpolation between readings 200 ns apart, where the transistor level differs by 1 uV (1.998402 against 1.998401 V). At tt the model after the change reads level_error_pct 0.06086 and settle_error_pct 0.018137, with no value before.

In filter_fd_tone the response error, the power, v1_peak_v and v1_peak_ratio did not change in their printed digits at any corner. The response error is 0.05223, 0.05486 (0.05485 after), 0.05382 and 0.05136 dB, and the power is 5.546, 4.9912, 4.9828 and 6.1305 mW at tt, ss_hot, ss_cold and ff_cold. The largest output common-mode error moved from 1.1649 to 1.1302 mV at tt, 1.0146 to 1.0166 mV at ss_hot, 1.8122 to 1.8173 mV at ss_cold and 3.0995 to 3.1094 mV at ff_cold, against a limit of 30 mV. Its mean over the window moved by at most 0.014 mV. The common mode is held by charge on the switched-capacitor feedback's ctrl nodes, and the difference between the two runs wanders by about ±50 uV over the whole record and does not decay from the start. The differential output agrees within 0.3 uV at tt and 0.07 uV at ff_cold, so this difference is integration noise of the common mode and not a different start.

## The loop bench

The loop bench (benches/loop.sp) finds the operating point of each held clock state by Newton from nodesets on the clock generator, with gmin stepping where it needs it and the pseudo-transient off. On the reduced extraction whose input pair, mirror and folding sources keep 3, 3 and 4 instances, its first state (phase 1, SAR connected) at tt failed in `make test` by .ci/run on a clean clone of ada307e: Newton, both gmin steppings and source stepping all gave up, so the row loop_stability had no value at tt. Its common-mode source is the same 1.5 V source behind 200 Ohm. Driven by the Norton form, as in the tone and step benches, every state at every corner solves again by dynamic gmin stepping (`signoff sim signoff/biquad.toml loop --corner tt,ss_hot,ss_cold,ff_cold -j 4`), and the margins at ss_hot, ss_cold, ff_cold and the crossing ff, 3.0 V, 105 C equal those of that CI run in every printed digit. Nodesets on the bias network and both cores, as in the tone bench, were tried as well and changed nothing, so the deck does without them.
