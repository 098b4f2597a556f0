// Biquad model testbench
`timescale 1ns / 1ps

module biquad_tb;

  localparam real VCM = 1.5;
  localparam real PERIOD_NS = 200.0;
  localparam int LEVEL_PERIODS = 300;

  // Counts and the finite-gain curve of the case files
  localparam real INPUT = 5.0;
  localparam real FEEDBACK = 5.0;
  localparam real COUPLING = 9.0;
  localparam real DAMPING = 10.0;
  localparam real FINITE_GAIN = 100.0;
  localparam real FINITE_OFFSET_V = 1.0e-3;

  // First integrator's loop in phase 1, from the case files' capacitances in fF
  localparam real ARRAY_FF = 51 * 50.0;
  localparam real SUMMING_FF = ARRAY_FF + 150.0 + INPUT * 50.0 + FEEDBACK * 50.0;
  localparam real FEEDBACK_FACTOR = ARRAY_FF / SUMMING_FF;
  localparam real EFFECTIVE_FF = 200.0 + 36 * 50.0 + COUPLING * 50.0 + ARRAY_FF * (1.0 - FEEDBACK_FACTOR);
  localparam real TAU_NS = EFFECTIVE_FF / (FEEDBACK_FACTOR * 1500.0);
  localparam real SLOW_SLEW_V_PER_NS = 5.0 / EFFECTIVE_FF;

  real vcm, vin_ideal, vin_finite;
  real ideal_v1, ideal_vout, finite_v1, finite_vout, slow_v1, slow_vout;
  logic clk;
  int failures;

  biquad_model #(.PARAMETERS("tests/cases/model_ideal.params")) ideal (
      .vin(vin_ideal), .vcm(vcm), .clk(clk), .v1(ideal_v1), .vout(ideal_vout));
  biquad_model #(.PARAMETERS("tests/cases/model_finite_gain.params")) finite (
      .vin(vin_finite), .vcm(vcm), .clk(clk), .v1(finite_v1), .vout(finite_vout));
  biquad_model #(.PARAMETERS("tests/cases/model_slow_slew.params")) slow (
      .vin(vin_ideal), .vcm(vcm), .clk(clk), .v1(slow_v1), .vout(slow_vout));

  task automatic check(input string what, input real measured, input real expected, input real tolerance,
                       input string unit = "V");
    real error;
    error = measured - expected;
    if (error != error || error > tolerance || error < -tolerance) begin
      $display("FAIL %s: %.6f %s, expected %.6f within %.6f", what, measured, unit, expected, tolerance);
      failures++;
    end else $display("PASS %s: %.6f %s, expected %.6f within %.6f", what, measured, unit, expected, tolerance);
  endtask

  // Settled vout - vcm for vin - vcm = offset, with the OTA's output A (e - Vos) and e = vcm - v(sum).
  // First integrator: FEEDBACK y = INPUT u + (INPUT + FEEDBACK) s1, with s1 = -(Vos + x / A).
  // Second integrator: DAMPING y = COUPLING x + (COUPLING + DAMPING) s2, with s2 = -(Vos + y / A).
  function automatic real finite_gain_level(input real offset);
    real slope, intercept;
    slope = (DAMPING + (COUPLING + DAMPING) / FINITE_GAIN) / COUPLING;
    intercept = (COUPLING + DAMPING) * FINITE_OFFSET_V / COUPLING;
    return (INPUT * offset - (INPUT + FEEDBACK) * (FINITE_OFFSET_V + intercept / FINITE_GAIN))
           / (FEEDBACK + (INPUT + FEEDBACK) * slope / FINITE_GAIN);
  endfunction

  // Run whole periods and stop just after the rising edge, where the SAR samples
  task automatic run_periods(input int count);
    repeat (count) begin
      #(PERIOD_NS / 2) clk = 0;
      #(PERIOD_NS / 2) clk = 1;
    end
    #0;
  endtask

  initial begin
    real first_ideal, second_ideal, first_finite, second_finite, ratio, gain, first_step;
    failures = 0;
    vcm = VCM;
    ratio = INPUT / FEEDBACK;

    // First levels
    $display("biquad_tb: DC levels on the near-ideal case, a step on the finite-gain case");
    clk = 0;
    vin_ideal = VCM + 0.4;
    vin_finite = VCM - 0.5;
    #(PERIOD_NS / 2) clk = 1;

    // First window from rest: v1 heads for vcm + 0.4 V INPUT / ARRAY, linearly or slewing first
    first_step = 0.4 * INPUT * 50.0 / ARRAY_FF;
    $display("biquad_tb: first window, step %.4f V, tau %.4f ns, slow slew %.5f V/ns", first_step, TAU_NS,
             SLOW_SLEW_V_PER_NS);
    #2;
    #0;
    check("v1 2 ns into the first window", ideal_v1, VCM + first_step * (1.0 - $exp(-2.0 / TAU_NS)), 20e-6);
    #8;
    #0;
    check("slewing v1 10 ns into the first window", slow_v1, VCM + SLOW_SLEW_V_PER_NS * 10.0, 20e-6);
    #(PERIOD_NS / 2 - 10) clk = 0;
    #(PERIOD_NS / 2) clk = 1;
    run_periods(LEVEL_PERIODS - 1);
    first_ideal = ideal_vout;
    first_finite = finite_vout;
    check("near-ideal vout at vcm + 0.4 V", ideal_vout, VCM + ratio * 0.4, 0.4e-3);
    check("near-ideal v1 at vcm + 0.4 V", ideal_v1, VCM + DAMPING / COUPLING * (ideal_vout - VCM), 0.4e-3);
    check("finite-gain vout before the step", finite_vout, VCM + finite_gain_level(-0.5), 50e-6);

    // Second levels
    vin_ideal = VCM - 0.3;
    vin_finite = VCM + 0.5;
    run_periods(LEVEL_PERIODS);
    second_ideal = ideal_vout;
    second_finite = finite_vout;
    check("near-ideal vout at vcm - 0.3 V", ideal_vout, VCM - ratio * 0.3, 0.3e-3);
    check("near-ideal v1 at vcm - 0.3 V", ideal_v1, VCM + DAMPING / COUPLING * (ideal_vout - VCM), 0.3e-3);
    check("finite-gain vout after the step", finite_vout, VCM + finite_gain_level(0.5), 50e-6);

    // Gains from the two levels, so that offset cancels
    gain = (first_ideal - second_ideal) / 0.7;
    check("near-ideal DC gain", gain, ratio, 1e-3, "V/V");
    gain = (second_finite - first_finite) / 1.0;
    check("finite-gain DC gain", gain, finite_gain_level(0.5) - finite_gain_level(-0.5), 50e-6, "V/V");

    if (failures > 0) $fatal(1, "biquad_tb: %0d checks failed", failures);
    $display("biquad_tb: every check passed");
    $finish;
  end

endmodule

// Reads the parameter file given by +parameters=FILE and passes if the model accepts it
module biquad_tb_parameters;
  real vin, vcm, v1, vout;
  logic clk;

  biquad_model filter (.vin(vin), .vcm(vcm), .clk(clk), .v1(v1), .vout(vout));

  initial begin
    string path;
    vcm = 1.5;
    vin = 1.5;
    clk = 0;
    #1;
    void'($value$plusargs("parameters=%s", path));
    $display("PASS parameter file %s read", path);
    $finish;
  end
endmodule
