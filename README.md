# logsize-biquad

logsize-biquad is a second-order switched-capacitor low-pass filter that drives the SAR ADC input of a microcontroller. It is a Fleischer-Laker biquad of two integrators, clocked at 5 MHz, with a 100 kHz Butterworth response (Q 0.7071) and a DC gain of 0 dB set by the ratio of two capacitors of the same number of units, with no trim. It is built in IHP SG13G2 from sg13_hv MOS transistors and cap_cmim capacitors, and works from 3.0 to 3.6 V and -40 to 105 C. Its folded-cascode OTAs are sized by a geometric program on monomial fits of the kit's own devices, with each constraint's sensitivity read from the dual. The load terms are condensed round by round, and each round's program is solved to its global optimum. Between rounds the sizer runs the project's own OTA benches on the design it found and holds the next program to what they show: how the bias currents track at each corner, the phase lag beyond the pole model, and the settling against the model's. Their offset models carry the kit's per-instance length and width draws and are scaled by the offset pooled over seeds other than the offset rows' (`make offset-pool`).

The repository holds two products. The single-ended filter `biquad` is signed off against the specification's rows (`signoff/biquad.toml`, with its drawn OTA core in `signoff/ota.toml`). Its real-number SystemVerilog model (model/biquad.sv) serves the chip's simulations and carries the long frequency and distortion records, and its datasheet is doc/datasheet.rst. The fully differential filter `biquad_fd` is built beside it for a SAR with a differential input, with switched-capacitor common-mode feedback and OTAs sized by the same program. Its OTA core is drawn and signed off in `signoff/ota_fd.toml`, and the filter is held by rows of the project's own in `signoff/biquad_fd.toml`, on the extracted core, which carry the specification's limits in differential form. A change to a cell that both use (tgate, clkgen) reruns both.

## Single-ended filter (biquad)

### Block diagram

```
 ibias (10 uA in) ─► bias ──vbn vbnc vbp vbpc──────────────► both OTAs
 clk (5 MHz) ──────► clkgen ──p1 p1e p2 p2e and complements──► every tgate

 vin ─► tgate/cap_cmim input ─► ota 1 ─ v1 ─► tgate/cap_cmim coupling ─► ota 2 ─► vout ─► SAR (2 pF)
              ▲                  (51-unit array)                        (51-unit array) │
              └─────────── switched-capacitor feedback and damping ◄────────────────────┘
 vcm (1.5 V) ─► non-inverting OTA inputs and the reference plate of every switched capacitor
```

### Pins

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vdd | supply | 3.0 to 3.6 V | the only supply, also for the clock drivers |
| vss | ground | 0 V | substrate and ground |
| vin | input | VCM ± 0.5 V | signal, sampled by a switched capacitor |
| vout | output | VCM ± 0.5 V | filter output, valid at the end of phase 2 (clk rising), loaded by the SAR's 2 pF |
| vcm | input | 1.5 V | common-mode reference, decoupled inside the IP |
| ibias | input | 10 uA into the pin | bias current, sunk by an nMOS diode |
| clk | input | 0 to vdd, 5 MHz, 50 % | clock; phase 1 follows clk high, delayed by the clock generator, and ends a few ns after clk falls |

Connect the SAR's sampling capacitor to vout no earlier than 10 ns after clk falls, and end its tracking at the rising edge of clk, where vout is valid. A sampler that connects before phase 1 has ended, or late in phase 1, pulls vout while the feedback branch still joins it to the first summing node. The first integrator takes in that charge, the output's DC level moves by hundreds of millivolts, and the filter fails its DC gain row. The 10 ns is a usage limit, not a measured figure: every filter bench loads vout with a fixed 2 pF.

### Results

The figures below come from one run of `make test` by `.ci/run` on a clean clone of 13ad707 with an empty HOME on 2026-12-26 (`signoff run signoff/biquad.toml` and `signoff run signoff/ota.toml`, both SIGNOFF PASS). The OTA core is drawn and extracted (capacitance only). The row of signoff/ota.toml simulates Magic's netlist of it, one transistor a finger. Every row of signoff/biquad.toml simulates the reduced extraction of the same netlist (layout/reduce.py), in which parallel fingers are merged into a few instances and the dummies dropped, and which keeps every wiring capacitor (doc/layout.rst, Reduced extraction). The bias network, the switches and the clock generator are simulated from their schematics. Each figure is the worst over the four corners (tt, ss_hot, ss_cold, ff_cold) unless the row names one corner. The sizer's predictions come from `make size` (sizer/ota_sizes.toml, rebuilt equal in the same run). They are model figures from the program's device fits, operating points of the sized core and the tgate, and the sizer's own runs of the OTA benches on the schematic. The page doc/sizer_against_benches.rst sets each beside the benches at every corner and crossing. The datasheet is doc/datasheet.rst.

| Row | Limit | Worst figure | Corner | Source | Sizer's prediction |
| --- | --- | --- | --- | --- | --- |
| OTA DC gain | at least 66 dB | 68.21 dB | ss_cold | extracted | 68.02 dB at ss_cold |
| OTA DC gain, signoff/ota.toml | at least 66 dB | 68.21 dB | ss_cold | extracted | 68.02 dB at ss_cold |
| OTA DC gain at the ends of the vcm ± 0.6 V swing (own row) | at least 60 dB | 67.30 dB | ss_cold | extracted | 66.69 dB at ss_cold |
| OTA unity-gain frequency into 2 pF | at least 40 MHz | 105.5 MHz | ss_hot | extracted | 104.3 MHz at ss_hot |
| OTA phase margin into 2 pF | at least 60 deg | 66.19 deg | ff_cold | extracted | 63.81 deg at ff_cold |
| OTA phase margin at ff, 3.0 V, 105 C, cap bcs | at least 60 deg | 65.64 deg | crossing | extracted | 63.47 deg |
| OTA offset sigma, 40 seeds | at most 3 mV | 1.28 mV | tt | extracted | 1.51 mV (schematic, scaled by the pooled runs) |
| Filter DC gain, two levels | 0 ± 0.1 dB | -0.0074 dB | ss_cold | extracted OTA | exactly 0 dB from the unit counts |
| Response against Butterworth at 50, 100, 200 kHz, typical | at most 0.2 dB | 0.151 dB | tt | extracted OTA | 0.038 dB from the unit counts |
| Response against Butterworth, every corner | at most 0.2 dB | 0.170 dB | ff_cold | extracted OTA | 0.038 dB from the unit counts |
| Supply power | at most 7 mW | 3.21 mW | tt | extracted OTA | 3.00 mW for the two cores alone |
| Settling to 0.1 % of a 1 V step | at most 90 ns | 80.0 ns | ss_hot | extracted | 80.0 ns at ss_hot |
| Loop phase margin in the filter, worst of eight | at least 60 deg | 69.52 deg | ff_cold | extracted OTA | 63.61 deg at the crossing, hold phase |
| Loop phase margin at ff, 3.0 V, 105 C, cap bcs | at least 60 deg | 68.42 deg | crossing | extracted OTA | 63.61 deg, hold phase |
| Clock non-overlap (own row) | at least 1.5 ns | 2.82 ns | ff_cold | schematic | |
| Early phase lead (own row) | at least 1.0 ns | 1.078 ns | ff_cold | schematic | |
| Settling window (own row) | at least 90 ns | 91.45 ns | ss_hot | schematic | |
| Phase nets low, highest level (own row) | at most 30 mV | 4.8 mV | ff_cold | schematic | |
| Phase nets high, drop below vdd (own row) | at most 30 mV | 2.6 mV | ss_cold | schematic | |
| Power-up, vout within 2 mV (own row) | at most 14 us | 12.50 us | every corner | extracted OTA | |
| Model's settled level against the transistors | at most 0.5 % | 0.159 % | ff_cold | model against extracted OTA | |
| Model's 1 % settling time against the transistors | at most 10 % | 0.036 % | tt | model against extracted OTA | |
| Stretch: OTA input noise at 1 kHz | at most 60 nV/rtHz | 141.0 nV/rtHz, missed | ss_hot | extracted (.noise estimate) | 126.7 nV/rtHz at tt |
| Stretch: THD of 1 Vpp at 10 kHz | at most -70 dBc | -98.6 dBc | ff_cold | model | |

"Extracted" marks a row of the OTA core alone on its extracted netlist, and "extracted OTA" a whole-filter row in which both OTA cores are the extracted netlist and the other blocks their schematics; in signoff/biquad.toml that netlist is the reduced extraction. "Model against extracted OTA" compares the real-number model, whose parameters come from the model bench's own block runs at that corner, with the transistor filter's response to a 1 V step. In the model bench of the same run, the model runs that step about 240 to 370 times as fast as ngspice runs the transistor filter on the reduced extraction. signoff's own tables label every figure of signoff/biquad.toml "schematic", the model's THD too; the OTA core in those runs is the reduced extraction (build/signoff/biquad/netlists/ota.spice) and the THD is the model's. `signoff/pending` holds a 'tool:' row for that labelling. The settle bench carries the filter's own 34 units of fixed load, the sizer's count (the design failure note "Settle bench carries more fixed load than the filter").

The offset row reads 1.28 mV over its 40 samples on the reduced extraction. No set of 40 is typical, so the sizer scales its offset model by a pooled sigma from other seeds, 1.51 mV over 120 samples on the schematic, which it sizes (`make offset-pool`, doc/verification.rst, Pooled offset). On the reduced extraction of the core before its last resizing, 1920 samples from other seeds read 1.40 mV, and 1.38 mV on Magic's netlist (doc/verification.rst, Reduced extraction, from `make reduced-compare`).

filter_dc also prints the filter's output offset without mismatch, the mean of its two settled outputs less the mean of its two inputs. It has no row and no limit, and reads -1.09 mV at tt and -2.12 to -0.48 mV over the corners (most negative at ff_cold, extracted OTA, same run). It cancels in any two-level measurement.

The noise stretch is out of reach with the binding rows held. The sizer holds 127 nV/rtHz at tt, a whole step above the lowest bound it finds feasible (125.3 nV/rtHz) and the bound it held in an earlier round of its calibration, at 5.5 % more power than without it, and its phase-one problem misses 60 nV/rtHz by a factor of 1.31 (model figures, sizer/ota_sizes.toml) (the design failure notes "Noise stretch is out of reach at the OTA's binding rows" and "Noise bound rises once the program is held to the benches"). The specification asks for the noise estimate on the schematic, and the noise bench runs on the extracted core with the other OTA rows, so its figure includes the layout's wiring.

The extracted netlist counts the fringe between each capacitor unit's own plates twice (0.54 fF a unit, 1.1 % of each integrating array, from `signoff extract` of the drawn core), once in the kit's cap_cmim model and once in the extraction, so the response rows read pessimistic. On the charge model (a model), arrays 1.1 % larger move the largest deviation at 50, 100 and 200 kHz from 0.038 dB to 0.137 dB (doc/layout.rst and the design failure note "Filter response misses with the extracted OTA core").

The whole `make test`, which signs off both products side by side, took 23.7 minutes and 133 CPU-minutes on eight cores in that run; runs of the same work on this machine have taken 122 to 157 CPU-minutes, within CI's budget of 30 minutes and 200 CPU-minutes (the run of 737edea, with the FD core drawn, took 23.6 minutes and 132.6 CPU-minutes), and it took 30.5 minutes and 205 CPU-minutes in the run of 4cdc83a with the single-ended core on Magic's netlist (doc/verification.rst, Run time of both products). The run of `make test` by `.ci/run` on a clean clone of c747db0 with an empty HOME on 2026-12-27 took 42.6 minutes and 237 CPU-minutes, over that budget, on the circuits and decks of 737edea; both products' ngspice time rose alike, 1.7 and 1.9 times, so the machine ran slower (signoff/pending, ci_time). On Magic's netlist a tone run took 2.3 times as long as on the reduced extraction, which takes 1.2 times its schematic run (doc/verification.rst, Reduced extraction). Both planted circuit faults of the single-ended product are caught in it: the vbnc diode's gate on vbn by ota_gain (40.3 dB at ff_cold), and a tail bias diode typed at twice its width by settling (127.6 ns at ss_hot). The crossings (`make crossings`) and the DC gain under mismatch (`make mismatch`) are recorded in doc/verification.rst, and the layout in doc/layout.rst.

## Fully differential filter (biquad_fd)

The fully differential filter is two copies of the single-ended network, one a side, around two fully differential folded-cascode OTAs (cells/ota_fd.spice). Each side keeps the single-ended unit counts (input 5, feedback 5, coupling 9, damping 10, 51-unit integrating arrays) and phasing, so the differential response is the single-ended one and the differential DC gain is again a ratio of equal unit counts. Each OTA's output common mode is held by a switched-capacitor common-mode feedback (cells/cmfb.spice): sense capacitors from each output to the sinks' gate node ctrl, and refresh capacitors that are charged to vcm − vref on phase 1 and shared with the sense capacitors on phase 2, with no static current. vref comes from a replica of the current that the sinks must carry in bias_fd, so the output common mode settles on vcm without a loop gain to divide its error. Each output slews on at most half the tail, so the FD core runs about 1.6 times the single-ended tail. The switches (tgate) and the clock generator (clkgen) are the single-ended product's cells, unchanged; the FD filter loads each late phase with 16 switches and each early phase with 6.

### Block diagram

```
 ibias (10 uA in) ─► bias_fd ──vbn vbnc vbp vbpc, vref──► both OTA cores and both CMFBs
 clk (5 MHz) ──────► clkgen ──p1 p1e p2 p2e and complements──► every tgate

 vinp/vinn ─► input (5+5) ─► ota_fd 1 ═ v1p/v1n ═► coupling (9+9) ─► ota_fd 2 ═► voutp/voutn ─► SAR (2 pF each side)
                   ▲           │ cmfb 1 (ctrl1)                       │ cmfb 2 (ctrl2)       │
                   └── feedback (5+5) ◄──── damping (10+10) ◄──────────┴──────────────────────┘
 vcm (1.5 V) ─► the reference plate of every switched capacitor and the CMFBs' target
```

### Pins

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vdd | supply | 3.0 to 3.6 V | the only supply, also for the clock drivers |
| vss | ground | 0 V | substrate and ground |
| vinp, vinn | input | vcm ± 0.5 V each, vcm ± 0.25 V common mode | differential signal, ±1 V differential, sampled by switched capacitors |
| voutp, voutn | output | vcm ± 0.5 V each | differential output, valid at the end of phase 2 (clk rising), each side loaded by the SAR's 2 pF |
| vcm | input | 1.5 V | common-mode reference and output common-mode target, decoupled inside the IP |
| ibias | input | 10 uA into the pin | bias current, sunk by an nMOS diode |
| clk | input | 0 to vdd, 5 MHz, 50 % | clock; phase 1 follows clk high, delayed by the clock generator, and ends a few ns after clk falls |

As in the single-ended filter, connect each side's SAR sampling capacitor no earlier than 10 ns after clk falls, and end its tracking at the rising edge of clk. An earlier connection moves the outputs' DC levels by hundreds of millivolts, and the filter fails its differential DC gain row.

### Results

The figures below come from `signoff run signoff/biquad_fd.toml` in one run of `make test` by `.ci/run` on a clean clone of 737edea with an empty HOME on 2026-12-26 (SIGNOFF PASS: spec 27 of 27 rows, the planted fault caught, the FD sizer's result rebuilt equal); an earlier `signoff run` of the same circuits on the working tree read the same figures to the digits shown. The FD OTA core is drawn (layout/ota_fd.tcl, doc/layout.rst), and every row that holds it simulates the reduced extraction of the drawn core (build/reduced/ota_fd.spice, from `signoff extract signoff/ota_fd.toml ota_fd`), with bias_fd, the CMFBs, the switches and the clock generator on their schematics. The Source column says "extracted" where the bench holds the extracted core and the schematic of the rest, and "schematic" where it holds no OTA core. Each figure is the worst over the four corners unless the row names one. The limits are the project's own, and they carry the specification's limits in differential form. The FD program's predictions come from `make size-fd` (sizer/ota_fd_sizes.toml), model figures from the same device fits and its calibration on the FD benches, which run the schematic with the program's wire loads.

| Row | Limit | Worst figure | Corner | Source | FD program's prediction |
| --- | --- | --- | --- | --- | --- |
| OTA differential DC gain, with its CMFB | at least 66 dB | 70.48 dB | ss_hot | extracted | 70.31 dB at ss_hot |
| OTA differential DC gain at the ends of the vcm ± 0.6 V swing | at least 60 dB | 63.62 dB | ss_hot | extracted | 63.52 dB at ss_hot |
| OTA unity-gain frequency into 2 pF a side | at least 40 MHz | 112.9 MHz | ss_hot | extracted | 111.8 MHz at ss_hot |
| OTA phase margin into 2 pF a side | at least 60 deg | 66.85 deg | ff_cold | extracted | 65.65 deg at ff_cold |
| OTA phase margin at ff, 3.0 V, 105 C, cap bcs | at least 60 deg | 67.85 deg | crossing | extracted | |
| OTA held output common mode, with its CMFB | within vcm ± 30 mV | -2.48 mV | ss_hot | extracted | |
| OTA held output common mode at ff, 3.6 V, 105 C, cap bcs | within vcm ± 30 mV | -3.08 mV | crossing | extracted | |
| OTA differential offset sigma, 40 seeds | at most 3 mV | 0.67 mV | tt | extracted | 0.96 mV (scaled by the pooled runs) |
| OTA held output common mode, every one of the same 40 seeds | within vcm ± 30 mV | -8.13 mV | tt, sample 25 | extracted | |
| Settling to 0.1 % of a 2 V differential step | at most 90 ns | 80.97 ns | ss_hot | extracted | 80.52 ns at ss_hot |
| Common mode back within 1 mV after a 1 V kick | at most 45 ns | 38.72 ns | ss_hot | extracted | 35.07 ns at ss_hot |
| Filter differential DC gain, two levels of ±1 V | 0 ± 0.1 dB | -0.0082 dB | ss_hot | extracted | exactly 0 dB from the unit counts |
| Response against Butterworth at 50, 100, 200 kHz, typical | at most 0.2 dB | 0.138 dB | tt | extracted | 0.038 dB from the unit counts |
| Response against Butterworth, every corner | at most 0.2 dB | 0.154 dB | ff_cold | extracted | 0.038 dB from the unit counts |
| Supply power | at most 7 mW | 5.65 mW | tt | extracted | 5.29 mW for the two cores alone |
| Output common mode, DC run | within vcm ± 30 mV | 3.78 mV | tt | extracted | |
| Output common mode, tone run | within vcm ± 30 mV | 2.56 mV | ss_hot | extracted | |
| Power-up: differential output within 4 mV and common mode within 2 mV | at most 13 us | 12.30 us | every corner | extracted | |
| Differential loop phase margin in the filter, worst of eight | at least 60 deg | 75.09 deg | ff_cold | extracted | |
| Common-mode loop phase margin in the filter, worst of eight | at least 60 deg | 79.62 deg | ss_hot | extracted | 88.7 deg (model only) |
| Differential and common-mode loop margins at ff, 3.0 V, 105 C, cap bcs | at least 60 deg | 75.96 and 79.91 deg | crossing | extracted | |
| Clock non-overlap under the FD switch load | at least 1.5 ns | 2.86 ns | ff_cold | schematic | |
| Early phase lead under the FD switch load | at least 1.0 ns | 1.013 ns | ff_cold | schematic | |
| Settling window under the FD switch load | at least 90 ns | 91.45 ns | ss_hot | schematic | |
| Phase nets low, highest level | at most 30 mV | 6.8 mV | ff_cold | schematic | |
| Phase nets high, drop below vdd | at most 30 mV | 11.3 mV | ss_hot | schematic | |
| Stretch: input common mode ±0.25 V, differential output move | at most 1 mV (printed) | 0.277 mV | ss_cold | extracted | |
| Stretch: OTA differential input noise at 1 kHz | at most 60 nV/rtHz | 72.6 nV/rtHz, missed (60.4 at tt) | ss_hot | extracted (.noise estimate) | 60.0 nV/rtHz at tt |

The drawn core itself is signed off in signoff/ota_fd.toml (kind analog): DRC, LVS, capacitance extraction, its differential DC gain row (at least 66 dB: 70.48 dB at ss_hot in the same make test run, extracted, on Magic's netlist finger by finger) and a planted layout fault, the two arrays' bottom plates crossed between the sides, which LVS catches. The extraction puts 155 to 160 fF of wiring on each folding node and 105 to 108 fF on each input, against the 62 and 37 fF that the schematic carried as estimates, and from the schematic with those estimates (the run of 13ad707) to the extracted core (this run) the settling moved from 80.67 to 80.97 ns, the phase margin from 65.76 to 66.85 deg and the common-mode step from 35.21 to 38.72 ns, and the response error grew from 0.053 to 0.154 dB. Magic counts each array unit's own edge fringe, which the kit's cap_cmim model already holds, so each extracted integrating array reads about 1 % large, as in the single-ended core (doc/layout.rst); no run here separates that from the rest of the wiring's share.

The differential output offset of the whole filter reads 0.043 to 0.046 mV over the corners in this run, extracted (filter_fd_dc's offset_mv, printed, no row). The held output common mode of the OTA benches is the hold's, not the filter's: every FD bench holds ctrl through 10 MOhm from a grounded source, so the switches' junction leakage at 105 C moves it by under 0.5 mV, while in the running filter the refresh restores ctrl every period (the DC and tone runs read at most 3.8 mV). The offset row's 40 seeds read low; the FD program scales its offset model by 0.97 mV pooled over 240 samples from other seeds on the schematic (`make offset-pool`, doc/verification.rst, Pooled offset). On the same 40 seeds Magic's netlist of the drawn core reads 0.642 mV and the reduced one 0.670 mV (doc/verification.rst, Reduced extraction of the fully differential core). The FD program holds the specification's own 60 nV/rtHz at tt, which it finds feasible (a model figure, sizer/ota_fd_sizes.toml); the noise stretch reads 60.4 nV/rtHz at tt and 72.6 at ss_hot, where the program holds no noise row. The early phase lead has 13 ps of margin at ff_cold in this run (schematic clock generator) on an estimated 50 fF of wiring on each phase net, where the single-ended product has 78 ps. A switch of one refresh capacitor typed on the charge phase is the planted fault of this product: in the run of 13ad707, on the schematic, it put the held output common mode 222 to 321 mV off and row fd_ota_output_cm failed at every corner, and in this run, with the extracted core, signoff finds the row failed under it again.

The crossings of both products and the mismatch runs of the FD filter are recorded in doc/verification.rst, with each FD row's margin beside the single-ended one's (Row margins of both products). Two FD figures miss at the crossings of `make crossings`, run on the working tree of the change that drew the FD core (extracted core, schematic clock generator): the early phase lead at ff, 3.6 V, -40 C with cap wcs (0.980 ns against 1.0 ns) and the common-mode step at ff, 3.0 V, 105 C with cap bcs (48.30 ns against 45 ns, a fault of the bench, whose corrected form reads 34.48 ns); both mends move the sizers' results and wait for the next resizing, and `signoff/pending` lists them. Over 10 fixed-seed mismatch samples at tt the FD differential DC gain reads a sigma of 0.0089 dB on the extracted core, beside the charge model's 0.0067 dB (the FD command of `make mismatch`, run on the same working tree). The fully differential filter has no real-number model and no datasheet yet; `signoff/pending` lists it.

## xschem symbols

The folder `symbols/` holds an xschem symbol of each product's top level, `biquad.sym` and `biquad_fd.sym`. Each is of type subcircuit, and its pins are the subcircuit's ports in their order, with the directions of the pin tables above (supply and ground are inout).

To use them:

1. Add the folder to xschem's search path in your xschemrc: `append XSCHEM_LIBRARY_PATH :<your clone>/symbols`.
2. Place `biquad.sym` or `biquad_fd.sym` and wire its pins.
3. Netlist as usual. The instance writes one line with its nets in the subcircuit's port order, and the end of the netlist holds the subcircuit and every cell under it.

| Symbol | Instance line, pins in order | Cells written at the end of the netlist |
| --- | --- | --- |
| `biquad.sym` | `x1 vin vout vcm clk ibias vdd vss biquad` | bias, ota, tgate, clkgen, biquad |
| `biquad_fd.sym` | `x1 vinp vinn voutp voutn vcm clk ibias vdd vss biquad_fd` | bias_fd, cmfb, ota_fd, tgate, clkgen, biquad_fd |

Each symbol's `spice_sym_def` reads the cells from `cells/` beside `symbols/` each time you netlist, so keep both folders side by side as in the repository. It finds them through the first `biquad.sym` or `biquad_fd.sym` on the search path. The netlist then needs only the kit's models: add the kit's corner libraries `cornerMOShv.lib` and `cornerCAP.lib` as for any SG13G2 schematic. The cells are the schematics; the reduced extraction of the single-ended OTA core, which `signoff/biquad.toml` simulates, is not part of the netlist. A switched-capacitor loop has no DC operating point, so start a transient from a supply ramp, as the benches do.

If you place both symbols in one schematic, the shared cells tgate and clkgen are written twice; ngspice warns "redefinition of .subckt tgate, ignored" and keeps the first copy, whose text is the same.

`tests/test_symbols.py` holds each symbol's pins equal to its subcircuit's ports and the pin table's directions, and netlists the schematics `tests/cases/symbol_biquad.sch` and `tests/cases/symbol_biquad_fd.sch` with xschem (`xschem -i -x -q -r -n -s`, no xschemrc) to check the instance line and that every cell is defined.

## Commands

You need GNU Make, Python 3 with venv, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Magic 8.3 for the layout, Icarus Verilog (iverilog and vvp, with -g2012) for the model, and the sign-off command `signoff`, which the project needs and does not ship. The Python packages (numpy, scipy, pytest, matplotlib and klayout, listed in `requirements.txt`) go into a virtual environment under `build/venv`, which every target uses, so any Python 3 on the machine serves. `.ci/run` installs the system packages, makes the environment and runs `make test`.

| Command | What it does |
| --- | --- |
| `make` | characterises the kit's devices, sizes both OTAs (`make size`, `make size-fd`), draws both OTA cores and runs every bench of both products at the typical corner side by side |
| `make test` | runs pytest and the layout rule script on both cores, builds both reduced extractions, rebuilds both sizers' results while `signoff/ota.toml` and `signoff/ota_fd.toml` run, then runs `signoff run` on `signoff/biquad.toml` and `signoff/biquad_fd.toml` side by side, prints each bench's ngspice time (`make run-times`) and prints `signoff/pending` |
| `make size-fd` | sizes the fully differential OTA core, its CMFB and bias_fd (`sizer/ota_fd_sizes.toml`), about 5 minutes |
| `make offset-pool` | runs both OTA cores' offset at tt over sets of 40 mismatch samples from seeds other than the offset rows' (120 single-ended, 240 fully differential, on the schematic) and writes `sizer/offset_pool.toml`, on which both sizers calibrate their offset models, and its section of doc/verification.rst, outside CI; run it again after a core is resized |
| `make layout` | draws both OTA cores into `build/layout/ota.gds` and `build/layout/ota_fd.gds` (`make layout-plot` renders `doc/ota_layout.png` and `doc/ota_fd_layout.png`) |
| `make reduced` | extracts both drawn cores (`signoff extract signoff/ota.toml ota`, `signoff extract signoff/ota_fd.toml ota_fd`) and writes the reduced extractions `build/reduced/ota.spice` and `build/reduced/ota_fd.spice` that `signoff/biquad.toml` and `signoff/biquad_fd.toml` simulate |
| `make reduced-compare` | runs the OTA benches and the tone bench at tt and ss_hot, and the offset over 1920 mismatch samples, on Magic's netlist, the reduced one and the schematic, and writes the comparison into doc/verification.rst, outside CI |
| `make rules` | measures LU.b and the wide-metal spacing rules on both drawn cores |
| `make crossings` | runs each block's shortest bench of both products at the crossings of the supply, temperature and passive ranges, and the FD benches whose figures follow the input common mode at vcm ± 0.25 V, outside CI |
| `make mismatch` | runs the DC gain of both filters over 10 fixed-seed mismatch samples at tt beside the charge models' spread, outside CI |
| `make model-sweep` | runs the model bench at the four corners, then the model's frequency response from 1 kHz to 2.5 MHz and its THD against amplitude and frequency at each, outside CI |
| `make sizer-compare` | runs the OTA benches at the crossings and sets the sizer's predictions beside them and beside the last `signoff run` (doc/sizer_against_benches.rst) |
| `make datasheet RUN="..."` | writes the datasheet's characteristics table and plots from the last `signoff run` and `make model-sweep` |

The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Files

| Folder | Content |
| --- | --- |
| `cells/` | one hand-written subcircuit a file: bias, ota, tgate, clkgen and the top level biquad; ota_fd, bias_fd, cmfb and the top level biquad_fd |
| `sizer/` | device characterisation, the geometric-program solver, the single-ended and fully differential OTA programs, the runs of the OTA benches that calibrate them, and their generated results `sizer/ota_sizes.toml` and `sizer/ota_fd_sizes.toml` |
| `layout/` | the Magic scripts of both OTA cores and the drawing procedures that they share, their plot, the project's own rule script, and the reduction of the extracted netlists with its comparison against Magic's |
| `filter/` | the charge model of the switched-capacitor network and its fully differential form, the derivation of its unit counts, the tone benches' start state, and its mismatch spread |
| `model/` | the real-number model `biquad_model`, its run harness, its self-checking Icarus testbench and the long records (`model/README.md`) |
| `datasheet/` | the scripts that write the datasheet's characteristics table, plots and kT/C noise estimate, and the table of each bench's run time |
| `benches/` | ngspice decks, their measurement scripts, the model's command bench, and the configurations for the crossings and the mismatch run |
| `signoff/` | the sign-off configurations (`biquad.toml` of kind models, `ota.toml` and `ota_fd.toml` of kind analog for the drawn cores, `biquad_fd.toml` of kind models with the project's own rows), the copy of the locked limits, and the pending list of both products |
| `symbols/` | the xschem symbols of both top levels |
| `tests/` | pytest for the sizer, the unit counts, the layout rules, the reduced extraction and every measurement script; `faults/` holds the planted faults |
| `doc/` | the datasheet, the layout guide of both cores, the verification record, the sizer's predictions beside the benches, the design review table and the design failure notes |
