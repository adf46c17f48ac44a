// Channel real-number model

`timescale 1ns / 1ps

module kc_channel_model #(
  parameter real STEP_NS = 1.0
) (
  input  logic rst,
  input  logic smp,
  input  real  col,
  input  real  vdda,
  output real  out,
  output real  hold
);

  // Characterised parameters, read from the file named by +model_params=PATH
  real reset_level_v;
  real ideal_gain;
  real level_low_v, level_mid_v, level_high_v;
  real loop_gain_low, loop_gain_mid, loop_gain_high;
  real tau_ns, tau_reset_ns, tau_hold_ns;
  real slew_rise_v_per_us, slew_fall_v_per_us;
  real level_dark_v, level_bright_v;
  real pedestal_dark_v, pedestal_bright_v;
  real supply_coupling, vdda_quiet_v;

  real settled;
  real col_reset;
  real target;
  logic rst_last = 1'b0;
  logic smp_last = 1'b0;

  // Read one parameter file, every name exactly once
  task automatic read_parameters;
    string path, line;
    logic [8*32-1:0] name;
    real value;
    int file, fields, count;
    bit [18:0] seen;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "kc_channel_model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "kc_channel_model: cannot open %s", path);
    seen = '0;
    count = 0;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#" || line[0] == "\n")
        continue;
      fields = $sscanf(line, "%s = %f", name, value);
      if (fields != 2)
        $fatal(1, "kc_channel_model: %s: unreadable line: %s", path, line);
      count++;
      case (name)
        "reset_level_v":       begin reset_level_v = value;      seen[0] = 1'b1; end
        "ideal_gain":          begin ideal_gain = value;         seen[1] = 1'b1; end
        "level_low_v":         begin level_low_v = value;        seen[2] = 1'b1; end
        "level_mid_v":         begin level_mid_v = value;        seen[3] = 1'b1; end
        "level_high_v":        begin level_high_v = value;       seen[4] = 1'b1; end
        "loop_gain_low":       begin loop_gain_low = value;      seen[5] = 1'b1; end
        "loop_gain_mid":       begin loop_gain_mid = value;      seen[6] = 1'b1; end
        "loop_gain_high":      begin loop_gain_high = value;     seen[7] = 1'b1; end
        "tau_ns":              begin tau_ns = value;             seen[8] = 1'b1; end
        "tau_reset_ns":        begin tau_reset_ns = value;       seen[9] = 1'b1; end
        "tau_hold_ns":         begin tau_hold_ns = value;        seen[10] = 1'b1; end
        "slew_rise_v_per_us":  begin slew_rise_v_per_us = value; seen[11] = 1'b1; end
        "slew_fall_v_per_us":  begin slew_fall_v_per_us = value; seen[12] = 1'b1; end
        "level_dark_v":        begin level_dark_v = value;       seen[13] = 1'b1; end
        "level_bright_v":      begin level_bright_v = value;     seen[14] = 1'b1; end
        "pedestal_dark_v":     begin pedestal_dark_v = value;    seen[15] = 1'b1; end
        "pedestal_bright_v":   begin pedestal_bright_v = value;  seen[16] = 1'b1; end
        "supply_coupling":     begin supply_coupling = value;    seen[17] = 1'b1; end
        "vdda_quiet_v":        begin vdda_quiet_v = value;       seen[18] = 1'b1; end
        default: $fatal(1, "kc_channel_model: %s: unknown parameter %0s", path, name);
      endcase
    end
    $fclose(file);
    if (seen != '1)
      $fatal(1, "kc_channel_model: %s: parameters missing (found mask %b)", path, seen);
    if (count != $bits(seen))
      $fatal(1, "kc_channel_model: %s: %0d lines for %0d parameters, a name is repeated", path, count, $bits(seen));
    if (tau_ns <= 0.0 || tau_reset_ns <= 0.0 || tau_hold_ns <= 0.0 ||
        slew_rise_v_per_us <= 0.0 || slew_fall_v_per_us <= 0.0 ||
        loop_gain_low <= 0.0 || loop_gain_mid <= 0.0 || loop_gain_high <= 0.0 ||
        !(level_low_v < level_mid_v && level_mid_v < level_high_v) ||
        !(level_dark_v < level_bright_v))
      $fatal(1, "kc_channel_model: %s: a time constant, slew, loop gain or level order is not physical", path);
    $display("kc_channel_model: %0d parameters from %s", count, path);
  endtask

  // Interpolate linearly through two points, and beyond them
  function automatic real line_through(input real x, input real x0, input real y0,
                                       input real x1, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Loop gain at an output level, piecewise linear through the three characterised levels
  function automatic real loop_gain(input real level);
    if (level < level_mid_v)
      return line_through(level, level_low_v, loop_gain_low, level_mid_v, loop_gain_mid);
    return line_through(level, level_mid_v, loop_gain_mid, level_high_v, loop_gain_high);
  endfunction

  // Settled CDS output: reset level plus the ideal gain, reduced by finite loop gain, times the
  // column's fall since reset. The loop gain depends on the level it settles to, so a few
  // fixed-point passes are taken.
  function automatic real settled_output(input real fall);
    real level;
    level = reset_level_v + ideal_gain * fall;
    for (int pass = 0; pass < 4; pass++)
      level = reset_level_v + ideal_gain * fall / (1.0 + 1.0 / loop_gain(level));
    return level;
  endfunction

  // Hold pedestal at the level being sampled
  function automatic real pedestal(input real level);
    return line_through(level, level_dark_v, pedestal_dark_v, level_bright_v, pedestal_bright_v);
  endfunction

  // Move toward a target, first order with time constant tau, within the slew limits
  function automatic real first_order_slewed(input real now, input real goal, input real tau);
    real next, rise_limit, fall_limit;
    next = goal + (now - goal) * $exp(-STEP_NS / tau);
    rise_limit = now + slew_rise_v_per_us * STEP_NS * 1.0e-3;
    fall_limit = now - slew_fall_v_per_us * STEP_NS * 1.0e-3;
    if (next > rise_limit) next = rise_limit;
    if (next < fall_limit) next = fall_limit;
    return next;
  endfunction

  initial begin
    read_parameters();
    settled = reset_level_v;
    col_reset = 0.0;
    out = reset_level_v;
    hold = reset_level_v;
  end

  // Advance one time step
  always #(STEP_NS) begin
    if (rst_last && !rst)
      col_reset = col;

    if (rst) begin
      target = reset_level_v;
      settled = first_order_slewed(settled, target, tau_reset_ns);
    end else begin
      target = settled_output(col_reset - col);
      settled = first_order_slewed(settled, target, tau_ns);
    end

    out = settled + supply_coupling * (vdda - vdda_quiet_v);

    if (smp)
      hold = out + (hold - out) * $exp(-STEP_NS / tau_hold_ns);
    else if (smp_last)
      hold = hold + pedestal(hold);

    rst_last = rst;
    smp_last = smp;
  end

endmodule
