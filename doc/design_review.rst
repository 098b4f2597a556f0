Design review
=============

The architecture of logsize-biquad was reviewed before any design work, and a second
set of cases was raised later against the same architecture. The table keeps each
finding that held, with the failing case, its severity, the fix in the design
and the test or run in this project that covers it. A row's figure in the
right-hand column comes from `signoff run signoff/biquad.toml` (make test) of
2026-12-25 on the schematic with estimated wire loads, since nothing is
extracted yet. A figure said to be the sizer's is its prediction, and one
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
     - Row settling (74.5 ns worst, at ss_hot). The sizer predicts 51.7 ns
       at tt against 56.2 ns from the settle bench, 8 % apart.
   * - 3
     - Without dynamic-range scaling v1 swings 1.41 to 1.48 times vout, past
       the OTA's swing at 3.0 V, and the DC gain error grows to 0.13 to 0.24 dB.
     - serious
     - The biquad is scaled so that v1 peaks at most about 1.15 times vout.
     - tests/test_filter_counts.py (v1's peak from the unit counts on the
       charge model, 1.14);
       filter_dc prints v1 between 0.908 and 2.092 V at every corner.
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
     - Rows ota_pm (64.1 deg) and loop_stability (70.3 deg), both worst at
       ff_cold.
   * - 6
     - The offset budget used per-device threshold sigma for the pair and left
       out current-factor mismatch, giving a 40-seed sigma near 3 mV.
     - serious
     - Pair coefficients (9.9 and 6.4 mV·um, 0.71 and 0.57 %·um) with the
       current-factor terms, aiming at 2.3 mV.
     - Row ota_offset: 2.12 mV over 40 seeds. The sizer predicts 1.45 mV;
       the gap is the kit's length draws, noted in doc/failures.
   * - 7
     - The SAR's 2 pF leaves vout while the SAR converts, and the first OTA
       has almost no load in its hold phase, so phase margin falls to about
       50 degrees.
     - serious
     - A fixed cap_cmim load at each OTA output, solved by the sizer together
       with gm and the tail current.
     - Row loop_stability: each OTA, each phase, SAR load connected and
       removed, 70.3 deg worst (ff_cold, first OTA, phase 2, SAR removed).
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
     - Row settling. A copy of the settle bench without the fixed load, run
       once at ss_hot with signoff sim on the schematic, read 56.4 ns against
       74.5 ns with it.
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
