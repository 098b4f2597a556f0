# Test input of tests/test_sizer_compare.py, written by hand: a sizer result cut down to what the comparison reads.
# Each figure is chosen so that its error against tests/cases/sizer_compare_run.csv is known.

[corner.tt]
conditions = "tt, 3.3 V, 27 C, cap typ"
gain_db = 68.0
ugf_mhz = 111.0
program_ugf_mhz = 120.0
phase_margin_deg = 60.0
settling_ns = 50.0
program_settling_ns = 55.0

[corner.ss_hot]
conditions = "ss, 3.0 V, 105 C, cap wcs"
gain_db = 68.0
ugf_mhz = 100.0
program_ugf_mhz = 110.0
phase_margin_deg = 66.0
settling_ns = 90.0
program_settling_ns = 80.0

[corner.ss_cold]
conditions = "ss, 3.0 V, -40 C, cap wcs"
gain_db = 69.0
ugf_mhz = 140.0
program_ugf_mhz = 150.0
phase_margin_deg = 59.0
settling_ns = 70.0
program_settling_ns = 75.0

[corner.ff_cold]
conditions = "ff, 3.6 V, -40 C, cap bcs"
gain_db = 70.0
ugf_mhz = 180.0
program_ugf_mhz = 190.0
phase_margin_deg = 64.0
settling_ns = 50.0
program_settling_ns = 60.0

[corner.ff_hot]
conditions = "ff, 3 V, 105 C, cap bcs"
gain_db = 69.0
ugf_mhz = 140.0
program_ugf_mhz = 160.0
phase_margin_deg = 63.0
settling_ns = 60.0
program_settling_ns = 66.0

[crossing.ss_hot_bcs]
conditions = "ss, 3 V, 105 C, cap bcs"
gain_db = 68.0
ugf_mhz = 130.0
program_ugf_mhz = 150.0
phase_margin_deg = 65.0
settling_ns = 66.0
program_settling_ns = 70.0

[crossing.ff_cold_wcs]
conditions = "ff, 3.6 V, -40 C, cap wcs"
gain_db = 70.0
ugf_mhz = 160.0
program_ugf_mhz = 170.0
phase_margin_deg = 67.0
settling_ns = 55.0
program_settling_ns = 68.0

[operating.tt]
pair_gm_ms = 2.5
pair_gm_fit_ms = 2.6
switch_ohm = 1600.0

[operating.ss_hot]
pair_gm_ms = 2.0
pair_gm_fit_ms = 2.2
switch_ohm = 2900.0

[operating.ss_cold]
pair_gm_ms = 2.5
pair_gm_fit_ms = 2.6
switch_ohm = 1800.0

[operating.ff_cold]
pair_gm_ms = 2.8
pair_gm_fit_ms = 2.9
switch_ohm = 950.0

[operating.ff_hot]
pair_gm_ms = 2.2
pair_gm_fit_ms = 2.4
switch_ohm = 2000.0

[operating.ss_hot_bcs]
pair_gm_ms = 2.0
pair_gm_fit_ms = 2.2
switch_ohm = 2900.0

[operating.ff_cold_wcs]
pair_gm_ms = 2.8
pair_gm_fit_ms = 2.9
switch_ohm = 950.0

[settle_calibration]
corner = "ss_hot"
bench_ns = 80.0
program_ratio = 1.3
prediction_ratio = 1.05

[[sensitivity]]
name = "ugf at tt"
group = "ugf"
binds = false
dual = 3e-11
sensitivity = 3e-11

[[sensitivity]]
name = "gain at ss_hot"
group = "gain"
binds = true
dual = 0.09
sensitivity = 0.09
