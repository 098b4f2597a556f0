# logsize-biquad

logsize-biquad is a second-order switched-capacitor low-pass filter that drives the SAR ADC input of a microcontroller. It is a Fleischer-Laker biquad of two integrators, clocked at 5 MHz, with a 100 kHz Butterworth response (Q 0.7071) and a DC gain of 0 dB set by the ratio of two capacitors of the same number of units, with no trim. It is built in IHP SG13G2 from sg13_hv MOS transistors and cap_cmim capacitors, and works from 3.0 to 3.6 V and -40 to 105 C. Its two folded-cascode OTAs are sized by a geometric program on monomial fits of the kit's own devices, with each constraint's sensitivity read from the dual. The load terms are condensed round by round, and each round's program is solved to its global optimum. Between rounds the sizer runs the project's own OTA benches on the design it found and holds the next program to what they show: how the bias currents track at each corner, the phase lag beyond the three-pole model, and the settling and offset against the model's. A real-number SystemVerilog model of the filter (model/biquad.sv) serves the chip's simulations and carries the long frequency and distortion records. Its parameters come from its own bench's block runs at each corner. The datasheet is doc/datasheet.rst.

## Block diagram

```
 ibias (10 uA in) ─► bias ──vbn vbnc vbp vbpc──────────────► both OTAs
 clk (5 MHz) ──────► clkgen ──p1 p1e p2 p2e and complements──► every tgate

 vin ─► tgate/cap_cmim input ─► ota 1 ─ v1 ─► tgate/cap_cmim coupling ─► ota 2 ─► vout ─► SAR (2 pF)
              ▲                  (51-unit array)                        (51-unit array) │
              └─────────── switched-capacitor feedback and damping ◄────────────────────┘
 vcm (1.5 V) ─► non-inverting OTA inputs and the reference plate of every switched capacitor
```

| Port | Direction | Level | Function |
| --- | --- | --- | --- |
| vdd | supply | 3.0 to 3.6 V | the only supply, also for the clock drivers |
| vss | ground | 0 V | substrate and ground |
| vin | input | VCM ± 0.5 V | signal, sampled by a switched capacitor |
| vout | output | VCM ± 0.5 V | filter output, valid at the end of phase 2 (clk rising), loaded by the SAR's 2 pF |
| vcm | input | 1.5 V | common-mode reference, decoupled inside the IP |
| ibias | input | 10 uA into the pin | bias current, sunk by an nMOS diode |
| clk | input | 0 to vdd, 5 MHz, 50 % | clock; phase 1 is high while clk is high |

## Results

The figures below come from one run of `make test` by `.ci/run` on a clean clone of b1ee775 with an empty HOME on 2026-12-25 (`signoff run signoff/biquad.toml` and `signoff run signoff/ota.toml`, both SIGNOFF PASS). The OTA core is drawn and simulated on its extracted netlist (capacitance only). The bias network, the switches and the clock generator are simulated from their schematics. Each figure is the worst over the four corners (tt, ss_hot, ss_cold, ff_cold) unless the row names one corner. The sizer's predictions come from `make size` (sizer/ota_sizes.toml). They are model figures from the program's device fits, operating points of the sized core and the tgate, and the sizer's own runs of the OTA benches on the schematic. The page doc/sizer_against_benches.rst sets each beside the benches at every corner and crossing. The datasheet is doc/datasheet.rst.

| Row | Limit | Worst figure | Corner | Source | Sizer's prediction |
| --- | --- | --- | --- | --- | --- |
| OTA DC gain | at least 66 dB | 68.33 dB | ss_cold | extracted | 68.00 dB at ss_cold |
| OTA DC gain, signoff/ota.toml | at least 66 dB | 68.33 dB | ss_cold | extracted | 68.00 dB at ss_cold |
| OTA unity-gain frequency into 2 pF | at least 40 MHz | 117.5 MHz | ss_hot | extracted | 118.4 MHz at ss_hot |
| OTA phase margin into 2 pF | at least 60 deg | 67.14 deg | ff_cold | extracted | 64.59 deg at ff_cold |
| OTA phase margin at ff, 3.0 V, 105 C, cap bcs | at least 60 deg | 65.87 deg | crossing | extracted | 63.55 deg |
| OTA offset sigma, 40 seeds | at most 3 mV | 1.72 mV | tt | extracted | 2.40 mV (schematic) |
| Filter DC gain, two levels | 0 ± 0.1 dB | -0.0074 dB | ss_cold | extracted OTA | exactly 0 dB from the unit counts |
| Response against Butterworth at 50, 100, 200 kHz, typical | at most 0.2 dB | 0.149 dB | tt | extracted OTA | 0.038 dB from the unit counts |
| Response against Butterworth, every corner | at most 0.2 dB | 0.168 dB | ff_cold | extracted OTA | 0.038 dB from the unit counts |
| Supply power | at most 7 mW | 3.32 mW | tt | extracted OTA | 3.12 mW for the two cores alone |
| Settling to 0.1 % of a 1 V step | at most 90 ns | 81.5 ns | ss_hot | extracted | 79.9 ns at ss_hot |
| Loop phase margin in the filter, worst of eight | at least 60 deg | 70.64 deg | ff_cold | extracted OTA | 63.54 deg at the crossing, hold phase |
| Loop phase margin at ff, 3.0 V, 105 C, cap bcs | at least 60 deg | 69.00 deg | crossing | extracted OTA | 63.54 deg, hold phase |
| Clock non-overlap (own row) | at least 1.5 ns | 2.82 ns | ff_cold | schematic | |
| Early phase lead (own row) | at least 1.0 ns | 1.078 ns | ff_cold | schematic | |
| Settling window (own row) | at least 90 ns | 91.45 ns | ss_hot | schematic | |
| Phase nets low, highest level (own row) | at most 30 mV | 4.8 mV | ff_cold | schematic | |
| Phase nets high, drop below vdd (own row) | at most 30 mV | 2.6 mV | ss_cold | schematic | |
| Power-up, vout within 2 mV (own row) | at most 14 us | 12.30 us | every corner | extracted OTA | |
| Model's settled level against the transistors | at most 0.5 % | 0.158 % | ff_cold | model against extracted OTA | |
| Model's 1 % settling time against the transistors | at most 10 % | 0.049 % | ff_cold | model against extracted OTA | |
| Stretch: OTA input noise at 1 kHz | at most 60 nV/rtHz | 158.4 nV/rtHz, missed | ss_hot | extracted (.noise estimate) | 151.6 nV/rtHz at tt |
| Stretch: THD of 1 Vpp at 10 kHz | at most -70 dBc | -96.8 dBc | ss_hot | model | |

"Extracted OTA" marks a whole-filter row in which both OTA cores are the extracted netlist and the other blocks their schematics. "Model against extracted OTA" compares the real-number model, whose parameters come from the model bench's own block runs at that corner, with the transistor filter's response to a 1 V step. In the model bench of the same run, the model runs that step about 800 to 900 times as fast as ngspice runs the transistor filter. signoff's own tables label every figure of signoff/biquad.toml "schematic", the model's THD too; the OTA core in those runs is the extracted netlist (build/signoff/biquad/netlists/ota.spice) and the THD is the model's. `signoff/pending` holds a 'tool:' row for that labelling and one part not built yet: the settle bench carries 42 units of fixed load where the filter has 36, so the settling row reads pessimistic, and aligning it resizes and redraws the OTA core (the design failure note "Settle bench carries more fixed load than the filter"). The noise stretch is out of reach with the binding rows held: the sizer's phase-one problem declares 60 nV/rtHz infeasible (the design failure note "Noise stretch is out of reach at the OTA's binding rows"). The specification asks for the noise estimate on the schematic, and the noise bench now runs on the extracted core with the other OTA rows, so its figure includes the layout's wiring.

The extracted netlist counts the fringe between each capacitor unit's own plates twice (0.54 fF a unit, 1.1 % of each integrating array, from `signoff extract` of the drawn core), once in the kit's cap_cmim model and once in the extraction, so the response rows read pessimistic. On the charge model (a model), arrays 1.1 % larger move the largest deviation at 50, 100 and 200 kHz from 0.038 dB to 0.137 dB (doc/layout.rst and the design failure note "Filter response misses with the extracted OTA core").

The run took 23 minutes and 138 CPU-minutes on eight cores. Both planted circuit faults are caught in it: the vbnc diode's gate on vbn by ota_gain, and a tail bias diode typed at twice its width by settling. That second fault moves the model's slewing current from 221 to 133 uA at ss_hot (the model bench by `signoff sim` on a patched copy, OTA core extracted). The crossings (`make crossings`) and the DC gain under mismatch (`make mismatch`) are recorded in doc/verification.rst, and the layout in doc/layout.rst.

## Commands

You need GNU Make, Python 3 with venv, ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Magic 8.3 for the layout, Icarus Verilog (iverilog and vvp, with -g2012) for the model, and the sign-off command `signoff`, which the project needs and does not ship. The Python packages (numpy, scipy, pytest, matplotlib and klayout, listed in `requirements.txt`) go into a virtual environment under `build/venv`, which every target uses, so any Python 3 on the machine serves. `.ci/run` installs the system packages, makes the environment and runs `make test`.

| Command | What it does |
| --- | --- |
| `make` | characterises the kit's devices, sizes the OTA (`make size`), draws the OTA core and runs every bench at the typical corner side by side |
| `make test` | runs pytest and the layout rule script, rebuilds the sizer's result, then runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make layout` | draws the OTA core into `build/layout/ota.gds` (`make layout-plot` renders `doc/ota_layout.png`) |
| `make rules` | measures LU.b and the wide-metal spacing rules on the drawn core |
| `make crossings` | runs each block's shortest bench at the crossings of the supply, temperature and passive ranges, outside CI |
| `make mismatch` | runs the DC gain over 10 fixed-seed mismatch samples at tt beside the charge model's spread, outside CI |
| `make model-sweep` | runs the model bench at the four corners, then the model's frequency response from 1 kHz to 2.5 MHz and its THD against amplitude and frequency at each, outside CI |
| `make sizer-compare` | runs the OTA benches at the crossings and sets the sizer's predictions beside them and beside the last `signoff run` (doc/sizer_against_benches.rst) |
| `make datasheet RUN="..."` | writes the datasheet's characteristics table and plots from the last `signoff run` and `make model-sweep` |

The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints.

## Files

| Folder | Content |
| --- | --- |
| `cells/` | one hand-written subcircuit a file: bias, ota, tgate, clkgen, and the top level biquad |
| `sizer/` | device characterisation, the geometric-program solver, the OTA program, the runs of the OTA benches that calibrate it, and its generated result `sizer/ota_sizes.toml` |
| `layout/` | the Magic script of the OTA core, its plot, and the project's own rule script |
| `filter/` | the charge model of the switched-capacitor network, the derivation of its unit counts, and its mismatch spread |
| `model/` | the real-number model `biquad_model`, its run harness, its self-checking Icarus testbench and the long records (`model/README.md`) |
| `datasheet/` | the scripts that write the datasheet's characteristics table, plots and kT/C noise estimate |
| `benches/` | ngspice decks, their measurement scripts, the model's command bench, and the configurations for the crossings and the mismatch run |
| `signoff/` | the sign-off configurations (`biquad.toml` of kind models, `ota.toml` of kind analog for the drawn core), the copy of the locked limits, and the pending list |
| `tests/` | pytest for the sizer, the unit counts, the layout rules and every measurement script; `faults/` holds the planted faults |
| `doc/` | the datasheet, the layout guide, the verification record, the sizer's predictions beside the benches, the design review table and the design failure notes |
