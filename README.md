# logsize-biquad

logsize-biquad is a second-order switched-capacitor low-pass filter that drives the SAR ADC input of a microcontroller. It is a Fleischer-Laker biquad of two integrators, clocked at 5 MHz, with a 100 kHz Butterworth response (Q 0.7071) and a DC gain of 0 dB set by the ratio of two capacitors of the same number of units, with no trim. It is built in IHP SG13G2 from sg13_hv MOS transistors and cap_cmim capacitors, and works from 3.0 to 3.6 V and -40 to 105 C. Its two folded-cascode OTAs are sized by a geometric program on monomial fits of the kit's own devices, solved for its global optimum, with each constraint's sensitivity read from the dual.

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

The figures below come from one run of `make signoff` (`signoff run signoff/biquad.toml`) on 2026-12-25, on the schematic with estimated wire loads; nothing is extracted yet. Each is the worst over the four corners (tt, ss_hot, ss_cold, ff_cold) unless the row names one corner. The sizer's predictions come from `make size` on the same day and are the program's, not a simulation's.

| Row | Limit | Worst figure | Corner | Source | Sizer's prediction |
| --- | --- | --- | --- | --- | --- |
| OTA DC gain | at least 66 dB | 68.0 dB | ss_cold | schematic | 72.0 dB at ss_hot |
| OTA unity-gain frequency into 2 pF | at least 40 MHz | 125.8 MHz | ss_hot | schematic | 134.7 MHz at ss_hot |
| OTA phase margin into 2 pF | at least 60 deg | 64.1 deg | ff_cold | schematic | 65.7 deg at ff_cold |
| OTA offset sigma, 40 seeds | at most 3 mV | 2.12 mV | tt | schematic | 1.45 mV |
| Filter DC gain, two levels | 0 ± 0.1 dB | -0.0081 dB | ss_cold | schematic | exactly 0 dB from the unit counts |
| Response against Butterworth at 50, 100, 200 kHz, typical | at most 0.2 dB | 0.052 dB | tt | schematic | 0.038 dB from the unit counts |
| Response against Butterworth, every corner | at most 0.2 dB | 0.055 dB | ss_cold | schematic | 0.038 dB from the unit counts |
| Supply power | at most 7 mW | 4.05 mW | tt | schematic | 3.57 mW for the two cores alone |
| Settling to 0.1 % of a 1 V step | at most 90 ns | 74.5 ns | ss_hot | schematic | 60.4 ns at ss_hot |
| Loop phase margin in the filter, worst of eight | at least 60 deg | 70.3 deg | ff_cold | schematic | 65.9 deg at ff_cold, hold phase, SAR removed |
| Model's settled level against the transistors | at most 0.5 % | not measured | | model | |
| Model's 1 % settling time against the transistors | at most 10 % | not measured | | model | |
| Stretch: OTA input noise at 1 kHz | at most 60 nV/rtHz | 148.5 nV/rtHz, missed | ss_hot | schematic (.noise estimate) | 134.3 nV/rtHz at tt |
| Stretch: THD of 1 Vpp at 10 kHz | at most -70 dBc | not measured | | model | |

The two model rows wait for the real-number model and stand in `signoff/pending` with the other parts not built yet. The noise stretch is out of reach with the binding rows held: the sizer's phase-one problem declares 60 nV/rtHz infeasible (the design failure note "Noise stretch is out of reach at the OTA's binding rows"). The settling prediction lies 8 % under the settle bench at tt (51.7 against 56.2 ns) and 19 % under it at ss_hot.

## Commands

You need GNU Make, Python 3.11 with numpy, scipy, pytest and matplotlib (`requirements.txt`), ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), and the sign-off command `signoff`, which the project needs and does not ship. `.ci/run` installs the packages and runs the tests.

| Command | What it does |
| --- | --- |
| `make` | characterises the kit's devices, sizes the OTA (`make size`) and runs every bench at the typical corner |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending` |

The last line of `signoff run` decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which `make test` prints. Until the OTA core is drawn, every figure comes from the schematic.

## Files

| Folder | Content |
| --- | --- |
| `cells/` | one hand-written subcircuit a file: bias, ota, tgate, clkgen, and the top level biquad |
| `sizer/` | device characterisation, the geometric-program solver, the OTA program, and its generated result `sizer/ota_sizes.toml` |
| `filter/` | the charge model of the switched-capacitor network and the derivation of its unit counts |
| `benches/` | ngspice decks and their measurement scripts |
| `signoff/` | the sign-off configuration, the copy of the locked limits, and the pending list |
| `tests/` | pytest for the sizer, the unit counts and every measurement script; `faults/` holds the planted faults |
| `doc/` | the design review table and the design failure notes |
