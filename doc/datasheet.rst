logsize-biquad datasheet
========================

logsize-biquad is a second-order switched-capacitor low-pass filter for the
input of a SAR ADC. It is a Fleischer-Laker biquad of two integrators,
clocked at 5 MHz, with a 100 kHz Butterworth response (Q 0.7071) and a DC
gain of 0 dB. The DC gain is the ratio of two capacitors of five units
each, so it needs no trim. The filter is built in IHP SG13G2 from sg13_hv
MOS transistors and cap_cmim capacitors, and works from 3.0 to 3.6 V and
-40 to 105 C. Both integrators use one folded-cascode OTA with an nMOS input
pair, sized by a geometric program on monomial fits of the kit's devices.
The OTA core and its 51-unit integrating array are drawn. A real-number
SystemVerilog model of the filter comes with it for chip simulations.

Block diagram
-------------

.. code-block:: text

    ibias (10 uA in) ─► bias ──vbn vbnc vbp vbpc──────────────► both OTAs
    clk (5 MHz) ──────► clkgen ──p1 p1e p2 p2e and complements──► every tgate

    vin ─► input (5) ─► ota 1 ─ v1 ─► coupling (9) ─► ota 2 ─► vout ─► SAR (2 pF)
                 ▲      (51 units)                   (51 units)  │
                 └──── feedback (5) ◄──── damping (10) ◄─────────┘
    vcm (1.5 V) ─► non-inverting OTA inputs and the reference plate of every switched capacitor

The numbers are the unit counts of each capacitor (one unit is a 5.77 um
square cap_cmim of about 50 fF). Phase 1 follows clk high, delayed by the
clock generator, and ends a few ns after clk falls. The first integrator
takes the input and the feedback branches in phase 1, the second takes the
coupling and the damping branches in phase 2, and vout is valid at the end
of phase 2, where the SAR samples it. Every top plate is switched on an
early phase (p1e, p2e), so bottom-plate sampling leaves only
signal-independent charge on the integrators. Each OTA output carries a
fixed load of 34 units, so that every loop keeps its phase margin with the
SAR's input connected or not.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 54

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 3.0 to 3.6 V
     - the only supply, also for the clock drivers
   * - vss
     - ground
     - 0 V
     - substrate and ground
   * - vin
     - input
     - vcm ± 0.5 V
     - signal, sampled by the input branch in phase 2
   * - vout
     - output
     - vcm ± 0.5 V
     - filter output, valid at the rising edge of clk, for a 2 pF load
   * - vcm
     - input
     - 1.5 V
     - common-mode reference, decoupled inside the IP by 100 units
   * - ibias
     - input
     - 10 uA into the pin
     - bias current, sunk by an nMOS diode
   * - clk
     - input
     - 0 to vdd, 5 MHz, 50 %
     - clock; phase 1 follows clk high, delayed by the clock generator, and
       ends a few ns after clk falls

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply vdd
     - 3.0 V
     - 3.3 V
     - 3.6 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Clock frequency, duty cycle
     -
     - 5 MHz, 50 %
     -
   * - Bias current into ibias
     -
     - 10 uA
     -
   * - vcm
     -
     - 1.5 V
     -
   * - Input range
     - vcm - 0.5 V
     -
     - vcm + 0.5 V
   * - Load on vout
     -
     - 2 pF
     -

The benches drive vin through 300 Ohm, clk through 100 Ohm with 2.5 ns
edges, and vcm through 200 Ohm. The corners are tt (3.3 V, 27 C), ss_hot
(ss, 3.0 V, 105 C, cap wcs), ss_cold (ss, 3.0 V, -40 C, cap wcs) and ff_cold
(ff, 3.6 V, -40 C, cap bcs). The crossing ff_hot (ff, 3.0 V, 105 C, cap
bcs) is where the OTA's phase margin is lowest, so it has rows of its own.

Characteristics
---------------

The table below holds every row of `signoff run signoff/biquad.toml`, and
last the filter's output offset, which filter_dc prints without a row or a
limit of its own. "Extracted" means the OTA core's extracted netlist (capacitance only) with
the bias network on its schematic. "Extracted OTA" marks a whole-filter
row in which both OTA cores are extracted and the bias, switches and clock
generator are schematics. "Model" marks a figure of the real-number model.

.. include:: characteristics.rst

The settle bench carries the same 34 units of fixed load as each OTA
output of the filter, the sizer's count. The sizer retypes that load to
each candidate's own count when it runs the bench, so the settling row and
the sizer's settling prediction describe the load that the filter has.

The OTA's figures at the other two crossings (ss with cap bcs, ff with cap
wcs) are on the page "Sizer against the benches", and each block's
shortest bench at all three crossings is in doc/verification.rst
(make crossings).

Typical curves
--------------

The model's curves come from the two steps of make model-sweep, run by
hand on 4cdc83a on 2026-12-26, whose single-ended circuit and benches are
those of the sign-off run above: `signoff sim` of the model bench at the
four corners, which printed the same figures as the sign-off run, and then
model/sweep.py, the model's long records on each corner's parameter file. The transistor filter's tones and step and the
OTA's loop come from the sign-off run above.

.. figure:: response.png
   :width: 90 %

   Magnitude response of the model at each corner from 1 kHz to 2.5 MHz
   (make model-sweep), with the transistor filter's three tones
   (filter_tone, extracted OTA, the sign-off run above) and the ideal
   100 kHz Butterworth.

.. figure:: step.png
   :width: 90 %

   Response to a 1 V step of vin at tt: the transistor filter (extracted
   OTA) and the model, each read where the SAR samples vout (model bench,
   the sign-off run above).

.. figure:: ota_loop.png
   :width: 90 %

   The OTA's loop gain and phase in unity feedback into 2 pF at each
   corner (ota_ac, extracted core, the sign-off run above).

.. figure:: thd_spectrum.png
   :width: 90 %

   Spectrum of vout for a 1 Vpp 10 kHz tone at tt, from the model
   (make model-sweep).

Using the filter
----------------

Feed clk at 5 MHz with a 50 % duty cycle, 10 uA into ibias and 1.5 V on
vcm, and sample vout at the rising edge of clk. The output settles to its
new value during phase 2. Early in phase 1 the feedback branch's bottom
plate is switched onto vout and kicks it, and the second OTA restores it
within its settling, so take the SAR's sample at the end of phase 2.
Connect the SAR's sampling capacitor to vout no earlier than 10 ns after clk
falls, and end its tracking at the rising edge of clk. A sampler that
connects before phase 1 has ended, or late in phase 1, pulls vout while the
feedback branch still joins it to the first summing node. The first
integrator takes in that charge, the output's DC level moves by hundreds of
millivolts, and the filter fails its DC gain row. The 10 ns is a usage
limit, not a measured figure: every filter bench loads vout with a fixed
2 pF.

The filter needs about 12.5 us from power-up (the supply ramp with the clock
running) until vout stays within 2 mV of its level (filter_startup,
extracted OTA, the sign-off run above).

The DC gain is set by the input and feedback branches alone. Their
mismatch, and not the OTAs, sets the DC gain's spread. filter_dc prints
the output offset without mismatch as offset_mv: the mean of its two
settled outputs less the mean of its two inputs. The characteristics table
gives its minimum and maximum over the corners: -1.09 mV at tt, and from
-2.12 mV at ff_cold to -0.48 mV at ss_hot (filter_dc, OTA core extracted,
the sign-off run above). The offset cancels in any two-level measurement.

The OTA's input-referred noise at 1 kHz is 107.8 to 141.0 nV/rtHz,
estimated from .noise on the extracted core (ota_noise, the sign-off run
above). ngspice has no
periodic noise analysis and its devices are silent in transient, so the
filter's sampled noise is an estimate as well. python3 datasheet/noise.py
adds the kT/C of every switched capacitor through the impulse responses of
the filter's ideal charge equations (a model, 50 fF units) and gives 76 uV
rms at vout at 27 C and 85 uV rms at 105 C, 72 to 73 dB below a 1 Vpp
sine. It leaves out the OTAs' wideband noise, which folds into the
same band.

The real-number model
---------------------

model/biquad.sv holds `biquad_model`, a real-number model of the filter for
chip simulations. Its ports are the filter's signal pins:

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Port
     - Type
     - Function
   * - vin, vcm
     - input real
     - input and reference, volts
   * - clk
     - input logic
     - clock; the model takes phase 1 as clk high
   * - v1, vout
     - output real
     - first integrator's output and the filter's output, volts, with the
       settling waveform within each phase

The model follows the filter's charge equations phase by phase, with the
switches and unit counts of cells/biquad.spice. At each summing node the
charge of the array, the node's own capacitance and every branch switched
onto it is conserved, and the OTA's output moves until the node's error
equals the OTA's DC transfer curve read backwards. Finite gain, systematic
offset and the static nonlinearity all come from that curve. Within each
phase the output slews and then settles with the loop's own time constant.
It reads a parameter file (the module parameter PARAMETERS or
+parameters=FILE) and stops with an error on an unknown, missing or
repeated name. model/README.md lists the names and the harness that runs
the model.

The model bench (benches/model_bench.py, a command bench of
signoff/biquad.toml) writes that file at each corner from its own runs: the
unit capacitor and the OTA's node capacitances from a small-signal run, the
OTA's DC transfer curve in its integrator loop closed at DC by 1 GOhm, the
slewing current and transconductance from the settle loop, and the counts
and the array's plate-to-plate capacitance from the netlists (the extracted
core's). It then runs the transistor filter's response to a 1 V step of vin
(20 us from .ic at the low level, OTA core extracted) and the model on the
same step, and the model alone on a 1 Vpp 10 kHz tone.

.. include:: model_agreement.rst

The model leaves out the switches' charge and resistance and every noise
source. Its largest level error, 0.16 % at ff_cold in the sign-off run
above, is 1.6 mV between the settled levels. The transistor filter already
drifts from its .ic level to 1.5 mV below the model's before the step, so
that difference is an output offset of the transistor filter that the
OTA's transfer curve does not carry. On the step record, the transistor
filter took 165 to 192 s of ngspice analysis and the model 0.44 to 0.77 s
of vvp, including 40 us of lead-in at the low level, so the model runs
about 240 to 370 times as fast (model bench in the sign-off run above). make model-sweep runs the long records on each corner's
parameter file: the frequency response from 1 kHz to 2.5 MHz and the THD
against amplitude and frequency.

.. figure:: thd.png
   :width: 90 %

   THD of the model at tt against the tone's amplitude at 10 kHz and
   against its frequency at 1 Vpp, harmonics 2 to 6 (make model-sweep).

OTA sizing
----------

The OTA's sizes are the global optimum of a geometric program (sizer/),
after the method of "Automated Design of Folded-Cascode Op-Amps with
Sensitivity Analysis" (sections II and III). Its gain, unity-gain
frequency, phase margin, settling, offset, noise, swing and power are
posynomials of the device sizes and currents, and the program minimises
power. Each constraint's logarithmic sensitivity is its dual variable.

.. list-table:: Changes from the method's origin (the paper's section IV, Table I)
   :header-rows: 1
   :widths: 20 22 28 30

   * - Quantity
     - Origin
     - This design
     - Why
   * - Process
     - 0.8 um CMOS
     - IHP SG13G2 sg13_hv MOS, no device shorter than 0.5 um (the tail
       1 um); the kit draws them down to 0.45 um (nMOS) and 0.40 um (pMOS)
     - the sg13_hv devices are the kit's MOS for a 3.0 to 3.6 V supply. The
       program stops at 0.5 um, the shortest length of its characterisation
       sweeps, so that no fit is extrapolated. Both cascodes sit on that
       bound (for the pMOS cascode a binding row, for the folding pole),
       and the tail stays at
       1 um or more so that it copies the bias diode of the same length
   * - Supply
     - 5 V
     - 3.0 to 3.6 V
     - the sg13_hv devices and the microcontroller's supply
   * - Output swing
     - 1.25 to 3.75 V
     - vcm ± 0.6 V with every device saturated at 3.0 V
     - the SAR's input range around 1.5 V at the lowest supply
   * - Load
     - 5 pF
     - the SAR's 2 pF, 34 units of fixed load and the switched branches
     - the fixed load keeps each loop at 60 degrees with the SAR removed
   * - Device models
     - square law
     - monomial fits of gm, gds, overdrive and capacitances from ngspice
       sweeps of the kit's PSP devices, at each corner
     - the square law misses short-channel and moderate-inversion devices
       by far more than the rows' margins
   * - Objective and speed
     - largest unity-gain frequency at 1 mW
     - least power with settling to 0.1 % in 80 ns in the switched-capacitor
       loop at ss_hot
     - a sampled filter needs settling within its phase, which slewing and
       the feedback factor set as much as the unity-gain frequency
   * - Corners
     - one
     - each constraint held at the corner that binds it, and the crossing
       ff_hot for phase margin
     - the specification's rows hold at every corner
   * - Calibration
     - none
     - the sizer runs the OTA benches on its own result and holds the next
       program to them (bias tracking, excess phase lag, settling ratio),
       and scales its offset model by a sigma pooled over seeds other than
       the offset row's (make offset-pool)
     - the bias network's currents track by 0.83 to 1.41 over the corners
       (operating points of the schematic in make size)

The constraints that bind, from the duals of the final program (a model
figure, sizer/ota_sizes.toml, made by make size and rebuilt in the sign-off
run above), are below. A sensitivity of s means
that tightening the bound by 1 % raises the power by about s %.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Constraint
     - Sensitivity
   * - settling at ss_hot, slewing on the source current
     - 1.74
   * - hold-phase loop margin at ff_hot
     - 0.50
   * - pcascode length at its least
     - 0.42
   * - folding current (structure)
     - 0.38
   * - phase margin at ff_hot
     - 0.30
   * - source saturated at ss_hot
     - 0.23
   * - noise at tt, held at 127 nV/rtHz
     - 0.17
   * - gain at ss_cold
     - 0.085
   * - pair overdrive at least 0.05 V at ff_hot
     - 0.085
   * - gain at ss_hot
     - 0.049

The program holds the OTA's input noise at 1 kHz at the lowest bound that
it finds feasible with every other row kept. Each bench round of make size
bisects the noise bound, with the phase-one problem deciding each step, and
holds a whole step above the lowest feasible bound, keeping the bound of an
earlier round while it stays within 2 nV/rtHz of it: the last round's lowest
feasible bound is 125.3 nV/rtHz, and it holds 127 nV/rtHz. That row's dual
is 0.16, and it costs 5.5 % more power than the same program without it (a
model figure, sizer/ota_sizes.toml, [noise_row]). The pair grows from 112 to
183 um² a device and the summing node from 0.36 to 0.55 pF. The noise stretch (60 nV/rtHz) stays out of reach: the
phase-one problem misses it by a factor of 1.31 and names the phase margin
at ff_hot, the noise row itself, the settling at ss_hot and the shortest
pMOS cascode as the rows that block it, because input devices large enough
for it load the folding nodes and the summing node. The design reads 107.8
to 141.0 nV/rtHz (123.2 at tt, worst at ss_hot) against the sizer's 126.7
nV/rtHz at tt (.noise estimate, extracted core, ota_noise in the sign-off
run above).

The sizer's predictions are set beside the benches at every corner and
crossing on the page "Sizer against the benches"
(doc/sizer_against_benches.rst). The predictions are model figures. The
bench figures at the corners come from the sign-off run above, and those
at the crossings from the OTA benches run there (make sizer-compare), all
on the extracted core. Every prediction lies within 1.40 dB in gain, 3.6 %
in unity-gain frequency, 5.1 % in phase margin and 5.0 % in settling.

Mismatch
--------

The OTA's input offset sigma over 40 fixed-seed mismatch samples at tt is
1.28 mV on the reduced extraction of the drawn core (the limit is 3 mV,
ota_offset in the sign-off run above). A set of 40 samples scatters by
about 11 % from one set of seeds to another, so the sizer scales its offset
model by a sigma pooled over 120 samples from other seeds on the schematic,
1.51 mV (make offset-pool, doc/verification.rst, Pooled offset), and its
model alone predicts 1.55 mV. The extracted netlist holds one instance a
finger and so averages the kit's length and width draws, which the schematic
draws once a device; on the core before its last resizing, 1920 samples from
other seeds read 1.40 mV on the reduced extraction and 1.38 mV on Magic's
netlist (doc/verification.rst, Reduced extraction). The filter's DC gain over 10
fixed-seed samples at tt has a sigma of 0.0095 dB and extremes of -0.0196
and +0.0101 dB (make mismatch, whole filter with the OTA core extracted,
run on the earlier sizes before the array's plate wiring was redrawn, and
recorded in doc/verification.rst). The charge model (a model), drawing every unit with
the kit's sigma 4000 times, gives 0.0097 dB.

Layout
------

.. figure:: ota_layout.png
   :width: 70 %

   The OTA core: common-centroid input pair with end dummies, interdigitated
   folding sources, cascodes and mirror, and the 51-unit integrating array
   in a ring of dummy units.

The core measures 165.1 um by 98.7 um (the drawn layout). In the sign-off
run above it is clean in the kit's DRC and matches its schematic in LVS
(signoff/ota.toml), and the project's own rule script (make rules, in the
same run) measures LU.b at 5.88 um at worst (the rule allows 20 um). See
doc/layout.rst for the floorplan, the extraction and the rules.
