Design review
=============

The architecture of logsize-biquad was reviewed before any design work, and two
more sets of cases were raised later, the second against the first cut as built.
The table keeps each finding that held, with the failing case, its severity, the
fix in the design and the test or run in this project that covers it. Rows 1 to
11 name the first cut's figures where they were raised. The right-hand column
gives the present figure from `signoff run signoff/biquad.toml` (make test, run
by .ci/run on a clean clone of 7dbefee, 2026-12-26) with the OTA core
extracted, unless it names another run. A figure said to be the sizer's is its prediction, and one
said to be on the charge model comes from the filter's charge equations.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The settle bench drew its ±1 mV band around the output 2 ns before the
       phase ended, so it could never report more than about 89 ns. A loop
       with τ = 15 ns settles in 104 ns and would have read 84 ns.
     - serious
     - The measured integration phase is stretched to 1 us by holding the
       bench clock, the band is drawn around the true final value, and an
       unsettled loop reads above the phase length.
     - tests/test_settle_measure.py (τ = 5 ns gives 34.5 ns, τ = 15 ns gives
       103.6 ns); row settling at every corner.
   * - 2
     - A sizer holding only 50 MHz into 2.2 pF gives an OTA that settles in
       87 to 114 ns at ss_hot in the real switched-capacitor loop.
     - serious
     - The sizer holds a settling constraint written on the settle loop
       itself (β, effective load, slewing, 2·Ron·Cs) at ss_hot with cap wcs.
     - Row settling (80.1 ns worst, at ss_hot, extracted), with the
       filter's own 34 units of fixed load. The sizer, calibrated on its own
       run of the settle bench, predicts 80.2 ns at ss_hot.
   * - 3
     - Without dynamic-range scaling v1 swings 1.41 to 1.48 times vout, past
       the OTA's swing at 3.0 V, and the DC gain error grows to 0.13 to 0.24 dB.
     - serious
     - The biquad is scaled so that v1 peaks at most about 1.15 times vout.
     - tests/test_filter_counts.py (v1's peak from the unit counts on the
       charge model, 1.14);
       filter_dc prints v1 between 0.807 and 2.089 V over both levels,
       power-up included, at every corner.
   * - 4
     - No whole-unit set with 32 to 40-unit integrating arrays holds f0 and Q,
       and compensating errors can pass a single 100 kHz gain point.
     - serious
     - 51-unit integrating arrays, and the function rows hold the response at
       50, 100 and 200 kHz.
     - tests/test_filter_counts.py (f0 and Q from the counts); rows
       function_typical and function.
   * - 5
     - Phase margin sized at tt into 2.2 pF falls to about 58 to 60 degrees at
       ff_cold with cap bcs (1.8 pF).
     - serious
     - Fits at all four corners, phase margin held at ff_cold with 1.8 pF.
     - Rows ota_pm (66.33 deg) and loop_stability (69.71 deg), both worst
       at ff_cold among the locked corners, extracted; row 12 holds the
       crossing.
   * - 6
     - The offset budget used per-device threshold sigma for the pair and left
       out current-factor mismatch, giving a 40-seed sigma near 3 mV.
     - serious
     - Pair coefficients (9.9 and 6.4 mV·um, 0.71 and 0.57 %·um) with the
       current-factor terms, aiming at 2.3 mV.
     - Row ota_offset: 1.78 mV over 40 seeds on the extracted core, and
       1.78 mV on the schematic (signoff sim of ota_offset at tt with
       --schematic). The sizer holds the schematic's 40-seed figure to at
       most 2.4 mV. On the earlier sizes the schematic read 2.41 mV against 1.72 mV
       extracted (design failure note "Offset sigma differs between the
       schematic and the extracted core").
   * - 7
     - The SAR's 2 pF leaves vout while the SAR converts, and the first OTA
       has almost no load in its hold phase, so phase margin falls to about
       50 degrees.
     - serious
     - A fixed cap_cmim load at each OTA output, solved by the sizer together
       with gm and the tail current.
     - Row loop_stability: each OTA, each phase, SAR load connected and
       removed, 69.71 deg worst (ff_cold, first OTA, phase 2, SAR removed).
   * - 8
     - Long whole-filter transients at four corners with fault reruns would
       take about 40 minutes of CI on two cores.
     - minor
     - Whole-filter runs stay under 40 us simulated, and faults aim at short
       benches.
     - CPU time logged by every bench run.
   * - 9
     - Meeting 60 nV/rtHz at 1 kHz needs about 280 um² per input device,
       which lowers β in the settle loop.
     - minor
     - The sizer prices the noise constraint by its dual and holds it only
       where every binding row still holds.
     - Stretch row ota_noise beside the sizer's prediction.
   * - 10
     - The settling budget left out the fixed load at each OTA output. With it
       the effective load grows from 3.5 to 5.4 pF and settling from about
       60 to 95 ns, so a settle bench built to the stated load passes while
       the OTA in the filter misses.
     - serious
     - The settle bench carries the fixed load, and the sizer solves the fixed
       load together with gm, the tail current and the loop's phase margin.
     - Row settling. On the first cut's schematic, a copy of the settle bench
       without the fixed load, run once at ss_hot with signoff sim, read
       56.4 ns against 74.5 ns with it.
   * - 11
     - The DC gain bench started each level from .ic at the expected answer
       with no settling check, so a true gain of -0.2 dB read about -0.08 dB
       after 2 us and passed.
     - serious
     - Each level starts with the integrating arrays discharged, runs at least
       18 us, and the run fails if the last two averaged readings differ by
       more than 0.01 %.
     - tests/test_filter_dc_measure.py (a record still moving fails) and
       tests/test_filter_dc_start.py (on the charge model, a true -0.2 dB
       reads -0.078 dB after 10 periods from the expected state, and within
       0.01 dB from the bench's start); row filter_dc_gain.
   * - 12
     - Phase margin binds at a crossing, not at a locked corner. ota_ac at
       ff, 3.0 V, 105 C with cap bcs read 62.5 deg on the first cut's
       schematic, against 64.1 deg at ff_cold, and extraction adds
       capacitance on the folding nodes. The sizer put its lowest phase
       margin at ff_cold.
     - serious
     - Rows ota_pm_fast_hot and loop_stability_fast_hot hold the crossing
       on the extracted core. The sizer fits the devices there too and
       holds every constraint at it, with the bias currents and the excess
       lag that the bench shows on each design (design failure note "Sizer
       put the binding phase margin at the wrong corner"). Sizer and bench
       now both put the lowest margin at the crossing.
     - Rows ota_pm_fast_hot (65.78 deg, extracted) and loop_stability_fast_hot
       (68.61 deg); make crossings, recorded in doc/verification.rst.
   * - 13
     - The clock generator had no bench in signoff, so nothing caught a
       change that closes the non-overlap or the early-to-late gap.
     - serious
     - benches/clkgen.sp loads the clock generator with the filter's own
       switches and prints non-overlap, early lead, settling window and
       levels, with rows of the project's own at every corner whose limits
       come from what the switches need.
     - Rows clock_nonoverlap (2.82 ns at ff_cold), clock_early_lead
       (1.078 ns at ff_cold), clock_settle_window (91.45 ns at ss_hot), clock_low_level
       and clock_high_level; tests/test_clkgen_measure.py and
       tests/test_clkgen_load.py.
   * - 14
     - Every whole-filter deck started from .ic on the clock nets, so the
       filter had never been shown to start from power-up.
     - serious
     - Each level of filter_dc starts from a supply ramp with the clock
       running and no initial condition, and runs 23.95 us (design failure
       note "DC gain levels from power-up outlast 20 us"). The tone bench
       starts from .ic at the tones' steady state, with its window from
       6.1 us, so start-up from power-up is shown by filter_dc alone. The
       loop bench takes its operating point by Newton from nodesets on the
       clock generator's nets.
     - Row filter_startup (12.50 us at every corner), and filter_dc_gain, whose
       0.01 % stillness check at the end of each level starts from
       power-up; tests/test_filter_dc_start.py and
       tests/test_tone_start.py.
   * - 15
     - The DC gain had never been run under mismatch, though signoff's
       samples draw cap_cmim mismatch as well as MOS mismatch.
     - moderate
     - make mismatch runs the DC gain over 10 fixed-seed samples at tt and
       the charge model's spread from the kit's unit sigma.
     - make mismatch (doc/verification.rst, run on the earlier sizes):
       sigma 0.0095 dB over 10 samples, extremes -0.0196 and +0.0101 dB,
       against 0.0097 dB on the charge model.
   * - 16
     - .ci/run stopped at "externally-managed-environment" with a Python
       that refuses pip installs.
     - moderate
     - .ci/run installs python3-venv and make builds build/venv from
       requirements.txt; every target runs that environment's Python, and
       the benches' measurement scripts find it first on PATH.
     - .ci/run on a clean clone with an empty HOME.
   * - 17
     - Whole-filter transients took 530 to 915 CPU-s each, 87 CPU minutes
       of CI on the schematic, and extraction adds to it.
     - moderate
     - ngspice's trtol=20 cuts whole-filter iterations by 24 % with every
       figure moved by under 0.001 dB, 0.01 ns or 0.3 mV; each deck saves
       only the nodes it reads. The extracted core simulates each finger as
       a transistor, which triples each run's cost.
     - doc/verification.rst, Run time (each whole-filter run's CPU time
       before and after extraction). .ci/run on a clean clone of 7dbefee,
       which signs off both products side by side, took 37.5 minutes and
       205 CPU-minutes on eight cores.
   * - 18
     - The sizer's first cut predicted 72.0 dB as the OTA's lowest gain (at
       ss_hot) while ota_ac read 68.0 dB at ss_cold, and its settling 19 %
       under the settle bench at ss_hot. Against the extracted core its
       calibrated successor still read the unity-gain frequency 6 to 11 %
       high and the settling 13 % high at tt and 22 % high at ff_cold.
     - moderate
     - The sizer calibrates on its own runs of the OTA benches, and its
       predictions now take the pair's transconductance from an operating
       point at each corner, the unity-gain frequency from the loop's 0 dB
       crossing with the folding and mirror poles, and the settling with
       each corner's switch resistance and the damping branch in the load
       (design failure note "Sizer predictions miss the benches away from
       the settle corner"). The sizes did not change.
     - python3 -m sizer.compare (make sizer-compare) sets every prediction
       beside the benches at the four corners and three crossings on the
       page "Sizer against the benches": on the present sizes every
       prediction lies within 1.31 dB in gain, 4.3 % in unity-gain
       frequency, 5.3 % in phase margin and 4.8 % in settling;
       tests/test_sizer_compare.py.

Fully differential filter
-------------------------

The plan of the fully differential filter was reviewed in the same way before
it was built, by one reviewer who had no part in it, with the built
single-ended design beside it. The rows below keep its findings, numbered on
from the table above. Their right-hand column gives the figure from `signoff run
signoff/biquad_fd.toml` in make test by .ci/run on a clean clone of 4cdc83a, on the schematic (every FD
block, OTA cores included), unless it names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The switched-capacitor CMFB gives ctrl no DC path. An operating point
       starts with the sense and refresh capacitors empty, so the outputs'
       common mode settles near the sinks' gate voltage instead of vcm, and
       every margin is linearised at the wrong state. A transient with empty
       sense capacitors needs tens of periods for the common mode to come in.
     - serious
     - Every FD bench that needs an operating point (ota_fd_ac, ota_fd_offset,
       ota_fd_noise, loop_fd) holds each sense capacitor at vcm − vref through
       a bench source and 1 GOhm and finds the operating point by Newton.
       The transient benches start from the corner's own vcm − vref (settle_fd
       from the held operating point, filter_fd_tone by .ic at the corner's
       vref); filter_fd_dc starts from power-up. Every such bench refuses its
       figures while a held or measured output common mode lies outside
       vcm ± 30 mV. settle_fd steps the common mode in a clocked run after
       the CMFB has converged.
     - Row fd_ota_output_cm holds the held output common mode of ota_fd_ac at every corner and the crossing (-13.46 mV worst, at ss_hot, the holds' leakage drop at 105 C); the DC and tone runs read at most 3.20 and 3.10 mV (ff_cold). Row fd_cm_step
       (33.73 ns at ss_hot). tests/test_fd_ota_measure.py,
       test_fd_settle_measure.py, test_loop_fd_measure.py,
       test_filter_fd_dc_measure.py and test_filter_fd_tone_measure.py
       refuse a record whose common mode is off. Design failure notes
       "Sense capacitors held through 1 GOhm leave the loop bench's common
       mode off" and "Held output common mode drifts at high temperature in
       the FD OTA benches".
   * - 20
     - The output common-mode error is (the sinks' needed gate voltage −
       vref) − injection/Cr, and no loop gain divides it. A vref from the
       single-ended bias's copies errs by 15 to 25 mV, a part of the sinks on
       a fixed bias multiplies it, injection over a small Cr adds tens of mV,
       and small replica devices add 3.6 to 7 mV of sigma.
     - serious
     - vref comes from a replica of the sinks' residual current in bias_fd
       (a tenth of a folding source and of a sink, a twentieth of the tail,
       with the core's lengths and an input-device copy that sets the tail
       copy's drain), every sink is on ctrl, and the refresh capacitor is
       9 units. The FD program holds the replica's tracking and mismatch and
       the injection over Cr as terms of the common-mode error.
     - Rows fd_output_cm_dc (3.20 mV at ff_cold) and fd_output_cm_tone (3.10 mV at ff_cold).
       The FD program's record (sizer/ota_fd_sizes.toml): ctrl − vref at
       most 1.79 mV at the held operating points, replica sigma
       1.98 mV and injection 4.37 mV predicted. The output
       common mode over 40 mismatch seeds is not a row yet (signoff/pending,
       fd_mismatch).
   * - 21
     - Each FD output slews on at most half the tail, so a program that reuses
       the single-ended slewing constraint overstates the slew current twofold
       and lands near 120 ns.
     - serious
     - The FD program slews each side on half the tail and on the sinks
       (at least half the tail) and is calibrated on settle_fd, which
       carries the filter's fixed load. The core runs a 379 uA tail.
     - Row fd_settling (80.55 ns at ss_hot) beside the FD program's
       80.35 ns; row fd_power (5.55 mW at tt).
   * - 22
     - Both products together would need about 280 CPU-minutes of CI, past
       30 minutes on 8 cores, if every FD figure had its own whole-filter run.
     - serious
     - Every FD whole-filter figure rides on two runs a corner: filter_fd_dc
       (power-up, both levels, start-up, gain, offset, common mode and the
       input common mode moved by ± 0.25 V, continuing from the settled level)
       and filter_fd_tone (response, power, common mode). loop_fd takes its
       differential and common-mode margins from one held operating point a
       phase and SAR state, by Newton. The single-ended tone bench starts from
       the tones' steady state (26.2 us instead of 38.2 us) and both
       loop benches dropped their pseudo-transient operating points. The
       single-ended whole-filter runs simulate a reduced extraction of the
       drawn core, at about 1.2 times the schematic's cost where Magic's
       netlist took about 3 times.
     - .ci/run on a clean clone of 04044ff: 20 min 23 s and 122 CPU-minutes
       on eight cores for both products, where 4cdc83a took 30 min 31 s and
       205 CPU-minutes. The CPU time of every bench run of both products is
       in doc/verification.rst, Run time of both products, and the reduced
       extraction beside Magic's netlist under Reduced extraction.
   * - 23
     - Adding the common-mode reference to the shared bias cell breaks the
       single-ended sizes and moves its signed-off figures; resizing the clock
       generator for a doubled switch count would move the single-ended
       early-lead row.
     - serious
     - bias_fd is a cell of its own, listed only in signoff/biquad_fd.toml and
       sized by the FD program; clkgen and tgate are unchanged. The FD clock
       bench carries 16 switches on each late phase and 6 on each early phase,
       those inside both CMFBs included.
     - Rows fd_clock_nonoverlap (2.86 ns at ff_cold), fd_clock_early_lead
       (1.013 ns at ff_cold), fd_clock_settle_window (91.45 ns at ss_hot) and the two level rows;
       tests/test_clkgen_fd_load.py counts the bench's switches against
       cells/biquad_fd.spice and cells/cmfb.spice; signoff/biquad.toml's
       [[rebuilt]] holds the single-ended sizes.

Checks of the fully differential first cut
------------------------------------------

Checks of the fully differential first cut, run outside the project's own
benches, raised five more findings before its core is drawn. Rows 24 to 28
give the first cut's figures where they were raised; the right-hand column's
figures come from `make test` by .ci/run on a clean clone of 13ad707, with both
cores resized and every configuration at SIGNOFF PASS, on the schematic for
the fully differential core and on the reduced extraction for the single-ended
one, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - The FD offset margin rested on the project's 40 seeds: they read
       1.62 mV and the FD program, calibrated on them, predicted 1.60 mV,
       where six other sets of 40 pool to 2.47 mV over 240 samples and one
       set reached 3.24 mV, over the 3 mV limit. The kit's 3 nm length draw
       of the one-instance pair at 0.5 um gave 78 % of the variance, and the
       program had no term for it.
     - serious
     - Both programs carry each matched device's length and width draws in
       the shared core model, with the length slope taken over 10 nm and fitted
       as two monomials, and scale it by a pooled sigma from seeds other than
       the row's (`make offset-pool`). The FD program holds 1.9 mV; its noise
       row lengthened the pair to 0.69 um.
     - `make offset-pool` (doc/verification.rst, Pooled offset): FD 0.965 mV
       pooled over 240 samples, sets of 40 from 0.845 to 1.127 mV, the
       program's model alone 0.876 mV; single-ended 1.512 mV over 120 samples
       on the schematic against its model's 1.551 mV. Rows fd_ota_offset
       (0.693 mV) and ota_offset (1.280 mV, reduced extraction).
       tests/test_offset_pool.py stops a pool of other sizes;
       tests/test_sizer_fd.py and tests/test_sizer_fit.py hold the length
       term and the two-term fit.
   * - 25
     - The FD gain fell to 60.6 dB at ss_hot with each output at vcm ± 0.6 V
       (68.1 dB at the operating point): the pMOS cascode at the top of the
       swing kept 0.115 V over its saturation voltage, where PSP's output
       conductance had risen eightfold. The program held saturation with
       0.1 V to spare, but not the gain there.
     - serious
     - characterise fits both cascodes at the drop they keep at the swing's
       ends, and the shared core model holds 62 dB there at every corner (the
       FD core as gm over the mean conductance of both outputs, calibrated on
       ota_fd_ac). Both OTA benches print the gain at the swing's ends.
     - Rows fd_ota_swing_gain (63.62 dB worst, ss_hot) and ota_swing_gain
       (67.30 dB worst, ss_cold), at least 60 dB at every corner;
       tests/test_fd_ota_measure.py (swing cases) and
       tests/test_sizer_fd.py (swing offset and squeezed cascodes).
   * - 26
     - At ff, 3.6 V, 105 C with cap bcs the switches' leakage into ctrl
       through the 1 GOhm holds put ota_fd_ac's held common mode 40.5 mV low,
       so ota_fd_ac and loop_fd refused every figure there.
     - moderate
     - Every FD bench holds ctrl through 10 MOhm from grounded sources: the
       leakage moves it by under 0.5 mV, and the holds' pole (13 to 20 kHz)
       lies three decades under the lowest common-mode crossover.
     - Row fd_ota_output_cm_fast_hot (-3.08 mV at ff, 3.6 V, 105 C);
       loop_fd's cm_crossover_mhz, 24.0 MHz at ss_hot at the lowest.
   * - 27
     - The FD program held no noise bound; the stretch read 74.8 to
       109.8 nV/rtHz against 60.
     - moderate
     - The FD program holds the lowest noise that it finds feasible with
       every binding row, as the single-ended one does; it holds the
       specification's 60 nV/rtHz at tt. With this and rows 24 and 25 a
       core's power rose from 2.54 to 2.65 mW.
     - Stretch row fd_ota_noise: 60.4 nV/rtHz at tt against the program's
       60.0, 49.6 to 72.6 over the corners (worst at ss_hot); the noise
       search is tested in tests/test_sizer_noise.py for both programs.
   * - 28
     - The two programs repeated the folded-cascode core's variables,
       currents and monomial tables in 11 runs of lines, and the two sizers
       4 more.
     - minor
     - sizer/core.py holds the core and its shared rows once; the FD program
       adds half-tail slewing, the common-mode loop, the CMFB's load and the
       replica. sizer/sizing.py holds the sequence of programs, the noise
       search, rounding and the sizes file.
     - `duplicates` over sizer/ finds no pair between the programs or the
       sizers; both sizes files rebuild equal in signoff's [[rebuilt]] check.
   * - 29
     - A SAR that connects to vout before phase 1 ends moves the DC level.
     - serious
     - Datasheet and README: connect it from 10 ns after clk falls until clk
       rises.
     - No bench: every filter bench loads a fixed 2 pF.

The review of the plan's reduced extraction and modes found the reduction
sound: merging fingers and dropping single-net dummies loses nothing that a
capacitance-only extraction carries. In simulation the offset's share held
only once the input pair, the mirror and the folding sources kept their
fingers in a few instances each, because the kit draws its length mismatch
once an instance (design failure note "Fully merged extraction reads the
offset high"). `make reduced-compare` holds every figure of the reduced
netlist beside Magic's (doc/verification.rst, Reduced extraction). The
review's findings on the modes are taken up with the modes.

Two statements of the plan did not hold in simulation, and neither needed a change
of the design. An input common mode of vcm ± 0.25 V moves the first OTA's input
common mode by about 0.4 times the shift in the opposite sense, not the same
sense (design failure note "Input common mode moves the summing nodes the other
way"), and the input pair stays saturated at both levels. The plan's hold of 1 GOhm
outlasts a pseudo-transient operating point, so the loop benches now find theirs
by Newton (design failure note "Sense capacitors held through 1 GOhm leave the loop
bench's common mode off").
