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
  bit column_stored = 1'b0;
  logic rst_last = 1'b0;
  logic smp_last = 1'b0;

  // Read one parameter file, every name exactly once
  task automatic read_parameters;
    string path, line, rest;
    logic [8*32-1:0] name;
    real value;
    int file, fields, index;
    bit [18:0] seen;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "kc_channel_model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "kc_channel_model: cannot open %s", path);
    seen = '0;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#" || line[0] == "\n")
        continue;

      // Take exactly a name, '=' and a number, so that a trailing word or a second value is refused
      fields = $sscanf(line, "%s = %f %s", name, value, rest);
      if (fields != 2)
        $fatal(1, "kc_channel_model: %s: unreadable line: %s", path, line);
      case (name)
        "reset_level_v":       begin index = 0;  reset_level_v = value;      end
        "ideal_gain":          begin index = 1;  ideal_gain = value;         end
        "level_low_v":         begin index = 2;  level_low_v = value;        end
        "level_mid_v":         begin index = 3;  level_mid_v = value;        end
        "level_high_v":        begin index = 4;  level_high_v = value;       end
        "loop_gain_low":       begin index = 5;  loop_gain_low = value;      end
        "loop_gain_mid":       begin index = 6;  loop_gain_mid = value;      end
        "loop_gain_high":      begin index = 7;  loop_gain_high = value;     end
        "tau_ns":              begin index = 8;  tau_ns = value;             end
        "tau_reset_ns":        begin index = 9;  tau_reset_ns = value;       end
        "tau_hold_ns":         begin index = 10; tau_hold_ns = value;        end
        "slew_rise_v_per_us":  begin index = 11; slew_rise_v_per_us = value; end
        "slew_fall_v_per_us":  begin index = 12; slew_fall_v_per_us = value; end
        "level_dark_v":        begin index = 13; level_dark_v = value;       end
        "level_bright_v":      begin index = 14; level_bright_v = value;     end
        "pedestal_dark_v":     begin index = 15; pedestal_dark_v = value;    end
        "pedestal_bright_v":   begin index = 16; pedestal_bright_v = value;  end
        "supply_coupling":     begin index = 17; supply_coupling = value;    end
        "vdda_quiet_v":        begin index = 18; vdda_quiet_v = value;       end
        default: $fatal(1, "kc_channel_model: %s: unknown parameter %0s", path, name);
      endcase
      if (seen[index])
        $fatal(1, "kc_channel_model: %s: %0s is given twice", path, name);
      seen[index] = 1'b1;
    end
    $fclose(file);
    if (seen != '1)
      $fatal(1, "kc_channel_model: %s: parameters missing (found mask %b)", path, seen);
    if (tau_ns <= 0.0 || tau_reset_ns <= 0.0 || tau_hold_ns <= 0.0 ||
        slew_rise_v_per_us <= 0.0 || slew_fall_v_per_us <= 0.0 ||
        loop_gain_low <= 0.0 || loop_gain_mid <= 0.0 || loop_gain_high <= 0.0 ||
        !(level_low_v < level_mid_v && level_mid_v < level_high_v) ||
        !(level_dark_v < level_bright_v))
      $fatal(1, "kc_channel_model: %s: a time constant, slew, loop gain or level order is not physical", path);
    $display("kc_channel_model: %0d parameters from %s", $bits(seen), path);
  endtask

  // Interpolate linearly through two points, and beyond them
  function automatic real line_through(input real x, input real x0, input real y0,
                                       input real x1, input real y1);
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0);
  endfunction

  // Integral of 1/T along one straight piece of the loop gain, from x0 (where T is t0) to x
  function automatic real piece_integral(input real x, input real x0, input real t0,
                                         input real x1, input real t1);
    real slope;
    slope = (t1 - t0) / (x1 - x0);
    if (slope * slope * (x - x0) * (x - x0) < 1.0e-18 * t0 * t0)
      return (x - x0) / t0;
    return $ln((t0 + slope * (x - x0)) / t0) / slope;
  endfunction

  // Integral of 1/T(v) from level_low_v to a level. T is piecewise linear through the three
  // characterised levels and held at its end values outside them, where a line could run to zero.
  function automatic real inverse_gain_integral(input real level);
    real low_to_mid;
    if (level <= level_low_v)
      return (level - level_low_v) / loop_gain_low;
    if (level <= level_mid_v)
      return piece_integral(level, level_low_v, loop_gain_low, level_mid_v, loop_gain_mid);
    low_to_mid = piece_integral(level_mid_v, level_low_v, loop_gain_low, level_mid_v, loop_gain_mid);
    if (level <= level_high_v)
      return low_to_mid + piece_integral(level, level_mid_v, loop_gain_mid, level_high_v, loop_gain_high);
    return low_to_mid + piece_integral(level_high_v, level_mid_v, loop_gain_mid, level_high_v, loop_gain_high) +
           (level - level_high_v) / loop_gain_high;
  endfunction

  // Settled CDS output: the level V whose rise from the reset level V0, plus the integral of
  // 1/T over that rise, equals the ideal gain times the column's fall,
  //   (V - V0) + integral from V0 to V of dv / T(v) = ideal_gain * fall.
  // The op-amp's input error grows by dv / A along the swing, so a loop gain taken at the final
  // level alone would overstate the error wherever the gain falls toward the top of the range.
  // The integral term is small against the rise, so a few fixed-point passes settle it.
  function automatic real settled_output(input real fall);
    real level, start;
    start = inverse_gain_integral(reset_level_v);
    level = reset_level_v + ideal_gain * fall;
    for (int pass = 0; pass < 4; pass++)
      level = reset_level_v + ideal_gain * fall - (inverse_gain_integral(level) - start);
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
    if (rst_last && !rst) begin
      col_reset = col;
      column_stored = 1'b1;
    end

    // Until RST first falls, Cs holds no sample of the column, and the output rests at the reset
    // level, rather than at the gain times a column fall from 0 V
    if (rst || !column_stored) begin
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
