Verification
============

The filter is verified by plain ngspice benches that `signoff` runs at the
four locked corners (tt, ss_hot, ss_cold, ff_cold). This page covers the
clock generator's bench, the filter's power-up, the CPU time of the
whole-filter benches, the runs at the crossings of the specification's
ranges, and the fully differential filter's crossings and mismatch runs.
Every figure names the run that made it and whether it comes from the
schematic or from the OTA core's extracted layout.

Clock generator
---------------

benches/clkgen.sp drives the clock generator (cells/clkgen.spice) from a
5 MHz bench clock with 2.5 ns edges through 100 Ohm. Its load is the
filter's own switches: each phase net carries exactly as many tgate
instances as it does in cells/biquad.spice (4 on p1 and p2, 3 on p1e and
p2e, each with its complement), with the switched capacitors between them
and their far sides on bench sources at VCM and VCM ± 0.5 V, as in the
filter. tests/test_clkgen_load.py holds the counts to the filter's. Each
phase net also carries 30 fF of estimated wiring. The supply ramps from
zero in 1 us with the clock running and no initial condition, so the
bench shows the clock generator starting as well. Every bench source is at
zero with the supply, so Newton solves the first point directly, and the
deck turns off ngspice's fallback to a pseudo-transient, so that a point
that Newton does not find fails the run. Until both levels of the far sides
were bracketed in their B sources, they sat at VCM before the supply rose,
and at ss_cold the fallback found the first point (design failure note
"Clock generator benches start from an unpowered operating point that is
not zero"). No figure moved by more than 0.003 ns or 0.03 mV with the
mend. The transient's largest
step is 0.5 ns. Against 0.1 ns it moved the non-overlap by 0.008 ns and
the levels by 0.03 mV, and took 31 to 34 s in place of 53 to 62 s.
benches/clkgen_measure.py reads ten periods from 2 us and prints:

.. list-table::
   :header-rows: 1
   :widths: 26 54 20

   * - Figure
     - Definition
     - Row
   * - nonoverlap_ns
     - p1 falling to p2 rising and p2 falling to p1 rising, at half
       supply, the shortest of both gaps in every period
     - clock_nonoverlap, at least 1.5 ns
   * - early_lead_ns
     - p1e falling before p1 and p2e falling before p2, at half supply,
       the shortest
     - clock_early_lead, at least 1.0 ns
   * - settle_window_ns
     - each late phase rising to its early phase falling, the shortest
     - clock_settle_window, at least 90 ns
   * - low_level_mv
     - the highest level of any phase net while low, 2 ns or more from
       its own edges
     - clock_low_level, at most 30 mV
   * - high_level_drop_mv
     - the largest drop below vdd of any phase net while high, 2 ns or
       more from its own edges
     - clock_high_level, at most 30 mV
   * - complement_skew_ns, edge_ns
     - the largest time between a phase and its complement crossing half
       supply, and the slowest 10 to 90 % edge of any phase net
     - printed only

The limits come from what the switches need. A tgate turns off, and the
other phase's tgate turns on, within one edge of the half-supply crossing,
so the non-overlap must exceed the slowest phase edge. Bottom-plate
sampling holds when the top-plate switch is off before the bottom-plate
switch starts to open, which takes half the early fall, half the late fall
and the complement skew. The settling row counts its 90 ns from the late
phase rising, and charge transfer ends when the early phase falls. A gate
30 mV short of its rail costs a tgate under 5 % of its conductance at VCM
and 3.0 V, where both of its devices have the least overdrive.

The figures below come from ``signoff sim signoff/biquad.toml clkgen
--corner tt,ss_hot,ss_cold,ff_cold`` on the schematic (the clock generator
and the switches are not drawn). Every row is met.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 26

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - Limit
   * - nonoverlap_ns
     - 4.10
     - 6.09
     - 3.81
     - 2.82
     - at least 1.5
   * - early_lead_ns
     - 1.63
     - 2.42
     - 1.47
     - 1.08
     - at least 1.0
   * - settle_window_ns
     - 94.20
     - 91.45
     - 94.59
     - 96.03
     - at least 90
   * - low_level_mv
     - 4.49
     - 4.00
     - 3.64
     - 4.83
     - at most 30
   * - high_level_drop_mv
     - 2.54
     - 2.52
     - 2.63
     - 2.45
     - at most 30
   * - complement_skew_ns
     - 0.064
     - 0.141
     - 0.081
     - 0.033
     - 
   * - edge_ns
     - 0.93
     - 1.31
     - 0.87
     - 0.71
     - 

The early lead is the tightest row, 0.08 ns above its limit at ff_cold.
What the switches need there is smaller: half the early fall (0.35 ns),
half the late fall (0.06 ns) and the skew (0.03 ns) add up to 0.44 ns. The
limit of 1.0 ns covers the 0.9 ns that the same sum reaches at ss_hot, where
the edges are slowest. The slowest edge of every corner is the early phase
falling (p1e and p2e), whose driver's input passes through the always-on
pass gate. The clock generator's first cut, checked with 16 and 8 tgate
instances on the late and early phases, read 2.4 to 5.4 ns of non-overlap
and 1.2 to 2.7 ns of lead (the design failure note "Clock generator first
cut misses the early-to-late gap at ff_cold"). With the filter's own 4 and
3 instances the late phases are faster, so the lead is shorter at ff_cold.

Power-up
--------

The tables of this section and of Run time were made on the OTA's earlier
sizes, before the settle bench took the filter's own fixed load and the
core was resized. In make test by .ci/run on a clean clone of 7dbefee, on
the present sizes with the OTA core extracted, filter_dc read -0.00652,
-0.00669, -0.00750 and -0.00675 dB at tt, ss_hot, ss_cold and ff_cold,
start-up at 12.50 us at every corner, and its last two blocks at most
0.00143 % apart.

Each level of the DC gain bench (benches/filter_dc.sp) now starts from
power-up. The supply ramps from zero to its corner value in 1 us with the
clock running, and no net has an initial condition. The bench clock's high
level, the common-mode reference, the input level and the bias current
follow the same ramp, as they would on a board where they come from the
same rail. Every source starts at zero, so the operating point is trivial,
and Newton never meets the clock generator's latch.

benches/filter_dc_measure.py reads vout where the SAR samples it and
prints startup_us, the time from the start of the ramp after which every
reading stays within 2 mV (0.2 % of the 1 V input span) of the level's
settled value, the worse of the two levels. The band is 2 mV because the
Butterworth step response has a second lobe of 0.19 % of its initial step,
about 1 mV after power-up, and a 1 mV band would read on either side of it
by chance. The row filter_startup holds startup_us to 14 us at every
corner. On the charge model, a filter that enters the band at 14 us still
leaves the DC gain's last two 1 us blocks within 0.0021 %, a fifth of the
measurement's own 0.01 % check (tests/test_filter_dc_start.py). The DC
gain is read from the same two runs as before, so power-up costs no extra
whole-filter run. Each level now runs 23.95 us in place of 19.95 us, for
the reason in the design failure note "DC gain levels from power-up
outlast 20 us".

The 0.1 % band itself is shown by the DC gain row. Every level starts from
power-up, and filter_dc_gain gives a figure only when the last two 1 us
block means of vout lie within 0.01 % of each other, ten times tighter than
the band. A filter that did not reach its DC level after power-up gives no
figure and fails that row.

The filter starts at every corner that was run. The clock generator runs
from the first periods of the ramp, and vout overshoots VCM by about 0.5 V
before it settles as the Butterworth step response does from discharged
arrays, about 1 us later. The figures below come from ``signoff sim
signoff/biquad.toml filter_dc --corner CORNER``; the extracted rows use the
trtol=20 options of the next section. Every corner meets filter_startup
and filter_dc_gain.

.. list-table::
   :header-rows: 1
   :widths: 14 16 20 22 28

   * - Corner
     - OTA core
     - gain_db
     - startup_us
     - Last two blocks apart, low and high level
   * - ff_cold
     - schematic
     - -0.00402
     - 12.10
     - 0.00070 % and 0.00030 %
   * - ss_hot
     - schematic
     - -0.00424
     - 12.10
     - 0.00088 % and 0.00034 %
   * - tt
     - extracted
     - -0.00604
     - 12.50
     - 0.00108 % and 0.00004 %
   * - ff_cold
     - extracted
     - -0.00653
     - 12.50
     - 0.00077 % and 0.00030 %
   * - ss_hot
     - extracted
     - -0.00656
     - 12.50
     - 0.00063 % and 0.00014 %
   * - ss_cold
     - extracted
     - -0.00734
     - 12.50
     - 0.00044 % and 0.00026 %

The former decks, which started from discharged arrays by .ic and ran
19.95 us a level, read -0.00737 dB at ff_cold and -0.0067 dB at ss_hot on
the schematic, with the last two blocks 0.0078 to 0.0080 % apart. Their levels had
not quite settled, which moved the gain by about 0.003 dB. v1_min_v now
includes the start-up, where v1 dips to about 0.8 V.

The tone bench (benches/filter_tone.sp) started from the same ramp with no
initial condition, with its window at 18 us, until the run time of both
products had to fit CI. It now starts from the three tones' steady state
(Run time, below), and start-up from power-up is shown by filter_dc alone.

The loop bench (benches/loop.sp) needs a DC operating point for its AC
analyses in each phase and SAR state, which a supply ramp can't give. It
finds it by Newton: a .nodeset puts each of the clock generator's 30 nets
at its held level, written from the clock_level parameter so that
alterparam and reset carry it to each state, and ngspice's gmin stepping
does the rest. Without the nodesets, Newton, gmin stepping and source
stepping all fail at tt. The deck turns off ngspice's fallback to a
pseudo-transient, so a state without an operating point fails its row
(Run time, below, gives the former pseudo-transient and the comparison).
The settle bench holds one OTA and not the whole filter, and keeps its
initial conditions on the phase nets and the integrator.

Run time
--------

A whole-filter transient spends its time in device evaluation. The runs
below come from a 4 us excerpt of the DC gain bench at ff_cold (the first
level, with ``rusage all``), once on the schematic and once with the OTA
core extracted:

.. list-table::
   :header-rows: 1
   :widths: 34 22 22

   * - Statistic, 4 us at ff_cold
     - Schematic OTA
     - Extracted OTA
   * - Circuit equations
     - 1347
     - 3099
   * - Accepted and rejected time points
     - 9370 and 3711
     - 9314 and 3663
   * - Newton iterations
     - 48177
     - 47795
   * - CPU time, of which device evaluation
     - 32.1 s, 80 %
     - 92.3 s, 81 %

Each 200 ns clock period takes about 500 accepted time points, and about
460 of them fall within 10 ns of a clock edge, where the clock generator's
chains and drivers switch and the switches close. The quiet part of each
phase takes one point every 5 ns, the transient's step. The extracted core
costs three times as much for each iteration because the extraction
simulates every finger and dummy as its own transistor (130 instances for
each OTA against 11 in the schematic), and the matrix grows with the
wiring capacitance.

Each option was first tried on the same 4 us excerpt, and a candidate was
then run in full at ff_cold and ss_hot against the same netlist with the
former options:

.. list-table::
   :header-rows: 1
   :widths: 30 18 52

   * - Options (with method=gear)
     - Iterations, 4 us
     - Outcome
   * - reltol=1e-4, the former options
     - 47795
     - reference
   * - reltol=1e-4 trtol=20
     - 36709 (schematic), 24 % fewer in full runs
     - taken; figures moved as in the next table
   * - reltol=1e-4 trtol=70
     - 24648
     - rejected: the DC readings at the low level jumped by 0.1 to 0.2 mV
       from period to period at ff_cold (43 uV rms about a smooth fit,
       against 12 uV), and the last two blocks differed by 0.009 %
   * - reltol=1e-3
     - 23452
     - rejected without a full run, because its steps loosen as far as
       trtol=70's and its Newton tolerance too
   * - reltol=1e-4 chgtol=1e-13
     - 27426
     - rejected: two of four full runs stopped with "timestep too small"
       at node ibias
   * - reltol=1e-4 chgtol=1e-12 and 1e-11
     - none
     - the excerpt stopped with "timestep too small"
   * - reltol=1e-4 with KLU (schematic)
     - 50338
     - no gain, since factoring is 12 % of the time
   * - reltol=1e-4 method=trap (schematic)
     - 36747
     - 7 % faster, not taken, since gear is what keeps the kit's models
       converging

The transient step (5 ns) stays: it sets only the quiet part of each phase,
about 20 points a period. Each deck saves only the nodes that its
measurement reads. The tone bench then kept its 38.2 us record, because its
window started after the start-up and spans whole periods of all three
tones (it now runs 26.2 us from the tones' steady state, below). The DC gain bench grew from 2 × 19.95 us to 2 × 23.95 us for
power-up. The figures that each bench prints moved as follows with
trtol=20, on the extracted core:

.. list-table::
   :header-rows: 1
   :widths: 22 12 22 22 22

   * - Figure
     - Corner
     - reltol=1e-4
     - with trtol=20
     - Limit
   * - filter_dc.gain_db
     - ff_cold
     - -0.00652 dB
     - -0.00653 dB
     - ±0.1 dB
   * - filter_dc.gain_db
     - ss_hot
     - -0.00646 dB
     - -0.00656 dB
     - ±0.1 dB
   * - filter_dc.startup_us
     - both
     - 12.50 us
     - 12.50 us
     - at most 14 us
   * - filter_tone.response_error_db
     - ff_cold
     - 0.34781 dB
     - 0.34698 dB
     - at most 0.2 dB (missed before the array's plate wiring was redrawn)
   * - filter_tone.response_error_db
     - ss_hot
     - 0.28198 dB
     - 0.28193 dB
     - at most 0.2 dB (missed before the array's plate wiring was redrawn)
   * - filter_tone.power_mw
     - ss_hot
     - 2.9368 mW
     - 2.9369 mW
     - at most 7 mW
   * - settle.settle_ns
     - ss_hot
     - 81.466 ns
     - 81.476 ns
     - at most 90 ns
   * - settle.settle_ns
     - ff_cold
     - 49.112 ns
     - 49.111 ns
     - at most 90 ns
   * - ota_ac gain, ugf, pm
     - both
     - unchanged
     - unchanged
     - 
   * - clkgen.nonoverlap_ns
     - ff_cold
     - 2.819 ns
     - 2.822 ns
     - at least 1.5 ns
   * - clkgen.early_lead_ns
     - ff_cold
     - 1.0779 ns
     - 1.0782 ns
     - at least 1.0 ns
   * - clkgen.low_level_mv
     - ff_cold
     - 5.08 mV
     - 4.83 mV
     - at most 30 mV
   * - loop.pm_deg
     - ff_cold
     - 70.829 deg
     - 70.829 deg
     - at least 60 deg

The DC readings kept their period-to-period scatter (11 uV rms about a
smooth fit at the low level, against 12 uV), and the DC gain's last two
blocks stayed within 0.0008 %.

CPU times are ngspice's own analysis time for the whole run. They depend on
how many other simulations share the machine, between four and seven on
its eight cores for these runs, so the iteration counts are the better
comparison.

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 26 16 10 12

   * - Bench
     - Corner
     - OTA core
     - Deck
     - Options
     - CPU s
     - Iterations
   * - filter_dc
     - ff_cold
     - schematic
     - former, 2 × 19.95 us from .ic
     - reltol=1e-4
     - 380
     - 
   * - filter_dc
     - ss_hot
     - schematic
     - former
     - reltol=1e-4
     - 336
     - 
   * - filter_tone
     - ff_cold
     - schematic
     - former, 38.2 us from .ic
     - reltol=1e-4
     - 358
     - 
   * - filter_tone
     - ss_hot
     - schematic
     - former
     - reltol=1e-4
     - 323
     - 
   * - filter_dc
     - ff_cold
     - schematic
     - power-up, 2 × 23.95 us
     - reltol=1e-4
     - 412
     - 
   * - filter_dc
     - ss_hot
     - schematic
     - power-up
     - reltol=1e-4
     - 363
     - 
   * - filter_dc
     - ff_cold
     - extracted
     - power-up
     - reltol=1e-4
     - 1280
     - 609375
   * - filter_dc
     - ss_hot
     - extracted
     - power-up
     - reltol=1e-4
     - 1156
     - 560374
   * - filter_dc
     - ff_cold
     - extracted
     - power-up
     - trtol=20
     - 949
     - 460248
   * - filter_dc
     - ss_hot
     - extracted
     - power-up
     - trtol=20
     - 914
     - 433331
   * - filter_dc
     - tt
     - extracted
     - power-up
     - trtol=20
     - 909
     - 450456
   * - filter_dc
     - ss_cold
     - extracted
     - power-up
     - trtol=20
     - 1037
     - 430104
   * - filter_tone
     - ss_hot
     - extracted
     - former
     - reltol=1e-4
     - 892
     - 
   * - filter_tone
     - ff_cold
     - extracted
     - power-up, 38.2 us
     - reltol=1e-4
     - 1029
     - 
   * - filter_tone
     - ss_hot
     - extracted
     - power-up
     - reltol=1e-4
     - 934
     - 
   * - filter_tone
     - ff_cold
     - extracted
     - power-up
     - trtol=20
     - 822
     - 367918
   * - filter_tone
     - ss_hot
     - extracted
     - power-up
     - trtol=20
     - 718
     - 346282
   * - filter_tone
     - tt
     - extracted
     - power-up
     - trtol=20
     - 801
     - 361239

The schematic runs are ``signoff sim signoff/biquad.toml BENCH --corner
CORNER`` on the cells before the OTA was resized and drawn. The extracted
runs are the same command on a copy of signoff/biquad.toml under build/
that points at a frozen copy of the cells and of build/layout/ota.gds, equal
to the working tree's, with only the [spice] options changed. The tt and
ss_cold rows are ``signoff sim signoff/biquad.toml filter_dc --corner
tt,ss_cold`` on the working tree itself, with trtol=20.

With trtol=20 and the extracted core, the eight whole-filter runs of a sign-off
take about 7000 CPU s (filter_dc about 950 s and filter_tone about 770 s at
each corner). The loop bench takes about 230 s at each of its five corners,
and every other bench under 30 s. Summed, signoff/biquad.toml needs
about 8200 CPU s (137 CPU minutes) with trtol=20, against about 10300
with the former options, and the longest single run (filter_dc at ss_cold,
about 17 minutes) sets the wall time on eight cores. That estimate is a sum
of the runs above. The timed run that followed, .ci/run on a clean clone
with the redrawn core (make test: pytest, the rule script, the sizer with
its bench runs, and signoff run on both configurations), took 21 minutes
of wall time and 131 CPU-minutes on eight cores.

The model bench (benches/model_bench.py) adds one more whole-filter run at
each corner, the transistor filter's response to a 1 V step: 20 us from
.ic at the low level, 302 to 328 s of ngspice analysis with the OTA core
extracted, in the sign-off run of .ci/run on b1ee775. Its block runs (a unit capacitor and the OTA's nodes, the DC
transfer curve, the settle loop) add about 20 s and the model's runs in
Icarus about 4 s. The second circuit fault reruns only the settle bench.
.ci/run on a clean clone of b1ee775 with the model bench took 23 minutes of
wall time and 138 CPU-minutes on eight cores.

Run time of both products
-------------------------

CI runs both products in one make test: pytest, the layout rule script and
the reduced extraction, then `signoff run` on signoff/ota.toml while both
sizers rebuild their sizes files side by side (each from fresh device fits,
with its bench calibration), then `signoff run` on signoff/biquad.toml and
signoff/biquad_fd.toml side by side, each with half the cores and one worker
more. With the single-ended product alone at 142 CPU-minutes, the fully
differential rows would have taken CI past 200 CPU-minutes, so two benches of
the single-ended product were cut where nothing that they measure changes,
and the fully differential benches were built to ride on as few whole-filter
runs as possible. The single-ended product's whole-filter runs then moved to
the reduced extraction of the drawn core, which took both products to about
122 CPU-minutes (the tables below).

The tone bench starts from the three tones' steady state instead of from
power-up. v1 and vout start at the values that the charge model gives at the
first reading (python3 filter/tone_start.py, whose differential response is
also the single-ended filter's), both summing nodes start at vcm, and the
clock generator's phase nets are held at their phase 2 levels for the
operating point. The supply and the bench sources are fixed. The tones, the
300 Ohm source, the SAR's 2 pF and the bias current in the measured power
are as before. The window spans 100 clock periods, whole periods of all three
tones, so in steady state it reads the same gains, peaks and average power
wherever it starts. A filter whose Q or f0 is off the charge model's starts off
its own steady state and reads its deviation slightly closer to the charge
model, so the window opens at 6.1 us, where a true 0.25 dB deviation reads
within 0.004 dB (tests/test_filter_tone_measure.py), and the record is 26.2 us
instead of 38.2 us. Start-up from power-up is shown by the DC gain bench's
filter_startup row. The comparison below was made with the window at 4.1 us
(24.2 us), before it was moved for that reason, with ``signoff sim
signoff/biquad.toml filter_tone --corner tt,ss_hot -j 2`` against the same
command on a copy of the configuration that points at the former deck and
measurement script, OTA core extracted, six runs sharing the machine:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - tt, former
     - tt, from steady state
     - ss_hot, former
     - ss_hot, from steady state
   * - response_error_db
     - 0.14998
     - 0.15094
     - 0.13917
     - 0.13918
   * - power_mw
     - 3.23671
     - 3.23671
     - 2.85571
     - 2.85570
   * - v1_peak_ratio
     - 1.27484
     - 1.27475
     - 1.27723
     - 1.27712
   * - ngspice analysis time
     - 805 s
     - 518 s
     - 762 s
     - 489 s

No tone's gain moved by more than 0.0021 dB. On the charge model the former
window still read up to 0.0024 dB of start-up, with the same signs.

Both loop benches formerly found their operating point by a 15 us
pseudo-transient (optran), which stayed in force for every later op and ac of
each state (about 20 a run in loop, 36 in loop_fd) and which ngspice's
analysis time did not count. They now find it by Newton from nodesets on the
clock generator (Power-up, above). The single-ended bench
keeps its 1 MOhm holds across the integrating arrays. Its eight margins and
their crossovers agree with the former deck within 0.001 deg and 0.01 MHz at
the four corners and at ff, 3.0 V, 105 C with cap bcs (OTA core extracted),
and v1 and vout now read 1.49975 V in every state, 0.2 to 1.6 mV below the
former deck, whose 15 us had not quite settled the held loops (a 30 us
pseudo-transient of the former deck lands within 0.03 mV of Newton). The
fully differential bench holds its sense capacitors through 1 GOhm again, as
its plan asks, where the pseudo-transient had needed 1 MOhm:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner (schematic)
     - pm_deg, 1 MOhm and 1 GOhm
     - cm_pm_deg, 1 MOhm and 1 GOhm
     - held common mode, mV
   * - tt
     - 76.61, 76.67
     - 76.14, 76.31
     - 0.42, 0.38
   * - ss_cold
     - 76.71, 76.78
     - 75.11, 75.27
     - 1.61, 1.62
   * - ss_hot
     - 77.62, 77.68
     - 74.52, 74.72
     - 1.08, 13.48
   * - ff_cold
     - 75.44, 75.44
     - 77.94, 78.03
     - 1.79, 0.34
   * - ff, 3.0 V, 105 C
     - 76.62, 76.62
     - 75.72, 75.84
     - 1.01, 22.44

At 105 C the switches' leakage into ctrl (up to 43 pA, read from the
operating point) flows through the holds and puts the held common mode up to
22 mV low. The running filter refreshes ctrl every period, so that offset is
the bench's alone (design failure note "Held output common mode drifts at high
temperature in the FD OTA benches"). At ff, 3.6 V, 105 C that offset reached 40.5 mV
and refused every loop figure there, so both FD benches now hold ctrl through
10 MOhm from grounded sources instead. The leakage then moves the held common
mode by under 0.5 mV, the holds' pole (13 to 20 kHz) lies three decades under
the lowest common-mode crossover (23.8 MHz at ss_hot), and no loop margin
moved by more than 0.12 degrees (design failure note "Sense capacitors held
through 1 GOhm leave the loop bench's common mode off", section "Later"). The
table above is the 1 GOhm deck's. Each single-ended loop run takes 56 to
90 s of ngspice's elapsed time against 188 to 221 s, and each fully
differential one 38 to 66 s against 177 to 263 s. You can repeat the
comparison with ``signoff sim signoff/biquad.toml loop --corner tt,ff_cold``
against a copy of signoff/biquad.toml whose loop bench points at the former
deck, and with ``signoff sim signoff/biquad_fd.toml loop_fd``.

The tables below give ngspice's time for every bench run of both
configurations, in seconds, summed over the samples of the offset rows and
over the logs of the model bench, from make test by .ci/run on a clean clone
of 13ad707 with an empty HOME. The two filters' sign-offs ran side by side
with five workers each, so up to ten runs shared the eight cores. The
tables were written by ``python3 datasheet/run_times.py build/signoff/biquad``
and ``python3 datasheet/run_times.py build/signoff/biquad_fd``, which read
the largest "Total elapsed time" or "Total analysis time" of each log. A
fault's runs are listed under its patch's name. The single-ended OTA core is
the reduced extraction (Reduced extraction, below), and every fully
differential block is a schematic.

Single-ended product (signoff/biquad.toml):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - crossing
     - Sum
   * - clkgen
     - 35
     - 23
     - 26
     - 26
     -
     - 109
   * - filter_dc
     - 445
     - 430
     - 484
     - 492
     -
     - 1851
   * - filter_tone
     - 246
     - 238
     - 241
     - 268
     -
     - 992
   * - loop
     - 31
     - 46
     - 39
     - 27
     - 34
     - 178
   * - model
     - 206
     - 194
     - 208
     - 182
     -
     - 790
   * - ota_ac
     - 1
     - 0
     - 1
     - 0
     - 1
     - 3
   * - ota_noise
     - 0
     - 0
     - 0
     - 0
     -
     - 0
   * - ota_offset
     - 3
     -
     -
     -
     -
     - 3
   * - settle
     - 12
     - 14
     - 14
     - 14
     -
     - 54
   * - fault tail_diode_double_width
     - 9
     - 9
     - 11
     - 11
     -
     - 40
   * - fault vbnc_diode_gate_on_vbn
     - 0
     - 0
     - 0
     - 0
     -
     - 1
   * - Sum
     -
     -
     -
     -
     -
     - 4021

Fully differential product (signoff/biquad_fd.toml):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
     - crossing
     - Sum
   * - clkgen_fd
     - 41
     - 33
     - 35
     - 36
     -
     - 145
   * - filter_fd_dc
     - 562
     - 574
     - 603
     - 581
     -
     - 2319
   * - filter_fd_tone
     - 315
     - 318
     - 299
     - 289
     -
     - 1221
   * - loop_fd
     - 98
     - 32
     - 72
     - 78
     - 104
     - 385
   * - ota_fd_ac
     - 1
     - 2
     - 1
     - 2
     - 2
     - 7
   * - ota_fd_noise
     - 0
     - 0
     - 0
     - 0
     -
     - 1
   * - ota_fd_offset
     - 2
     -
     -
     -
     -
     - 2
   * - settle_fd
     - 62
     - 53
     - 36
     - 55
     -
     - 205
   * - fault cmfb_share_switch_on_charge_phase
     - 1
     - 1
     - 1
     - 1
     -
     - 4
   * - Sum
     -
     -
     -
     -
     -
     - 4289

ngspice spends about 67 CPU-minutes on the single-ended product and 71 on
the fully differential one. The whole run took 23 min 43 s and 133
CPU-minutes (user and system time of .ci/run under /usr/bin/time -v), within
30 minutes and 140 CPU-minutes. Both cores were resized after the run of
04044ff, and both products' benches read longer here than there (3704 and
3880 s). The single-ended filter_dc run at tt counts the same
work on the old and the new core: its first level took 225888 and 225944
transient iterations and 160 and 159 s of analysis, each alone on the machine
(`signoff sim signoff/biquad.toml filter_dc --corner tt` on 1b185bc and on the
resized cells). Two runs of the same circuits just before this one, with only
ota_fd_ac's operating-point options different, took 26 min 4 s with 154
CPU-minutes (eadf1b7) and 21 min 47 s with 125 CPU-minutes (a5489a9), and
the run after it, of the same circuits with only documents changed, took
25 min 27 s with 157 CPU-minutes (969594c), its filter_dc at tt counting the
same 225944 and 451808 transient iterations as this one. On this machine the
same work has varied from 122 to 157 CPU-minutes from run to run, so the
budget of 140 CPU-minutes that held then was missed in two of these four runs.
On a machine of two cores it needs about 62 to 79 minutes at those CPU times,
inside CI's 120 minutes.

With the FD OTA core drawn, make test also signs off signoff/ota_fd.toml
and simulates the FD core's reduced extraction in every FD row. Its run by
.ci/run on a clean clone of 737edea with an empty HOME took 23 min 34 s and
132.6 CPU-minutes (user 131 min 42.7 s and system 51.5 s under ``time``), and
ended SIGNOFF PASS on all four configurations. make run-times printed
ngspice's time of each bench: 3609 s for the single-ended product, 4646 s
for the fully differential one (filter_fd_dc 2682 s, filter_fd_tone 1308 s,
loop_fd 282 s, settle_fd 220 s), 1.9 s for signoff/ota.toml and 7.6 s for
signoff/ota_fd.toml. The FD product's 4646 s compares with 4289 s on its
schematic in the run above. CI's budget is 30 minutes and 200 CPU-minutes on
eight cores, which this run and every earlier run on this machine (122 to
157 CPU-minutes) hold; on two cores the 132.6 CPU-minutes need about
66 minutes and more, inside CI's 120 minutes.

Reduced extraction
------------------

Each configuration simulates the OTA core from the netlist that its checks
need:

.. list-table::
   :header-rows: 1
   :widths: 26 30 44

   * - Configuration
     - OTA core
     - Why
   * - signoff/ota.toml
     - Magic's netlist, one transistor a finger, dummies included
     - DRC, LVS, the core's gain row and its layout faults judge the drawn
       devices finger by finger
   * - signoff/biquad.toml, and benches/crossings.toml and
       benches/mismatch.toml, which include it
     - the reduced extraction (build/reduced/ota.spice)
     - its whole-filter runs, four corners of the DC, tone, loop and model
       benches, cost about their schematic runs, and every figure stays
       within the budgets below of Magic's netlist
   * - signoff/biquad_fd.toml
     - the schematic, with estimated wire loads
     - the fully differential core is not drawn yet

doc/layout.rst (Reduced extraction) says what the reduction keeps and
drops. `make reduced-compare` runs ota_ac, settle and filter_tone at tt and
ss_hot on Magic's netlist, on the reduced one and on the schematic, three
configurations side by side with two workers each, and the offset over 480
mismatch samples at each of the seeds 21, 31, 41 and 51 on both netlists
(the row's own samples are the first 40 of the default draw, which none of these seeds repeats). It writes the table below.
A difference in percent is taken against Magic's netlist.

.. reduced-compare: begin

Written by ``make reduced-compare``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Corner
     - Magic's netlist
     - Reduced
     - Difference
     - Budget
     - Within
   * - OTA DC gain, dB
     - tt
     - 69.3181
     - 69.3177
     - -0.0003732
     - within 0.05
     - yes
   * - OTA DC gain, dB
     - ss_hot
     - 69.3002
     - 69.3001
     - -7.853e-05
     - within 0.05
     - yes
   * - OTA unity-gain frequency, MHz
     - tt
     - 133.819
     - 133.812
     - -0.004798 %
     - within 0.5 %
     - yes
   * - OTA unity-gain frequency, MHz
     - ss_hot
     - 105.117
     - 105.109
     - -0.007327 %
     - within 0.5 %
     - yes
   * - OTA phase margin, deg
     - tt
     - 68.0434
     - 67.8921
     - -0.1513
     - within 0.5
     - yes
   * - OTA phase margin, deg
     - ss_hot
     - 69.6447
     - 69.5362
     - -0.1085
     - within 0.5
     - yes
   * - Settling to 0.1 %, ns
     - tt
     - 61.813
     - 61.783
     - -0.04853 %
     - within 0.5 %
     - yes
   * - Settling to 0.1 %, ns
     - ss_hot
     - 80.051
     - 80.021
     - -0.03748 %
     - within 0.5 %
     - yes
   * - Response against Butterworth, dB
     - tt
     - 0.15173
     - 0.15148
     - -0.00025
     - within 0.002
     - yes
   * - Response against Butterworth, dB
     - ss_hot
     - 0.1396
     - 0.1388
     - -0.0008
     - within 0.002
     - yes
   * - Supply power, mW
     - tt
     - 3.23671
     - 3.23671
     - +0
     -
     -
   * - Supply power, mW
     - ss_hot
     - 2.85571
     - 2.8557
     - -1e-05
     -
     -
   * - OTA offset sigma over 1920 samples, mV
     - tt
     - 1.3784
     - 1.40202
     - +1.71 %
     - within 5 %
     - yes

ngspice's analysis time of each run, in seconds:

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Magic's netlist
     - Reduced
     - Schematic
     - Reduced over schematic
   * - ota_ac
     - tt
     - 1.4
     - 0.2
     - 0.2
     - 1.08
   * - ota_ac
     - ss_hot
     - 0.7
     - 0.1
     - 0.1
     - 0.86
   * - settle
     - tt
     - 16.5
     - 9.9
     - 8.4
     - 1.17
   * - settle
     - ss_hot
     - 15.6
     - 9.9
     - 7.9
     - 1.26
   * - filter_tone
     - tt
     - 544.6
     - 235.0
     - 198.9
     - 1.18
   * - filter_tone
     - ss_hot
     - 527.4
     - 225.0
     - 194.5
     - 1.16

.. reduced-compare: end

Every figure lies within its budget. On Magic's netlist a tone run takes
2.3 times as long as on the reduced one, and the reduced one 1.16 to 1.18
times its schematic run. The OTA benches are too short to time, and settle
runs one OTA, so the tone bench's ratio is the one that sets CI's time.
The offset row's own 40 samples read 1.02 mV on the reduced netlist and
1.78 mV on Magic's netlist (make test by .ci/run on a clean clone of
04044ff, and of 7dbefee), because each netlist takes the samples' draws for
other instances. Both sets lie in the scatter of 40-sample sets: the four
sets of 40 in the first 160 samples of the row's draw read 1.02, 1.27, 1.14
and 1.57 mV on the reduced netlist (``signoff sim signoff/biquad.toml
ota_offset --corner tt --samples 160``).

The phase margin moves with the number of instances of the input pair.
The kit's PSP model adds a gate resistance of RGO, 35 Ohm, once an instance,
and divides only the gate's sheet and contact terms by the number of
fingers. An operating point of one sg13_hv_nmos at tt (ngspice, `show`)
reads rg = 61.3 Ohm for one 9.96 um finger and 35.9 Ohm for the 30-finger
instance of the same total width. Magic's 30 fingers of one input device
therefore have 2.0 Ohm of gate resistance in parallel, and the merged
device 35.9 Ohm in series with its 0.56 pF of gate capacitance, which lags
the loop by about 0.4 deg at its 134 MHz crossover. ota_ac at tt with the
rest of the core merged and the pair's fingers dealt to 1, 2 and 5
instances a side read the margin 0.39, 0.19 and 0.07 deg below the same
netlist with every finger of the pair an instance of its own (``signoff sim
signoff/biquad.toml ota_ac --corner tt -D ota_netlist=NETLIST``, each
NETLIST written by layout/reduce.py), so the lag falls as one over the
number of instances. That netlist in turn read 0.07 deg below Magic's,
mostly from the folding sources and the pMOS cascodes, whose gates carry
the same resistance once an instance. No node's capacitance moves, because
the junction areas and perimeters on each net and every wiring capacitor
are kept. The kit's
generator contacts the gate of every finger of the drawn pair (layout/ota.tcl
draws each unit with its gates connected), so the contact resistance that
RGO stands for is 30 times in parallel, and Magic's netlist is the
truer for the margin. The reduced netlist keeps the pair in three instances
a side, and reads the margin 0.15 deg low at tt and 0.11 deg low at ss_hot,
on the safe side.

The offset moves with the kit's length draw, 3 nm once an instance, which
near the shortest lengths is a large term of the offset. The table below
gives, for each device of the fully merged core, the offset that one 3 nm
shorter draw moves, from an operating point with the device 1 nm shorter
(layout/length_sensitivity.py, run by `make reduced-compare`). A device of
N fingers in k instances keeps 1/k of its draw's variance where Magic's
netlist keeps 1/N. This sets the instance counts of the reduction.

.. length-sensitivity: begin

Written by ``make reduced-compare`` (layout/length_sensitivity.py).

.. list-table::
   :header-rows: 1

   * - Device (drain, gate, source)
     - l, um
     - Fingers
     - Offset from a 3 nm shorter draw, mV
     - Variance finger by finger, mV²
     - Instances kept
     - Variance added, mV²
   * - sg13_hv_nmos vss mirror low2
     - 0.57
     - 6
     - -0.331
     - 0.0182
     - 3
     - 0.0182
   * - sg13_hv_nmos fold1 inp tail
     - 0.65
     - 30
     - +0.414
     - 0.0057
     - 3
     - 0.0513
   * - sg13_hv_nmos tail inn fold2
     - 0.65
     - 30
     - -0.414
     - 0.0057
     - 3
     - 0.0513
   * - sg13_hv_nmos tail vbn vss
     - 1
     - 6
     - +0.001
     - 0.0000
     - 1
     - 0.0000
   * - sg13_hv_pmos vdd vbp fold2
     - 1.14
     - 14
     - +0.306
     - 0.0067
     - 4
     - 0.0168
   * - sg13_hv_pmos out vbpc fold2
     - 0.5
     - 12
     - +0.020
     - 0.0000
     - 1
     - 0.0004
   * - sg13_hv_pmos fold1 vbpc mirror
     - 0.5
     - 12
     - -0.021
     - 0.0000
     - 1
     - 0.0004
   * - sg13_hv_pmos fold1 vbp vdd
     - 1.14
     - 14
     - -0.308
     - 0.0068
     - 4
     - 0.0169
   * - sg13_hv_nmos vss mirror low1
     - 0.57
     - 6
     - +0.330
     - 0.0181
     - 3
     - 0.0181
   * - sg13_hv_nmos low1 vbnc mirror
     - 0.5
     - 6
     - +0.016
     - 0.0000
     - 1
     - 0.0002
   * - sg13_hv_nmos out vbnc low2
     - 0.5
     - 6
     - -0.017
     - 0.0000
     - 1
     - 0.0002

Fully merged, the length draws add 0.689 mV² to the offset's variance against Magic's netlist; with the instances kept they add 0.174 mV².

.. length-sensitivity: end

Added to the variance of Magic's netlist, the table's 0.174 mV² would raise
its sigma by 4.5 %, and the fully merged netlist's 0.689 mV² by 17 %, where
the pooled samples above read 1.7 % and 13 %. The table counts the length
draws alone, from one linear step each, and each pooled sigma of 1920
samples carries about 1.6 % of scatter, so the table is the cautious guide
for choosing the counts and the pooled comparison the figure that stands.

Pooled offset
-------------

The offset rows, ota_offset of the single-ended product and fd_ota_offset of
the fully differential one, take the sigma of 40 mismatch samples with fixed
seeds, the first 40 of signoff's default draw. A sigma of 40 samples
scatters by about 11 % from one set of seeds to another, and more where one
term dominates, as the kit's length draw does in an input pair of one
instance near the shortest length. Both sizers therefore calibrate their
offset models on a pool of at least 120 samples from other seeds, made
outside CI, and never on the rows' own 40.

``make offset-pool`` runs at tt, on each core's schematic, three sets of 40
samples of ota_offset (``--seed`` 101, 102 and 103) and six sets of 40 of
ota_fd_offset (``--seed`` 201 to 206), each set in its own folder under
build/offset_pool/, and each row once on its own seeds, with at most JOBS
ngspice runs at a time (make's variable, the machine's cores unless you set
it). With JOBS=3 and the reduced extraction already built (``make -o
reduced offset-pool JOBS=3``) the runs took 1 min 38 s and 4.4
CPU-minutes. The table gives the ngspice seeds that the runs' decks set,
and the reader fails if a pooled sample repeats one of the row's.
sizer/offset_pool.py reads every sample's offset from the runs'
logs and fails on a missing or unparsed sample, a wrong sample count or a
value that is not finite. It writes sizer/offset_pool.toml, on which the
sizers calibrate, and the table below. The file records the core's device
sizes that were simulated, and tests/test_offset_pool.py holds them equal to
cells/ota.spice and cells/ota_fd.spice: after you resize a core, run
``make offset-pool`` again.

The single-ended row runs on the reduced extraction, which keeps the input
pair, the folding sources and the mirror in several instances with a length
draw each, so it reads lower than the schematic, where each device is one
instance. Compare its figure with the pool on the same netlist: Reduced
extraction, above, pools 1920 samples of ota_offset at the seeds 21, 31, 41
and 51 to 1.402 mV (``make reduced-compare``, reduced extraction). The
sizer sizes the schematic, so its pool is the schematic's.

.. offset-pool: begin

Written by ``make offset-pool`` (sizer/offset_pool.py), at tt.

.. list-table::
   :header-rows: 1

   * - Product
     - Figure
     - Run
     - Netlist
     - Samples
     - Sigma, mV
   * - Single-ended
     - Pooled sigma (mean -0.457 mV)
     - ``signoff sim signoff/biquad.toml ota_offset --corner tt --schematic --samples 40 --seed SEED``, SEED = 101, 102, 103
     - schematic
     - 120, ngspice seeds 1010001 to 1030040
     - 1.512
   * - Single-ended
     - Each set of 40, in the order of SEED
     - the same runs
     - schematic
     - 40 each
     - 1.371, 1.624, 1.558
   * - Single-ended
     - Row ota_offset on its own seeds
     - ``signoff sim signoff/biquad.toml ota_offset --corner tt``
     - reduced extraction (build/reduced/ota.spice)
     - 40, ngspice seeds 1 to 40
     - 1.280
   * - Single-ended
     - Program's model alone
     - ``make size``, predicted.offset_sigma_mv in sizer/ota_sizes.toml over its offset ratio
     - model
     -
     - 1.551
   * - Single-ended
     - Sizer's prediction, scaled by the pool
     - ``make size``, predicted.offset_sigma_mv in sizer/ota_sizes.toml
     - model
     -
     - 1.512
   * - Fully differential
     - Pooled sigma (mean +0.012 mV)
     - ``signoff sim signoff/biquad_fd.toml ota_fd_offset --corner tt --schematic --samples 40 --seed SEED``, SEED = 201, 202, 203, 204, 205, 206
     - schematic
     - 240, ngspice seeds 2010001 to 2060040
     - 0.965
   * - Fully differential
     - Each set of 40, in the order of SEED
     - the same runs
     - schematic
     - 40 each
     - 0.936, 0.884, 0.916, 1.127, 0.845, 1.019
   * - Fully differential
     - Row fd_ota_offset on its own seeds
     - ``signoff sim signoff/biquad_fd.toml ota_fd_offset --corner tt``
     - schematic
     - 40, ngspice seeds 1 to 40
     - 0.693
   * - Fully differential
     - Program's model alone
     - ``make size-fd``, predicted.offset_sigma_mv in sizer/ota_fd_sizes.toml over its offset ratio
     - model
     -
     - 0.876
   * - Fully differential
     - Sizer's prediction, scaled by the pool
     - ``make size-fd``, predicted.offset_sigma_mv in sizer/ota_fd_sizes.toml
     - model
     -
     - 0.964

The single-ended pool reads 0.98 times its program's model alone, the ratio by
which the sizer scales its prediction; its sets of 40 span 1.371 to 1.624 mV,
and its pooled sigma of 120 samples has a standard error of about 6.5 %. The
fully differential pool reads 1.10 times its program's model alone, the ratio
by which the sizer scales its prediction; its sets of 40 span 0.845 to 1.127
mV, and its pooled sigma of 240 samples has a standard error of about 4.6 %.

.. offset-pool: end

Gain at the ends of the swing
-----------------------------

ota_ac and ota_fd_ac also print the OTA's DC loop gain with its output at
vcm ± 0.6 V, the swing that the plan holds every device saturated over: a DC
source in each feedback path moves the output while both inputs stay at vcm,
as at the filter's summing nodes, and both Tian injections run at 1 Hz. The
fully differential bench moves the two outputs in antiphase, in both held
CMFB phases. Rows ota_swing_gain and fd_ota_swing_gain hold the lower end at
least 60 dB at every corner, 6 dB under the gain row's 66 dB. The figures
below are `signoff run` in make test by .ci/run on a clean clone of 13ad707
(the single-ended core on its reduced extraction, the fully differential one
on its schematic, and the crossing ff, 3.0 V, 105 C with cap bcs from the
phase margin rows' runs), beside each sizer's prediction (model):

.. list-table::
   :header-rows: 1

   * - Corner
     - Single-ended, out at vcm + 0.6 V
     - Single-ended, out at vcm - 0.6 V
     - Sizer's prediction, lower end
     - Fully differential, lower end
     - FD program's prediction
   * - tt
     - 69.28 dB
     - 68.43 dB
     - 68.13 dB
     - 70.63 dB
     - 70.48 dB
   * - ss_hot
     - 67.37 dB
     - 68.30 dB
     - 65.86 dB
     - 63.62 dB
     - 63.52 dB
   * - ss_cold
     - 67.65 dB
     - 67.30 dB
     - 66.69 dB
     - 68.81 dB
     - 68.69 dB
   * - ff_cold
     - 69.18 dB
     - 68.11 dB
     - 67.61 dB
     - 71.95 dB
     - 71.81 dB
   * - ff, 3.0 V, 105 C, cap bcs
     - 67.94 dB
     - 68.92 dB
     - 66.74 dB
     - 64.47 dB
     - 64.37 dB

The fully differential first cut read 60.6 dB at ss_hot and 62.0 dB at the
crossing in a DC sweep of its schematic (design failure note "FD gain falls
at the ends of the swing at 3.0 V, 105 C"). The FD program scales its model
of the swing's ends by what ota_fd_ac showed at each corner, so its
predictions sit within 0.15 dB of the bench; the single-ended program holds
its model alone, which reads up to 1.5 dB low.

DC gain under mismatch
----------------------

The DC gain is the ratio of the 5-unit input branch to the 5-unit feedback
branch, so it moves with the mismatch of those ten cap_cmim units. signoff's
samples draw the kit's cap_cmim mismatch as well as the MOS mismatch.
``make mismatch`` runs the DC gain bench over 10 fixed-seed samples at tt,
through benches/mismatch.toml, which adds the row filter_dc_gain_mismatch
(every sample within 0 ± 0.1 dB) to signoff/biquad.toml. It runs outside CI
because each sample is a whole-filter run of about 16 CPU minutes. It then
runs filter/mismatch_spread.py, which draws every unit of the charge model
4000 times with the kit's unit sigma (its area coefficient of 1 %um over
the 5.77 um unit, 0.173 %).

.. code-block:: sh

   signoff sim benches/mismatch.toml filter_dc --corner tt -j N --out build/signoff/mismatch
   build/venv/bin/python filter/mismatch_spread.py

The run below was made with the OTA core extracted, before the array's
plate wiring was redrawn. That wiring changes the integrating arrays and not
the two branches that set the DC gain.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 10 samples, extracted core
     - Charge model, 4000 draws
   * - Sigma of the DC gain
     - 0.0095 dB
     - 0.0097 dB
   * - Mean
     - -0.0050 dB
     - 0.0001 dB
   * - Extremes
     - -0.0196 and +0.0101 dB
     - -0.034 and +0.038 dB
   * - Samples outside 0 ± 0.1 dB
     - none
     - none

The samples read -0.01957, -0.01080, -0.01055, -0.00343, -0.00950,
-0.00464, +0.01009, +0.00505, +0.00600 and -0.01269 dB (seeds 1 to 10).
The nominal run at tt, without mismatch, read -0.00604 dB, which accounts
for the mean: it is the OTAs' finite gain, which the charge model leaves
out. The spread agrees with the charge model's to within the scatter of a
10-sample sigma (about ± 22 %), and the 5-unit ratio alone would give
0.0095 dB, so the capacitor ratio, not the transistors, sets it.

Crossings
---------

The table below was made on the OTA's earlier sizes. On the present sizes
(``signoff sim benches/crossings.toml ota_ac settle clkgen loop -j 3
--corner ff_hot_low,ss_hot_bcs,ff_cold_wcs``, the first command of
``make crossings``, with the OTA core's reduced extraction, run once outside
CI on the working tree of the change that drew the FD core, whose
single-ended layout is the former one to the last shape) ff_hot_low,
ss_hot_bcs and ff_cold_wcs read: OTA gain 69.98, 69.41 and 69.10 dB, gain
at the swing's ends 67.94, 67.37 and 68.11 dB, unity-gain frequency 128.7,
122.4 and 143.8 MHz, phase margin 65.64, 66.37 and 69.38 deg (68.88 deg at
ff 3.0 V 105 C with cap wcs), settling 60.17, 66.36 and 61.21 ns, loop
margin 68.42, 68.86 and 71.82 deg, non-overlap 5.41, 6.07 and 2.83 ns,
early lead 2.235, 2.475 and 1.052 ns, settling window 92.34, 91.41 and
96.05 ns, and the phase nets' levels within 4.7 mV. Every row held. The
whole-filter DC run at the crossings (the second command) was not run again
on the present sizes; on the sizes before the last resizing it read a DC
gain of -0.00625, -0.00685 and -0.00671 dB and a start-up of 12.50 us at
each.

Before the corners count as closed, each block's shortest bench is run
once at the crossings that the specification's ranges allow. Slow and cold
is the locked corner ss_cold. The other three are corners of
benches/crossings.toml, which includes signoff/biquad.toml (and through it
the locked limits) and adds them. It lies outside signoff/, so CI does not
run it. ``signoff sim --at`` can set the supply and temperature but not the
passive corner, hence the separate configuration.

.. list-table::
   :header-rows: 1
   :widths: 18 14 12 12 12 32

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
     - Crossing
   * - ff_hot_low
     - ff
     - 3.0 V
     - 105 C
     - bcs
     - fast and hot at low supply
   * - ss_hot_bcs
     - ss
     - 3.0 V
     - 105 C
     - bcs
     - slow transistors, best-case passives
   * - ff_cold_wcs
     - ff
     - 3.6 V
     - -40 C
     - wcs
     - fast transistors, worst-case passives

The shortest bench of each block is ota_ac for the OTA and its bias, settle
for the switch, clkgen for the clock generator and loop for the whole
filter. ``make crossings`` runs them, and the DC gain bench with its
power-up as well:

.. code-block:: sh

   signoff sim benches/crossings.toml ota_ac settle clkgen loop -j N \
       --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings
   signoff sim benches/crossings.toml filter_dc -j N \
       --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings_filter_dc

The recorded results come from these two commands, run once with N of 1
and 2 (the number of jobs changes no figure). They ran with the OTA core
extracted and trtol=20, before the integrating array's plate wiring was
redrawn, and every row was met. The rows that name a corner of their own (ota_pm_fast_hot and
loop_stability_fast_hot) ran a second time at each crossing with 3.0 V and
105 C. That repeats ff_hot_low and ss_hot_bcs, and adds ff with cap wcs
at 3.0 V and 105 C (OTA phase margin 69.23 deg, loop 71.70 deg).

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

   * - Figure
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - Limit
   * - ota_ac.gain_db
     - 70.15
     - 69.64
     - 69.20
     - at least 66
   * - ota_ac.ugf_mhz
     - 144.3
     - 137.2
     - 159.7
     - at least 40
   * - ota_ac.pm_deg
     - 65.88
     - 66.81
     - 70.37
     - at least 60
   * - settle.settle_ns
     - 61.30
     - 66.40
     - 59.41
     - at most 90
   * - clkgen.nonoverlap_ns
     - 5.41
     - 6.07
     - 2.83
     - at least 1.5
   * - clkgen.early_lead_ns
     - 2.24
     - 2.47
     - 1.05
     - at least 1.0
   * - clkgen.settle_window_ns
     - 92.34
     - 91.41
     - 96.05
     - at least 90
   * - clkgen.low_level_mv
     - 4.12
     - 4.17
     - 4.67
     - at most 30
   * - clkgen.high_level_drop_mv
     - 2.48
     - 2.72
     - 2.43
     - at most 30
   * - loop.pm_deg
     - 69.21
     - 69.83
     - 73.16
     - at least 60
   * - filter_dc.gain_db
     - -0.00609
     - -0.00635
     - -0.00651
     - ±0.1
   * - filter_dc.startup_us
     - 12.50
     - 12.50
     - 12.30
     - at most 14

The OTA's phase margin at ff_hot_low, 65.88 deg on the extracted core,
compares with 62.5 deg on the first cut's schematic. The early lead at
ff_cold_wcs, 1.05 ns, is the closest figure to its limit, as it is at
ff_cold.

Crossings of the fully differential filter
------------------------------------------

The fully differential filter runs each block's shortest bench once at the
same three crossings as the single-ended one (Crossings, above). They are the
corners of benches/crossings_fd.toml, which includes signoff/biquad_fd.toml,
and through it every row of the product, and adds ff_hot_low, ss_hot_bcs and
ff_cold_wcs. It lies outside signoff/, so CI does not run it. Each bench also
runs with the input common mode 0.25 V above and below vcm, the pin's range,
where its figures follow it.

.. list-table::
   :header-rows: 1
   :widths: 24 16 60

   * - Block
     - Bench
     - Input common mode
   * - OTA core, bias_fd and the CMFB held in each phase
     - ota_fd_ac
     - parameter input_cm: a source in each feedback path moves both inputs
       while the CMFB holds the outputs at vcm
   * - switches, and the clocked CMFB with its OTA
     - settle_fd
     - parameter input_cm: both input sources move; the summing nodes start
       at vcm less input_cm, where the sampling array's common-mode charge
       balances
   * - clock generator under the FD switch load
     - clkgen_fd
     - not moved
   * - whole filter, differential and common-mode loops
     - loop_fd
     - not moved
   * - whole filter, DC gain from power-up
     - filter_fd_dc
     - moved by the bench itself, +0.25 V and -0.25 V in every run

input_cm is 0 V unless you set it, so the sign-off's figures do not change.
In the filter the input common mode reaches the first OTA's summing nodes at
about 0.4 times its move, in the other sense (design failure note "Input
common mode moves the summing nodes the other way"): filter_fd_dc reads them
at 1.398 to 1.400 V with the input 0.25 V high and 1.584 to 1.589 V with it
0.25 V low at the three crossings. ota_fd_ac moves the OTA's inputs by the
whole 0.25 V. In settle_fd the sampling array is the only switched capacitor
on each summing node, so the summing nodes move by the whole input_cm the
other way. Both benches therefore bound what the filter does. loop_fd holds
each summing node's DC level to its output through 1 MOhm, and its input
reaches only the input branch's bottom plate in phase 2, so no input level
moves its operating point. In clkgen_fd the input level reaches only the far
sides of the two input switches among the 16 on phase 2, and a switch's gate
load hardly follows its channel's level, so neither bench runs twice.

``make crossings`` runs, after the single-ended commands:

.. code-block:: sh

   signoff sim benches/crossings_fd.toml ota_fd_ac settle_fd clkgen_fd loop_fd filter_fd_dc -j N \
       --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings_fd
   signoff sim benches/crossings_fd.toml ota_fd_ac settle_fd --at input_cm=0.25,-0.25 -j N \
       --corner ff_hot_low,ss_hot_bcs,ff_cold_wcs --out build/signoff/crossings_fd_input_cm

Each block runs on the netlist that signoff/biquad_fd.toml names: the FD
OTA core's reduced extraction (doc/layout.rst, Reduced extraction of the
fully differential core), with bias_fd, the CMFB, the switches and the clock
generator on their schematics. The figures below come from these two
commands with N of 5, run once on the working tree of this change, on the
extracted core. The rows that name a corner of their own ran again at each
crossing with their own supply and temperature: ff with cap wcs at 3.0 V and
105 C reads an OTA phase margin of 70.01 deg and loop margins of 77.11 and
80.11 deg, and at 3.6 V and 105 C a held output common mode of -3.08 mV.
Two figures miss: fd_cm_step at ff_hot_low, a fault of the bench, and
fd_clock_early_lead at ff_cold_wcs, both below.

.. list-table::
   :header-rows: 1
   :widths: 30 17 17 17 19

With the input common mode 0.25 V above (+) and below (-) vcm:

   * - Figure, input common mode at vcm
     - ff_hot_low
     - ss_hot_bcs
     - ff_cold_wcs
     - Limit
   * - ota_fd_ac.gain_db
     - 71.07
     - 70.48
     - 72.64
     - at least 66
   * - ota_fd_ac.swing_gain_db
     - 64.47
     - 63.62
     - 71.96
     - at least 60
   * - ota_fd_ac.ugf_mhz
     - 129.8
     - 127.0
     - 151.9
     - at least 40
   * - ota_fd_ac.pm_deg
     - 67.85
     - 67.33
     - 69.05
     - at least 60
   * - ota_fd_ac.output_cm_mv
     - -3.12
     - -2.48
     - -1.57
     - ±30
   * - settle_fd.settle_ns
     - 62.55
     - 67.38
     - 62.57
     - at most 90
   * - settle_fd.cm_recovery_ns
     - 48.30, missed
     - 37.59
     - 27.81
     - at most 45
   * - clkgen_fd.nonoverlap_ns
     - 5.51
     - 6.22
     - 2.87
     - at least 1.5
   * - clkgen_fd.early_lead_ns
     - 2.112
     - 2.333
     - 0.980, missed
     - at least 1.0
   * - clkgen_fd.settle_window_ns
     - 92.36
     - 91.41
     - 96.08
     - at least 90
   * - clkgen_fd.low_level_mv
     - 3.20
     - 2.89
     - 5.89
     - at most 30
   * - clkgen_fd.high_level_drop_mv
     - 2.32
     - 2.41
     - 2.42
     - at most 30
   * - loop_fd.pm_deg
     - 75.96
     - 75.49
     - 76.27
     - at least 60
   * - loop_fd.cm_pm_deg
     - 79.91
     - 79.31
     - 81.44
     - at least 60
   * - filter_fd_dc.gain_db
     - -0.00761
     - -0.00825
     - -0.00565
     - ±0.1
   * - filter_fd_dc.startup_us
     - 12.30
     - 12.30
     - 12.30
     - at most 13
   * - filter_fd_dc.cm_error_mv
     - 3.88
     - 3.85
     - 2.53
     - at most 30
   * - filter_fd_dc.input_cm_move_mv (stretch)
     - 0.277
     - 0.299
     - 0.237
     - at most 1 (printed)
   * - filter_fd_dc.offset_mv (printed)
     - 0.038
     - 0.041
     - 0.045
     -

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 10 10 18

   * - Figure
     - ff_hot_low +
     - ff_hot_low -
     - ss_hot_bcs +
     - ss_hot_bcs -
     - ff_cold_wcs +
     - ff_cold_wcs -
     - Limit
   * - ota_fd_ac.gain_db
     - 71.06
     - 71.02
     - 70.49
     - 70.35
     - 72.68
     - 72.54
     - at least 66
   * - ota_fd_ac.swing_gain_db
     - 64.35
     - 64.52
     - 63.54
     - 63.58
     - 72.01
     - 71.86
     - at least 60
   * - ota_fd_ac.ugf_mhz
     - 130.4
     - 128.7
     - 127.8
     - 125.5
     - 152.5
     - 150.9
     - at least 40
   * - ota_fd_ac.pm_deg
     - 67.65
     - 68.15
     - 67.11
     - 67.67
     - 68.86
     - 69.29
     - at least 60
   * - ota_fd_ac.output_cm_mv
     - -3.96
     - -1.95
     - -3.43
     - -0.88
     - -2.29
     - -0.71
     - ±30
   * - settle_fd.settle_ns
     - 63.19
     - 62.14
     - 67.97
     - 67.00
     - 63.07
     - 62.06
     - at most 90
   * - settle_fd.cm_recovery_ns
     - 46.11, missed
     - 48.82, missed
     - 37.40
     - 37.94
     - 27.82
     - 28.41
     - at most 45

Against the input common mode at vcm, the 0.25 V moves the OTA's gain by at
most 0.13 dB, its phase margin by at most 0.34 deg, its held output common
mode by at most 1.6 mV and the settling by at most 0.63 ns; the common-mode
recovery misses at ff_hot_low as it does with the input common mode at vcm.

An earlier run of both commands with ``--schematic`` on the schematic without
estimated wire loads, made while the core was being drawn, read the OTA's
phase margin 0.1 to 0.8 deg higher, its unity-gain frequency 2.2 to 2.7 MHz
higher, the settling 0.6 to 0.7 ns shorter and the common-mode recovery 1.8
to 9.4 ns shorter (38.90 ns at ff_hot_low, met), and missed
fd_clock_early_lead at ff_cold_wcs alike. It took 31.5 and 4.3 CPU-minutes
on three cores, most of it the three filter_fd_dc runs (393 to 444 s of
ngspice analysis each).

fd_cm_step misses at ff_hot_low by 3.3 ns, 48.30 ns against 45 ns, and by
1.1 and 3.8 ns with the input common mode moved. The bench, not the common-mode
loop, misses. settle_fd measures the recovery against the common mode of
the same moment one clock period earlier, so that the refresh and switch
charge of each phase drop out; it assumes that the CMFB has converged when
the step comes at 3020 ns, two periods after the clock resumes at 2602 ns
following the two held phases of 1 us. At 105 C the switches' leakage moves
ctrl during the held phases, and at ff_hot_low the common mode still moves by
0.76 to 0.81 mV from one period to the next just before the step, so the
reference carries most of the 1 mV band. On a copy of the bench with four
more clocked periods before the step (the step at 3820 ns, the record to
4200 ns, every earlier edge as before), the period-to-period move before the
step reads under 0.13 mV at all three crossings, and the recovery reads
34.48 ns at ff_hot_low, 34.48 ns at ss_hot_bcs and 26.72 ns at ff_cold_wcs,
with the settling figures unchanged; at the four corners it reads 36.02 ns at
ss_hot against the present bench's 38.72 ns. The bench is not changed here,
because the FD program calibrates its common-mode recovery on settle_fd at
ss_hot: with the corrected bench it settles on another design (tail
385.1 uA against 386.7 uA, the input pair 530.82/0.685 um against
536.49/0.69 um, the nMOS cascodes in 6 fingers against 8, every bias_fd
device moved), which would redraw the FD core and, through the pooled
offset, run make offset-pool again. The correction goes with the next
resizing of the core, and signoff/pending lists it.

fd_clock_early_lead misses at ff_cold_wcs by 20 ps, 0.980 ns against 1.0 ns.
Each FD phase net carries an estimated 50 fF of wiring, which the kit scales
to 55 fF under cap wcs and to 45 fF under the cap bcs of ff_cold (1.013 ns).
An early phase's driver is half as wide as a late phase's and drives 6
switches against 16, so the wiring slows its fall the most. A copy of
clkgen_fd with 45 fF of wiring under cap wcs reads 1.013 ns at ff_cold_wcs,
so the wiring accounts for the whole shortfall. The proposed mend makes the
drivers of p1e, p1eb, p2e and p2eb 1.5 times as wide. On copies of the cells
it reads 1.111 ns at ff_cold_wcs and 1.137 ns at ff_cold, with the settling
window 0.43 ns shorter, 90.99 ns at ss_hot_bcs and 91.02 ns at ss_hot, and
the single-ended bench reads 1.176 ns and 91.06 ns. It is not made here.
Both programs calibrate on settle benches that run the clock generator, and
with the wider drivers each settles on another design: the single-ended
program moves its folding sources from 130.69 to 130.62 um, its pMOS
cascodes from 111.42 to 111.36 um and its nMOS cascodes from 57.6 to
57.57 um, and the FD program its whole core (the input pair from 536.49 to
537.03 um, the tail from 120.75 to 120.47 um). The mend therefore redraws
both cores and runs make offset-pool again; it goes with the next resizing
of both cores, and signoff/pending lists it (design failure note "FD early
phase lead misses at ff, 3.6 V, -40 C with cap wcs").

Fully differential filter under mismatch
----------------------------------------

The differential DC gain is the mean of the two sides' gains, and each side's
is the ratio of its 5-unit input branch to its 5-unit feedback branch, so it
moves with the mismatch of twenty cap_cmim units. ``make mismatch`` runs, after
the single-ended command, the FD DC gain bench over 10 fixed-seed samples at
tt through benches/mismatch_fd.toml, which adds the row
fd_filter_dc_gain_mismatch (every sample within 0 ± 0.1 dB) to
signoff/biquad_fd.toml. It then runs filter/mismatch_spread.py, which draws
every unit of both charge models 4000 times with the kit's unit sigma
(0.173 %), the single-ended one from cells/biquad.spice and the fully
differential one from cells/biquad_fd.spice and the arrays of
cells/ota_fd.spice.

.. code-block:: sh

   signoff sim benches/mismatch_fd.toml filter_fd_dc --corner tt -j N --out build/signoff/mismatch_fd
   build/venv/bin/python filter/mismatch_spread.py

The run below is that command with N of 4 on the working tree of this
change, on the FD OTA core's reduced extraction (the arrays' units kept unit
by unit, so each draws its own mismatch). It also ran the nominal sample,
which read -0.00619 dB.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - 10 samples, extracted core
     - Charge model, 4000 draws
   * - Sigma of the differential DC gain
     - 0.0089 dB
     - 0.0067 dB
   * - Mean
     - -0.0034 dB
     - -0.00004 dB
   * - Extremes
     - -0.0180 and +0.0090 dB
     - -0.024 and +0.025 dB
   * - Samples outside 0 ± 0.1 dB
     - none
     - none

The samples read +0.00837, -0.00254, -0.00393, -0.00060, -0.01557, +0.00192,
-0.00424, -0.01796, +0.00899 and -0.00857 dB (seeds 1 to 10). The charge
model's sigma is the single-ended one's (0.0097 dB) over the square root of
two, as the mean of two independent ratios gives, and the ratios alone give
0.0067 dB. The samples' sigma is 1.33 times the model's, about 1.4 times the
scatter of a 10-sample sigma (± 24 %) above it, so 10 samples cannot tell
whether the transistors add to it. The nominal run reads -0.00619 dB where
the charge model reads exactly 0 dB, and the samples' mean lies within its
standard error (0.0028 dB) of the nominal run. The runs took 525 to 574 s of
ngspice analysis each, on four cores of a machine shared with other runs.
An earlier run of the same command with ``--schematic``, made while the core
was being drawn, read a sigma of 0.0089 dB and a mean of -0.0031 dB over the
same seeds, within 0.0005 dB of these samples each, and took 79 CPU-minutes
and 29 minutes on three cores.

The held output common mode under mismatch is a row of its own,
fd_ota_output_cm_mismatch in signoff/biquad_fd.toml: ota_fd_offset prints the
held output common mode less vcm as output_cm_mv beside the offset, in the
same runs, and every one of the 40 samples must lie within ±30 mV. The bench
holds the CMFB in phase 1 only; without mismatch, ota_fd_ac reads the two
held phases within 0.1 mV of each other at tt and at the three crossings.
Outside ±30 mV the bench prints output_cm_mv alone and refuses the offset, as
ota_fd_ac refuses its loop figures. The replica in
bias_fd sets the output common mode with no loop gain to divide its error, so
the mismatch of the replica and of the sinks reaches the outputs whole.

``signoff sim signoff/biquad_fd.toml ota_fd_offset --corner tt --samples 40``
on the working tree of 3902309 with this row, every FD block its schematic
(the FD OTA core with its estimated wire loads, which an operating point does
not see), ran 40 runs (seeds 1 to 40) and judged both rows from them:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - 40 samples, schematic
     - Limit
   * - fd_ota_offset, sigma
     - 0.693 mV
     - at most 3 mV
   * - fd_ota_output_cm_mismatch, worst sample
     - -8.82 mV (seed 25)
     - ±30 mV
   * - output_cm_mv, extremes, mean and sigma
     - -8.82 and +2.84 mV, -1.38 mV, 2.62 mV
     -

The offset row reads as before the new row, 0.693 mV.

Reduced extraction of the fully differential core
-------------------------------------------------

signoff/biquad_fd.toml simulates the reduced extraction of the drawn FD core
(doc/layout.rst, Reduced extraction of the fully differential core). The
table below gives each merged device's share of the offset from the kit's
length draw, from layout/length_sensitivity.py on Magic's netlist of the core
with the FD offset bench, run on the working tree of this change:

.. code-block:: sh

   build/venv/bin/python layout/length_sensitivity.py build/extracted/ota_fd.spice \
       --instances inp=9 --instances inn=9 --instances vbp=6 --instances ctrl=3 \
       --config signoff/biquad_fd.toml --bench ota_fd_offset --variable fd_ota_netlist \
       --section length-sensitivity-fd --command "the command above" --doc doc/verification.rst

.. length-sensitivity-fd: begin

Written by the command above (layout/length_sensitivity.py).

.. list-table::
   :header-rows: 1

   * - Device (drain, gate, source)
     - l, um
     - Fingers
     - Offset from a 3 nm shorter draw, mV
     - Variance finger by finger, mV²
     - Instances kept
     - Variance added, mV²
   * - sg13_hv_nmos tail inp foldp
     - 0.69
     - 54
     - +0.457
     - 0.0039
     - 9
     - 0.0193
   * - sg13_hv_pmos vdd vbp foldp
     - 2.41
     - 54
     - -0.138
     - 0.0004
     - 6
     - 0.0028
   * - sg13_hv_nmos low_outp ctrl vss
     - 1.08
     - 18
     - -0.092
     - 0.0005
     - 3
     - 0.0024
   * - sg13_hv_nmos outp vbnc low_outp
     - 0.5
     - 8
     - -0.012
     - 0.0000
     - 1
     - 0.0001
   * - sg13_hv_nmos vss vbn tail
     - 1.86
     - 14
     - +0.000
     - 0.0000
     - 1
     - 0.0000
   * - sg13_hv_nmos tail inn foldn
     - 0.69
     - 54
     - -0.457
     - 0.0039
     - 9
     - 0.0193
   * - sg13_hv_pmos foldn vbpc outp
     - 0.5
     - 4
     - +0.022
     - 0.0001
     - 1
     - 0.0004
   * - sg13_hv_pmos foldn vbp vdd
     - 2.41
     - 54
     - +0.138
     - 0.0004
     - 6
     - 0.0028
   * - sg13_hv_pmos foldp vbpc outn
     - 0.5
     - 4
     - -0.022
     - 0.0001
     - 1
     - 0.0004
   * - sg13_hv_nmos low_outn vbnc outn
     - 0.5
     - 8
     - +0.012
     - 0.0000
     - 1
     - 0.0001
   * - sg13_hv_nmos low_outn ctrl vss
     - 1.08
     - 18
     - +0.092
     - 0.0005
     - 3
     - 0.0024

Fully merged, the length draws add 0.464 mV² to the offset's variance against Magic's netlist; with the instances kept they add 0.050 mV².

.. length-sensitivity-fd: end

Row margins of both products
----------------------------

Each fully differential row keeps the single-ended product's margin or
better, except where the table says otherwise. The margin is the distance
from the worst figure to the nearer limit, as a share of the limit (of half
the band for a two-sided row), over the four corners of the sign-off run,
its crossing rows, and the crossing runs of ``make crossings``.
datasheet/margins.py writes the table from those runs' spec/values.csv.

.. row-margins: begin

Written by datasheet/margins.py from the sign-off runs of signoff/biquad.toml and signoff/biquad_fd.toml in make test by .ci/run on a clean clone of 737edea, and the crossing runs of ``make crossings`` on the same circuits (the single-ended whole-filter DC run left out), with both OTA cores' reduced extractions.

.. list-table::
   :header-rows: 1

   * - FD row
     - Limit
     - Worst
     - Where
     - Margin
     - Single-ended row
     - Worst
     - Where
     - Margin
     - FD thinner
   * - fd_ota_gain
     - at least 66 dB
     - 70.35
     - crossing ss_hot_bcs input_cm=-0.25
     - 6.6 %
     - ota_gain
     - 68.21
     - ss_cold
     - 3.3 %
     - no
   * - fd_ota_swing_gain
     - at least 60 dB
     - 63.54
     - crossing ss_hot_bcs input_cm=0.25
     - 5.9 %
     - ota_swing_gain
     - 67.3
     - ss_cold
     - 12.2 %
     - yes
   * - fd_ota_ugf
     - at least 40 MHz
     - 112.9
     - ss_hot
     - 182.3 %
     - ota_ugf
     - 105.5
     - ss_hot
     - 163.8 %
     - no
   * - fd_ota_pm
     - at least 60 deg
     - 66.85
     - ff_cold
     - 11.4 %
     - ota_pm
     - 65.64
     - crossing ff_hot_low
     - 9.4 %
     - no
   * - fd_ota_pm_fast_hot
     - at least 60 deg
     - 67.11
     - crossing ss_hot_bcs input_cm=0.25 temp=105 vdd=3.0
     - 11.8 %
     - ota_pm_fast_hot
     - 65.64
     - ff_cold temp=105 vdd=3.0
     - 9.4 %
     - no
   * - fd_ota_output_cm
     - -30 to 30 mV
     - -3.959
     - crossing ff_hot_low input_cm=0.25
     - 86.8 %
     - none
     -
     -
     -
     -
   * - fd_ota_output_cm_fast_hot
     - -30 to 30 mV
     - -3.959
     - crossing ff_hot_low input_cm=0.25 temp=105
     - 86.8 %
     - none
     -
     -
     -
     -
   * - fd_ota_offset
     - at most 3 mV
     - 0.6703
     - tt, sigma of 40 samples
     - 77.7 %
     - ota_offset
     - 1.28
     - tt, sigma of 40 samples
     - 57.3 %
     - no
   * - fd_ota_output_cm_mismatch
     - -30 to 30 mV
     - -8.13
     - tt sample 25
     - 72.9 %
     - none
     -
     -
     -
     -
   * - fd_ota_noise (stretch)
     - at most 60 nV/rtHz
     - 72.59
     - ss_hot
     - -21.0 %
     - ota_noise
     - 141
     - ss_hot
     - -135.0 %
     - no
   * - fd_settling
     - at most 90 ns
     - 80.97
     - ss_hot
     - 10.0 %
     - settling
     - 80.03
     - ss_hot
     - 11.1 %
     - yes
   * - fd_cm_step
     - at most 45 ns
     - 48.82
     - crossing ff_hot_low input_cm=-0.25
     - -8.5 %
     - none
     -
     -
     -
     -
   * - fd_filter_dc_gain
     - -0.1 to 0.1 dB
     - -0.00825
     - crossing ss_hot_bcs
     - 91.8 %
     - filter_dc_gain
     - -0.00736
     - ss_cold
     - 92.6 %
     - yes
   * - fd_function_typical
     - at most 0.2 dB
     - 0.1381
     - tt
     - 31.0 %
     - function_typical
     - 0.1513
     - tt
     - 24.3 %
     - no
   * - fd_function
     - at most 0.2 dB
     - 0.1538
     - ff_cold
     - 23.1 %
     - function
     - 0.1697
     - ff_cold
     - 15.2 %
     - no
   * - fd_power
     - at most 7 mW
     - 5.647
     - tt
     - 19.3 %
     - power
     - 3.205
     - tt
     - 54.2 %
     - yes
   * - fd_output_cm_dc
     - at most 30 mV
     - 3.883
     - crossing ff_hot_low
     - 87.1 %
     - none
     -
     -
     -
     -
   * - fd_output_cm_tone
     - at most 30 mV
     - 2.56
     - ss_hot
     - 91.5 %
     - none
     -
     -
     -
     -
   * - fd_startup
     - at most 13 us
     - 12.3
     - tt
     - 5.4 %
     - filter_startup
     - 12.5
     - tt
     - 10.7 %
     - yes
   * - fd_input_cm_rejection (stretch)
     - at most 1 mV
     - 0.2991
     - crossing ss_hot_bcs
     - 70.1 %
     - none
     -
     -
     -
     -
   * - fd_loop_stability
     - at least 60 deg
     - 75.09
     - ff_cold
     - 25.2 %
     - loop_stability
     - 68.42
     - crossing ff_hot_low
     - 14.0 %
     - no
   * - fd_cm_loop_stability
     - at least 60 deg
     - 79.31
     - crossing ss_hot_bcs
     - 32.2 %
     - none
     -
     -
     -
     -
   * - fd_loop_stability_fast_hot
     - at least 60 deg
     - 75.49
     - crossing ss_hot_bcs temp=105 vdd=3.0
     - 25.8 %
     - loop_stability_fast_hot
     - 68.42
     - ff_cold temp=105 vdd=3.0
     - 14.0 %
     - no
   * - fd_cm_loop_stability_fast_hot
     - at least 60 deg
     - 79.31
     - crossing ss_hot_bcs temp=105 vdd=3.0
     - 32.2 %
     - none
     -
     -
     -
     -
   * - fd_clock_nonoverlap
     - at least 1.5 ns
     - 2.863
     - ff_cold
     - 90.8 %
     - clock_nonoverlap
     - 2.822
     - ff_cold
     - 88.2 %
     - no
   * - fd_clock_early_lead
     - at least 1 ns
     - 0.9796
     - crossing ff_cold_wcs
     - -2.0 %
     - clock_early_lead
     - 1.052
     - crossing ff_cold_wcs
     - 5.2 %
     - yes
   * - fd_clock_settle_window
     - at least 90 ns
     - 91.41
     - crossing ss_hot_bcs
     - 1.6 %
     - clock_settle_window
     - 91.41
     - crossing ss_hot_bcs
     - 1.6 %
     - equal
   * - fd_clock_low_level
     - at most 30 mV
     - 6.751
     - ff_cold
     - 77.5 %
     - clock_low_level
     - 4.827
     - ff_cold
     - 83.9 %
     - yes
   * - fd_clock_high_level
     - at most 30 mV
     - 11.28
     - ss_hot
     - 62.4 %
     - clock_high_level
     - 2.721
     - crossing ss_hot_bcs
     - 90.9 %
     - yes

.. row-margins: end

Where the fully differential row's margin is thinner, this is why:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - FD row
     - Why its margin is thinner
   * - fd_ota_swing_gain
     - Both outputs stand at the swing's ends at once, one 0.6 V above vcm
       with its pMOS cascode and folding source squeezed and the other 0.6 V
       below with its nMOS cascode and sink squeezed, while the single-ended
       row takes the worse of two separate ends. The FD program holds its
       swing-end rows at 62 dB and clears them at ss_hot without binding;
       its binding rows are the phase margin at ff_cold, the settling, the
       common-mode recovery and the noise (sizer/ota_fd_sizes.toml,
       sensitivity), so nothing in it asks for more. The single-ended
       program binds its gain rows at ss_hot and ss_cold, which lifts the
       gain at the swing's ends with them.
   * - fd_settling
     - Both programs size the least power that settles in 80 ns at ss_hot.
       The drawn FD core puts 105 to 108 fF of wiring on each input against
       the program's 37 fF, which lowers the feedback factor and adds 0.3 ns
       (80.67 ns on the schematic with the estimates, 80.97 ns extracted).
   * - fd_filter_dc_gain
     - Both read under a tenth of the band (0.0083 against 0.0074 dB). The
       difference, 0.0009 dB, was not traced to a mechanism; the FD core's
       larger input pair and its extracted input wiring load its summing
       nodes more, which raises the finite-gain error, but no run here
       separates that from the rest.
   * - fd_power
     - Each FD output slews on half the tail, so each FD core runs 1.6 times
       the single-ended tail with folding sources of the whole tail on each
       side, and the filter has two such cores: 5.65 mW against 3.21 mW,
       under the specification's 7 mW.
   * - fd_startup
     - The FD figure is shorter (12.30 against 12.50 us); its limit is the
       project's own 13 us, taken from the FD charge model's stillness check,
       where the single-ended row holds the specification's 14 us.
   * - fd_clock_early_lead
     - The early phases carry 6 switches and an estimated 50 fF of wiring a
       net in the FD filter, and the wiring slows their fall; the row misses
       at ff_cold_wcs and signoff/pending lists it (Crossings of the fully
       differential filter, above).
   * - fd_clock_low_level, fd_clock_high_level
     - Each late phase drives 16 switches in the FD filter against 4 in the
       single-ended one, and each early phase 6 against 3, through the same
       drivers, so the phase nets' levels move further from the rails; both
       stay under 12 mV against 30 mV.

fd_clock_settle_window reads the same 91.41 ns as the single-ended row,
because both products use one clock generator and the window's edges do not
depend on the switch load to the digits shown. The rows of the fully
differential design alone (held and filter output common mode, common-mode
step, common-mode loop margins, input common-mode rejection) have no
single-ended partner. fd_cm_step's negative margin is that of the bench at
ff_hot_low, whose corrected form reads 34.48 ns (Crossings of the fully
differential filter, above).

