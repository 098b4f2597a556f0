// Biquad real-number model
`timescale 1ns / 1ps

module biquad_model #(
    parameter string PARAMETERS = "",
    parameter real OUTPUT_STEP_NS = 2.0
) (
    input real vin,
    input real vcm,
    input logic clk,
    output real v1,
    output real vout
);

  localparam int FIRST = 0;
  localparam int SECOND = 1;
  localparam int NAMES = 17;

  // Parameter file
  real unit_capacitance_ff;
  real input_units, feedback_units, coupling_units, damping_units;
  real first_array_units, second_array_units, first_load_units, second_load_units;
  real array_extra_ff, summing_node_ff, output_node_ff, sar_load_ff;
  real transconductance_us, slew_current_ua, settle_window_ns;
  int transfer_points;
  real transfer_input[];
  real transfer_output[];

  // Capacitances in fF
  real input_ff, feedback_ff, coupling_ff, damping_ff;
  real array_ff[0:1];
  real load_ff[0:1];

  // Charges in fC, from absolute voltages. node_charge is what an integrator's summing node keeps while
  // its switch is open: the array's plate and the node's own capacitance to ground.
  real node_charge[0:1];
  real input_charge, coupling_charge;

  // Charge balance of the window that is open or was last open, per integrator
  real window_charge[0:1];
  real window_total_ff[0:1];
  real window_output_ff[0:1];
  real window_reference_ff[0:1];  // branches whose bottom plate is at vcm
  real window_other_ff[0:1];  // branch whose bottom plate is at the other output
  real window_end_ns[0:1];
  bit window_pending[0:1];

  // Output trajectory per integrator: the hold before the window, the window, the hold after it
  real segment_start_ns[0:5];
  real segment_from[0:5];
  real segment_to[0:5];
  real segment_tau_ns[0:5];
  real segment_slew[0:5];

  bit started;
  real last_edge_ns;
  real half_period_ns;
  logic clock_before;

  // Required scalars, in the order of the interface
  function automatic string index_name(input int index);
    case (index)
      0: return "unit_capacitance_ff";
      1: return "input_units";
      2: return "feedback_units";
      3: return "coupling_units";
      4: return "damping_units";
      5: return "first_array_units";
      6: return "second_array_units";
      7: return "first_load_units";
      8: return "second_load_units";
      9: return "array_extra_ff";
      10: return "summing_node_ff";
      11: return "output_node_ff";
      12: return "sar_load_ff";
      13: return "transconductance_us";
      14: return "slew_current_ua";
      15: return "settle_window_ns";
      default: return "transfer_points";
    endcase
  endfunction

  // Position of a required scalar, or -1
  function automatic int name_index(input string name);
    for (int i = 0; i < NAMES; i++)
      if (index_name(i) == name) return i;
    return -1;
  endfunction

  // A whole token as a number; readable is 0 if it is not one
  task automatic read_number(input string token, output real value, output bit readable);
    string rest;
    rest = "";
    value = 0.0;
    readable = $sscanf(token, "%f%s", value, rest) == 1;
  endtask

  task automatic read_parameters(input string path);
    int file, count, line_number, index, filled, i;
    bit first_readable, second_readable;
    string line, name, first, second, extra;
    real value, error_value, output_value;
    real values[0:NAMES-1];
    bit seen[0:NAMES-1];

    for (i = 0; i < NAMES; i++) seen[i] = 0;
    filled = 0;
    line_number = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "biquad_model: can't open parameter file '%s'", path);

    while ($fgets(line, file) != 0) begin
      line_number++;

      // Drop the comment
      for (i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end

      name = "";
      first = "";
      second = "";
      extra = "";
      count = $sscanf(line, "%s %s %s %s", name, first, second, extra);
      if (count <= 0 || name == "") continue;

      // Transfer points, after their count
      if (name == "transfer") begin
        if (!seen[16])
          $fatal(1, "biquad_model: %s line %0d: transfer before transfer_points", path, line_number);
        read_number(first, error_value, first_readable);
        read_number(second, output_value, second_readable);
        if (count != 3 || !first_readable || !second_readable)
          $fatal(1, "biquad_model: %s line %0d: unreadable transfer point '%s'", path, line_number, line);
        if (filled >= transfer_points)
          $fatal(1, "biquad_model: %s line %0d: more transfer lines than transfer_points %0d", path,
                 line_number, transfer_points);
        if (filled > 0 && error_value <= transfer_input[filled-1])
          $fatal(1, "biquad_model: %s line %0d: transfer input error does not rise", path, line_number);
        if (filled > 0 && output_value < transfer_output[filled-1])
          $fatal(1, "biquad_model: %s line %0d: transfer output falls, so the curve can't be read backwards",
                 path, line_number);
        transfer_input[filled] = error_value;
        transfer_output[filled] = output_value;
        filled++;
        continue;
      end

      // Scalars, each once
      index = name_index(name);
      if (index < 0) $fatal(1, "biquad_model: %s line %0d: unknown name '%s'", path, line_number, name);
      if (seen[index]) $fatal(1, "biquad_model: %s line %0d: repeated name '%s'", path, line_number, name);
      read_number(first, value, first_readable);
      if (count != 2 || !first_readable)
        $fatal(1, "biquad_model: %s line %0d: unreadable value for '%s'", path, line_number, name);
      seen[index] = 1;
      values[index] = value;
      if (index == 16) begin
        if (value < 2 || value != $floor(value))
          $fatal(1, "biquad_model: %s line %0d: transfer_points must be a whole number of at least 2", path,
                 line_number);
        transfer_points = int'(value);
        transfer_input = new[transfer_points];
        transfer_output = new[transfer_points];
      end
    end
    $fclose(file);

    for (i = 0; i < NAMES; i++)
      if (!seen[i]) $fatal(1, "biquad_model: %s: missing name '%s'", path, index_name(i));
    if (filled != transfer_points)
      $fatal(1, "biquad_model: %s: %0d transfer lines for transfer_points %0d", path, filled, transfer_points);

    // Counts are whole, capacitances not negative, the loop's own figures positive
    for (i = 1; i <= 8; i++)
      if (values[i] < 0 || values[i] != $floor(values[i]))
        $fatal(1, "biquad_model: %s: %s must be a whole number", path, index_name(i));
    for (i = 9; i <= 12; i++)
      if (values[i] < 0) $fatal(1, "biquad_model: %s: %s must not be negative", path, index_name(i));
    for (i = 0; i <= 15; i++)
      if ((i == 0 || i == 5 || i == 6 || i >= 13) && values[i] <= 0)
        $fatal(1, "biquad_model: %s: %s must be positive", path, index_name(i));

    unit_capacitance_ff = values[0];
    input_units = values[1];
    feedback_units = values[2];
    coupling_units = values[3];
    damping_units = values[4];
    first_array_units = values[5];
    second_array_units = values[6];
    first_load_units = values[7];
    second_load_units = values[8];
    array_extra_ff = values[9];
    summing_node_ff = values[10];
    output_node_ff = values[11];
    sar_load_ff = values[12];
    transconductance_us = values[13];
    slew_current_ua = values[14];
    settle_window_ns = values[15];
  endtask

  // Output at which the summing node's charge and the OTA's DC transfer curve agree
  function automatic real balance_output(input real charge_fc, input real total_ff, input real output_ff,
                                         input real fixed_fc, input real reference);
    real intercept, slope, stiffness, error_v;
    int low, high, middle;

    // Charge conservation makes the output a falling line in the input error e = vcm - v(sum):
    // total_ff * v(sum) = charge_fc + output_ff * v(out) + fixed_fc
    slope = total_ff / output_ff;
    intercept = (total_ff * reference - charge_fc - fixed_fc) / output_ff - reference;

    // Clamp beyond the table's ends
    if (transfer_output[0] >= intercept - slope * transfer_input[0]) return reference + transfer_output[0];
    if (transfer_output[transfer_points-1] <= intercept - slope * transfer_input[transfer_points-1])
      return reference + transfer_output[transfer_points-1];

    // Bisect the table for the crossing segment
    low = 0;
    high = transfer_points - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (transfer_output[middle] < intercept - slope * transfer_input[middle]) low = middle;
      else high = middle;
    end

    // Cross the line within the segment
    stiffness = (transfer_output[high] - transfer_output[low]) / (transfer_input[high] - transfer_input[low]);
    error_v = (intercept - transfer_output[low] + stiffness * transfer_input[low]) / (stiffness + slope);
    return reference + intercept - slope * error_v;
  endfunction

  // Output after slewing toward target and then settling with time constant tau
  function automatic real settled_output(input real start, input real target, input real tau_ns,
                                         input real slew_v_per_ns, input real elapsed_ns);
    real step, size, linear_range, slew_ns, remaining;
    if (elapsed_ns <= 0) return start;
    step = target - start;
    size = (step < 0) ? -step : step;
    linear_range = slew_v_per_ns * tau_ns;
    if (size <= linear_range) return target - step * $exp(-elapsed_ns / tau_ns);
    slew_ns = (size - linear_range) / slew_v_per_ns;
    remaining = (step > 0) ? linear_range : -linear_range;
    if (elapsed_ns < slew_ns) return start + (step > 0 ? 1.0 : -1.0) * slew_v_per_ns * elapsed_ns;
    return target - remaining * $exp(-(elapsed_ns - slew_ns) / tau_ns);
  endfunction

  // Output of integrator k on its trajectory
  function automatic real output_at(input int k, input real time_ns);
    int segment;
    segment = 3 * k;
    if (segment_start_ns[3*k+2] <= time_ns) segment = 3 * k + 2;
    else if (segment_start_ns[3*k+1] <= time_ns) segment = 3 * k + 1;
    return settled_output(segment_from[segment], segment_to[segment], segment_tau_ns[segment],
                          segment_slew[segment], time_ns - segment_start_ns[segment]);
  endfunction

  // Settling segment from the loop's capacitances
  task automatic set_segment(input int segment, input real start_ns, input real from, input real target,
                             input real total_ff, input real output_ff, input real output_load_ff);
    real feedback_factor, effective_ff;
    feedback_factor = output_ff / total_ff;
    effective_ff = output_load_ff + output_ff * (1.0 - feedback_factor);
    segment_start_ns[segment] = start_ns;
    segment_from[segment] = from;
    segment_to[segment] = target;
    segment_tau_ns[segment] = effective_ff / (feedback_factor * transconductance_us);
    segment_slew[segment] = slew_current_ua / effective_ff;
  endtask

  // Hold from start_ns toward the output that the node's own charge sets
  task automatic plan_hold(input int k, input int segment, input real start_ns, input real from,
                           input real output_load_ff);
    real total_ff, target;
    total_ff = array_ff[k] + summing_node_ff;
    target = balance_output(node_charge[k], total_ff, array_ff[k], 0.0, vcm);
    set_segment(segment, start_ns, from, target, total_ff, array_ff[k], output_load_ff);
  endtask

  // Loads on each output while its integrator holds
  function automatic real hold_load_ff(input int k);
    // vout also drives the feedback branch into the first summing node during phase 1
    return (k == FIRST) ? load_ff[FIRST] : load_ff[SECOND] + feedback_ff;
  endfunction

  // End integrator k's window at end_ns, when its summing-node switch opens: the branches leave with
  // the charge they hold
  task automatic end_window(input int k, input real end_ns);
    real output_v, other_v, summing_v;
    output_v = output_at(k, end_ns);
    other_v = output_at(1 - k, end_ns);
    summing_v = (window_charge[k] + window_output_ff[k] * output_v + window_reference_ff[k] * vcm
                 + window_other_ff[k] * other_v) / window_total_ff[k];
    node_charge[k] = array_ff[k] * (summing_v - output_v) + summing_node_ff * summing_v;
    if (k == FIRST) coupling_charge = coupling_ff * (vcm - output_v);
    plan_hold(k, 3 * k + 2, end_ns, output_v, hold_load_ff(k));
    window_end_ns[k] = end_ns;
  endtask

  // Begin integrator k's window at begin_ns, when its summing-node switch closes
  task automatic begin_window(input int k, input real begin_ns);
    real end_ns, start_v, other_v, target;
    end_ns = begin_ns + settle_window_ns;
    start_v = output_at(k, begin_ns);
    if (k == FIRST) begin
      // Phase 1: bottom plates of the input branch at vcm and of the feedback branch at vout. vout is taken
      // where it will be when the window ends, which is what the branch leaves with.
      other_v = output_at(SECOND, end_ns);
      window_charge[k] = node_charge[k] + input_charge;
      window_reference_ff[k] = input_ff;
      window_other_ff[k] = feedback_ff;
      window_output_ff[k] = array_ff[k];
      window_total_ff[k] = array_ff[k] + summing_node_ff + input_ff + feedback_ff;
      target = balance_output(window_charge[k], window_total_ff[k], window_output_ff[k],
                              input_ff * vcm + feedback_ff * other_v, vcm);
      set_segment(3 * k + 1, begin_ns, start_v, target, window_total_ff[k], window_output_ff[k],
                  load_ff[k] + coupling_ff);
    end else begin
      // Phase 2: bottom plates of the coupling branch at vcm and of the damping branch at vout itself
      window_charge[k] = node_charge[k] + coupling_charge;
      window_reference_ff[k] = coupling_ff;
      window_other_ff[k] = 0.0;
      window_output_ff[k] = array_ff[k] + damping_ff;
      window_total_ff[k] = array_ff[k] + summing_node_ff + coupling_ff + damping_ff;
      target = balance_output(window_charge[k], window_total_ff[k], window_output_ff[k], coupling_ff * vcm,
                              vcm);
      set_segment(3 * k + 1, begin_ns, start_v, target, window_total_ff[k], window_output_ff[k], load_ff[k]);
    end
    end_window(k, end_ns);
    window_pending[k] = 1;
  endtask

  // Keep the segment that runs at now_ns as the hold before the next window
  task automatic keep_current_segment(input int k, input real now_ns);
    int current;
    current = 3 * k;
    if (segment_start_ns[3*k+2] <= now_ns) current = 3 * k + 2;
    else if (segment_start_ns[3*k+1] <= now_ns) current = 3 * k + 1;
    segment_start_ns[3*k] = segment_start_ns[current];
    segment_from[3*k] = segment_from[current];
    segment_to[3*k] = segment_to[current];
    segment_tau_ns[3*k] = segment_tau_ns[current];
    segment_slew[3*k] = segment_slew[current];
    segment_start_ns[3*k+1] = 1.0e30;
    segment_start_ns[3*k+2] = 1.0e30;
  endtask

  task automatic start(input real now_ns);
    int k;
    for (k = FIRST; k <= SECOND; k++) begin
      node_charge[k] = summing_node_ff * vcm;
      window_pending[k] = 0;
      segment_start_ns[3*k+1] = 1.0e30;
      segment_start_ns[3*k+2] = 1.0e30;
      plan_hold(k, 3 * k, now_ns, vcm, hold_load_ff(k));
    end
    input_charge = 0.0;
    coupling_charge = 0.0;
    half_period_ns = -1.0;
    started = 1;
  endtask

  // One clock edge: end the phase that was running, then plan the next
  task automatic clock_edge(input bit rising, input real now_ns);
    int ending, starting;
    real gap_ns;
    if (!started) start(now_ns);
    else half_period_ns = now_ns - last_edge_ns;
    last_edge_ns = now_ns;
    ending = rising ? SECOND : FIRST;
    starting = rising ? FIRST : SECOND;

    // A phase cut short opens its switch at the edge
    if (window_pending[ending] && now_ns < window_end_ns[ending]) end_window(ending, now_ns);
    window_pending[ending] = 0;

    // The input branch holds vin as it was when phase 2 ended
    if (rising) input_charge = input_ff * (vcm - vin);

    // The window ends where the phase is expected to end, after the last half period
    gap_ns = (half_period_ns > settle_window_ns) ? half_period_ns - settle_window_ns : 0.0;
    keep_current_segment(starting, now_ns);
    keep_current_segment(ending, now_ns);
    begin_window(starting, now_ns + gap_ns);
  endtask

  task automatic update_outputs();
    if (!started) begin
      v1 = vcm;
      vout = vcm;
    end else begin
      v1 = output_at(FIRST, $realtime);
      vout = output_at(SECOND, $realtime);
    end
  endtask

  initial begin
    string path;
    started = 0;
    clock_before = 1'bx;
    path = PARAMETERS;
    if (path == "" && !$value$plusargs("parameters=%s", path))
      $fatal(1, "biquad_model: no parameter file (module parameter PARAMETERS or +parameters=FILE)");
    read_parameters(path);

    input_ff = input_units * unit_capacitance_ff;
    feedback_ff = feedback_units * unit_capacitance_ff;
    coupling_ff = coupling_units * unit_capacitance_ff;
    damping_ff = damping_units * unit_capacitance_ff;
    array_ff[FIRST] = first_array_units * unit_capacitance_ff + array_extra_ff;
    array_ff[SECOND] = second_array_units * unit_capacitance_ff + array_extra_ff;
    load_ff[FIRST] = output_node_ff + first_load_units * unit_capacitance_ff;
    load_ff[SECOND] = output_node_ff + second_load_units * unit_capacitance_ff + sar_load_ff;
  end

  // Phases from clean clock edges only
  always @(clk) begin
    if (clock_before === 1'b0 && clk === 1'b1) clock_edge(1, $realtime);
    else if (clock_before === 1'b1 && clk === 1'b0) clock_edge(0, $realtime);
    clock_before = clk;
    update_outputs();
  end

  // Settling waveform between edges
  initial begin
    update_outputs();
    if (OUTPUT_STEP_NS > 0)
      forever begin
        #(OUTPUT_STEP_NS);
        update_outputs();
      end
  end

endmodule
