// Biquad model run harness
`timescale 1ns / 1ps

module harness #(
    parameter real OUTPUT_STEP_NS = 2.0
);

  real vin, vcm, v1, vout;
  logic clk;

  biquad_model #(.OUTPUT_STEP_NS(OUTPUT_STEP_NS)) filter (
      .vin(vin), .vcm(vcm), .clk(clk), .v1(v1), .vout(vout));

  string stimulus, record_path;
  real clock_period_ns, clock_delay_ns;
  real low, high, step_ns, amplitude, frequency_hz;
  int periods, record;

  // A required number from a plusarg
  task automatic require_real(input string name, output real value);
    string text, rest;
    if (!$value$plusargs({name, "=%s"}, text)) $fatal(1, "harness: +%s=VALUE is missing", name);
    rest = "";
    if ($sscanf(text, "%f%s", value, rest) != 1) $fatal(1, "harness: +%s=%s is not a number", name, text);
  endtask

  task automatic optional_real(input string name, input real fallback, output real value);
    string text;
    if ($value$plusargs({name, "=%s"}, text)) require_real(name, value);
    else value = fallback;
  endtask

  function automatic real input_at(input real time_ns);
    if (stimulus == "step") return (time_ns < step_ns) ? low : high;
    return vcm + amplitude * $sin(2.0 * 3.14159265358979323846 * frequency_hz * time_ns * 1.0e-9);
  endfunction

  initial begin
    real periods_value, next_edge_ns, next_input_ns, now_ns;
    int recorded;

    // Plusargs
    if (!$value$plusargs("stimulus=%s", stimulus)) $fatal(1, "harness: +stimulus=step or +stimulus=sine is missing");
    if (!$value$plusargs("record=%s", record_path)) $fatal(1, "harness: +record=FILE is missing");
    optional_real("clock_period_ns", 200.0, clock_period_ns);
    optional_real("clock_delay_ns", 100.0, clock_delay_ns);
    optional_real("vcm", 1.5, vcm);
    require_real("periods", periods_value);
    if (periods_value < 1 || periods_value != $floor(periods_value))
      $fatal(1, "harness: +periods must be a whole number of at least 1");
    periods = int'(periods_value);
    if (clock_period_ns <= 0 || clock_delay_ns < 0) $fatal(1, "harness: clock period or delay out of range");
    if (stimulus == "step") begin
      require_real("low", low);
      require_real("high", high);
      require_real("step_ns", step_ns);
    end else if (stimulus == "sine") begin
      require_real("amplitude", amplitude);
      require_real("frequency_hz", frequency_hz);
    end else $fatal(1, "harness: unknown stimulus '%s' (step or sine)", stimulus);

    record = $fopen(record_path, "w");
    if (record == 0) $fatal(1, "harness: can't write the record file '%s'", record_path);
    $fwrite(record, "time_s vin_v v1_v vout_v\n");
    $display("harness: %s stimulus, %0d periods of %g ns, record %s", stimulus, periods, clock_period_ns,
             record_path);

    // Clock and input on one time line, so that vin is exact at every edge
    clk = 0;
    vin = input_at(0.0);
    next_edge_ns = clock_delay_ns;
    next_input_ns = OUTPUT_STEP_NS;
    recorded = 0;
    while (recorded < periods) begin
      now_ns = $realtime;
      if (OUTPUT_STEP_NS > 0 && next_input_ns < next_edge_ns) begin
        #(next_input_ns - now_ns);
        vin = input_at($realtime);
        next_input_ns += OUTPUT_STEP_NS;
      end else begin
        #(next_edge_ns - now_ns);
        vin = input_at($realtime);
        clk = ~clk;
        next_edge_ns += clock_period_ns / 2.0;
        if (clk) begin
          // The model settles its outputs for this edge first
          #0;
          $fwrite(record, "%.9e %.12e %.12e %.12e\n", $realtime * 1.0e-9, vin, v1, vout);
          recorded++;
          if (recorded % 1000 == 0) $display("harness: %0d periods", recorded);
        end
      end
    end
    $fclose(record);
    $display("harness: wrote %0d periods", recorded);
    $finish;
  end

endmodule
