# Real-number model of the biquad

`biquad_model` in `biquad.sv` is a SystemVerilog model of the filter for the chip's simulations and for the long records that the transistor filter can't carry. It follows the filter's charge equations phase by phase, with the switch assignment and the unit counts of the top-level schematic (cells/biquad.spice). The model takes phase 1 as clk high; in the filter, phase 1 follows clk high, delayed by the clock generator, and ends a few ns after clk falls. The first integrator takes the input and feedback branches in phase 1, and the second takes the coupling and damping branches in phase 2. The SAR samples vout at the rising edge of clk, where phase 2 ends.

At each summing node the charge held by the integrating array, by the node's own capacitance and by every branch switched onto the node is conserved when the switches close. The OTA's output then moves until the node's error equals the OTA's DC transfer curve read backwards, so finite gain, systematic offset and the static nonlinearity all come from the transfer table. The crossing is found by bisection over the table's points and solved exactly in the segment found. Beyond the table's ends the curve is held flat.

Within a phase the output slews at the slew current over the effective load and then settles with tau = C_effective / (beta gm). beta and C_effective follow from the capacitors connected in that phase, including the fixed load, the SAR on vout and the branch that the output drives. The summing-node switch conducts for the settle window, which ends where the phase is expected to end (one half period after the last edge). When it opens, each branch leaves with the charge it holds at that instant, and the OTA settles on toward the value that the array's own charge sets. The input branch holds vin as it was at the rising edge of clk.

## Ports

| Port | Direction | Unit | Function |
| --- | --- | --- | --- |
| vin | input real | V, absolute | filter input, sampled at each rising edge of clk |
| vcm | input real | V, absolute | common-mode reference |
| clk | input logic | | clock, phase 1 taken as clk high; only clean 0 to 1 and 1 to 0 edges count |
| v1 | output real | V, absolute | first integrator's output, with its settling waveform |
| vout | output real | V, absolute | filter output, with its settling waveform |

| Module parameter | Default | Function |
| --- | --- | --- |
| PARAMETERS | "" | parameter file; when empty, the model reads `+parameters=FILE` |
| OUTPUT_STEP_NS | 2.0 | step of the waveform on v1 and vout between edges; 0 updates them at the edges only |

The outputs at the edges do not depend on OUTPUT_STEP_NS, because the waveform is evaluated from the same closed-form segments.

## Parameter file

The file has one `name value` pair a line, and `#` starts a comment. Every name is required once, except `transfer`, which follows `transfer_points` exactly that many times with its input error rising and its output not falling. The model stops with `$fatal` (a non-zero exit of vvp) on an unknown, missing or repeated name, an unreadable value, a count that is not whole, a transfer table out of order, or a file that can't be opened.

| Name | Unit | Meaning |
| --- | --- | --- |
| unit_capacitance_ff | fF | one cap_cmim unit at this corner |
| input_units, feedback_units, coupling_units, damping_units | units | switched branches |
| first_array_units, second_array_units | units | integrating arrays |
| first_load_units, second_load_units | units | fixed loads on v1 and vout |
| array_extra_ff | fF | capacitance between an array's plates beyond its units |
| summing_node_ff | fF | capacitance from a summing node to ground |
| output_node_ff | fF | the OTA's own output capacitance |
| sar_load_ff | fF | the SAR's input on vout |
| transconductance_us | uS | the OTA's small-signal gm in its loop |
| slew_current_ua | uA | the current that slews the OTA's output |
| settle_window_ns | ns | how long each phase's summing-node switch conducts |
| transfer_points | count | number of transfer lines |
| transfer | V V | input error v(inp) - v(inn), and output relative to vcm |

The test cases in tests/cases/model_*.params are written by `python model/cases.py`. They hold the filter's counts and round figures for the rest.

## Running the model

You compile the harness with `iverilog -g2012 -o OUT model/biquad.sv model/harness.sv` and run it with `vvp OUT +parameters=FILE +record=FILE +periods=N` and a stimulus. `+stimulus=step` needs `+low=V +high=V +step_ns=T` (absolute input levels, high from step_ns on), and `+stimulus=sine` needs `+amplitude=V +frequency_hz=F` (peak amplitude about vcm). `+vcm=V` defaults to 1.5, `+clock_period_ns=200` and `+clock_delay_ns=100` set the clock. The record has one line a clock period, taken at the rising edge of clk: `time_s vin_v v1_v vout_v`.

`tests/test_model.py` compiles and runs the testbench `biquad_tb.sv`, the harness on a step and on three tones, and every failing parameter file. The testbench checks these known answers:

| Check | Case | Expected |
| --- | --- | --- |
| vout at vcm + 0.4 V and vcm - 0.3 V | near-ideal | vcm + (input / feedback) times the input's offset, within 0.1 % of the offset |
| v1 at both levels | near-ideal | vcm + (damping / coupling) times vout's offset |
| DC gain from the two levels | near-ideal | input / feedback within 0.1 % |
| vout before and after a step of vcm ± 0.5 V | OTA gain 100, 1 mV offset | 1.009075 V and 1.986931 V from the closed-form finite-gain level, within 50 uV |
| v1 2 ns into the first window | near-ideal | the step of 38.8 mV times 1 - exp(-2 ns / 2.479 ns), within 20 uV |
| v1 10 ns into the first window | near-ideal, 5 uA slew current | slewing at 1.684 mV/ns, within 20 uV |

With the near-ideal case the model's response at 50, 100 and 200 kHz matches the project's charge model of the same counts within 0.001 dB and 0.01 degrees.

## Long records

`python model/sweep.py --parameters FILE --transistor-log LOG --out FOLDER` runs the frequency response (30 coherent tones of 0.3 Vpp from 1 kHz to just below 2.5 MHz), the THD of 1 Vpp at 10 kHz, THD against amplitude (0.1 to 1.2 Vpp at 10 kHz) and against frequency (1 to 30 kHz at 1 Vpp), with harmonics 2 to 5. Every figure is a DFT over whole tone periods of the samples that the SAR takes, after 300 clock periods of start-up. It writes response.png, thd.png and spectrum.png into the folder, prints a table, and prints one benchmark line with the model's run time for a 240-period step record beside the transistor filter's ngspice analysis time from LOG. Without a readable log, that line says so and the script exits non-zero. It runs two simulations at a time.

The figures below come from one run of `python model/sweep.py --parameters tests/cases/model_typical.params --transistor-log LOG --out build/model/sweep`, with LOG the tt run of the filter_dc bench. They are the model's with the test case (a 68 dB tanh-shaped curve with 0.5 mV offset, typed by model/cases.py), not a corner's from block runs:

| Figure | Value |
| --- | --- |
| THD, 1 Vpp at 10 kHz | -94.37 dBc |
| THD, 1.2 Vpp at 10 kHz | -90.50 dBc |
| Gain at 1 kHz | -0.0078 dB |
| Gain at 100 kHz (98.135 kHz tone) | -2.986 dB, 0.097 dB below the charge model |
| Run time of the sweep | 14 s wall, 28 CPU-s on two processes |
| Step record of 240 periods with the 2 ns waveform | 0.31 s, against 908.6 s of ngspice analysis for the transistor filter's two 24 us levels at tt (schematic with the extracted OTA cores) |

The gain falls 0.17 dB below the charge model above about 200 kHz because the case adds 25 fF to each integrating array.

## Limits of the model

The output is continuous when a switch closes, so the kick that charge sharing gives the output through the array is left out, and so is the kick on vout when the feedback branch's bottom plate joins it. The first integrator's feedback branch takes vout as it is at the end of the window. The switches have no resistance and inject no charge, and the model has no noise.
