// Channel real-number model

`timescale 1ns / 1ps

module kc_channel_model #(
  parameter real STEP_NS = 1.0
) (
  input  logic rst,
  input  logic smp,
  input  logic en_cf1,
  input  logic en_cf2,
  input  real  col,
  input  real  vdda,
  output real  out,
  output real  hold
);

  // Settings, by index: gain 2 (every feedback unit), 4 (Cf0 and Cf1), 8 (Cf0 alone)
  localparam int SETTINGS = 3;
  localparam int SETTING_PARAMETERS = 16;
  localparam int SHARED_PARAMETERS = 3;

  // Characterised parameters, read from the file named by +model_params=PATH
  real level_low_v, level_mid_v, level_high_v;
  real reset_level_v [SETTINGS];
  real ideal_gain [SETTINGS];
  real loop_gain_low [SETTINGS], loop_gain_mid [SETTINGS], loop_gain_high [SETTINGS];
  real tau_ns [SETTINGS], tau_reset_ns [SETTINGS], tau_hold_ns [SETTINGS];
  real slew_rise_v_per_us [SETTINGS], slew_fall_v_per_us [SETTINGS];
  real level_dark_v [SETTINGS], level_bright_v [SETTINGS];
  real pedestal_dark_v [SETTINGS], pedestal_bright_v [SETTINGS];
  real supply_coupling [SETTINGS], vdda_quiet_v [SETTINGS];
  bit  characterised [SETTINGS];
  bit [SHARED_PARAMETERS-1:0] shared_seen;
  bit [SETTING_PARAMETERS-1:0] seen [SETTINGS];

  // Setting in use, and enable faults seen
  int  setting = 1;
  int  gain = 4;
  int  setting_errors = 0;

  real settled;
  real col_reset;
  real target;
  bit column_stored = 1'b0;
  logic rst_last = 1'b0;
  logic smp_last = 1'b0;
  logic [1:0] enables_last = 2'bxx;

  function automatic int gain_of(input int index);
    case (index)
      0:       return 2;
      1:       return 4;
      default: return 8;
    endcase
  endfunction

  // Decode en_cf2 en_cf1 as kc_channel's switches do; -1 for no setting
  function automatic int setting_of(input logic [1:0] enables);
    case (enables)
      2'b11:   return 0;
      2'b01:   return 1;
      2'b00:   return 2;
      default: return -1;
    endcase
  endfunction

  // Store one value under its name; a setting's names carry the prefix gain2., gain4. or gain8.
  task automatic store(input string path, input string name, input real value);
    logic [8*32-1:0] base;
    int index, slot, setting_gain;
    index = -1;
    if ($sscanf(name, "gain%d.%s", setting_gain, base) == 2) begin
      case (setting_gain)
        2:       index = 0;
        4:       index = 1;
        8:       index = 2;
        default: $fatal(1, "kc_channel_model: %s: no setting of gain %0d in %0s", path, setting_gain, name);
      endcase
    end else if ($sscanf(name, "%s", base) != 1) begin
      $fatal(1, "kc_channel_model: %s: unreadable name %0s", path, name);
    end

    if (index < 0) begin
      case (base)
        "level_low_v":  begin slot = 0; level_low_v = value;  end
        "level_mid_v":  begin slot = 1; level_mid_v = value;  end
        "level_high_v": begin slot = 2; level_high_v = value; end
        default: $fatal(1, "kc_channel_model: %s: unknown parameter %0s", path, name);
      endcase
      if (shared_seen[slot])
        $fatal(1, "kc_channel_model: %s: %0s is given twice", path, name);
      shared_seen[slot] = 1'b1;
      return;
    end

    case (base)
      "reset_level_v":      begin slot = 0;  reset_level_v[index] = value;      end
      "ideal_gain":         begin slot = 1;  ideal_gain[index] = value;         end
      "loop_gain_low":      begin slot = 2;  loop_gain_low[index] = value;      end
      "loop_gain_mid":      begin slot = 3;  loop_gain_mid[index] = value;      end
      "loop_gain_high":     begin slot = 4;  loop_gain_high[index] = value;     end
      "tau_ns":             begin slot = 5;  tau_ns[index] = value;             end
      "tau_reset_ns":       begin slot = 6;  tau_reset_ns[index] = value;       end
      "tau_hold_ns":        begin slot = 7;  tau_hold_ns[index] = value;        end
      "slew_rise_v_per_us": begin slot = 8;  slew_rise_v_per_us[index] = value; end
      "slew_fall_v_per_us": begin slot = 9;  slew_fall_v_per_us[index] = value; end
      "level_dark_v":       begin slot = 10; level_dark_v[index] = value;       end
      "level_bright_v":     begin slot = 11; level_bright_v[index] = value;     end
      "pedestal_dark_v":    begin slot = 12; pedestal_dark_v[index] = value;    end
      "pedestal_bright_v":  begin slot = 13; pedestal_bright_v[index] = value;  end
      "supply_coupling":    begin slot = 14; supply_coupling[index] = value;    end
      "vdda_quiet_v":       begin slot = 15; vdda_quiet_v[index] = value;       end
      default: $fatal(1, "kc_channel_model: %s: unknown parameter %0s", path, name);
    endcase
    if (seen[index][slot])
      $fatal(1, "kc_channel_model: %s: %0s is given twice", path, name);
    seen[index][slot] = 1'b1;
  endtask

  // Read one parameter file: the shared levels once, and every name of each setting given once
  task automatic read_parameters;
    string path, line, name, rest;
    real value;
    int file, fields, count;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "kc_channel_model: no +model_params=PATH given");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "kc_channel_model: cannot open %s", path);
    shared_seen = '0;
    for (int index = 0; index < SETTINGS; index++)
      seen[index] = '0;
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line[0] == "#" || line[0] == "\n")
        continue;

      // Take exactly a name, '=' and a number, so that a trailing word or a second value is refused
      fields = $sscanf(line, "%s = %f %s", name, value, rest);
      if (fields != 2)
        $fatal(1, "kc_channel_model: %s: unreadable line: %s", path, line);
      store(path, name, value);
    end
    $fclose(file);

    // Check the levels, then each setting that the file gives
    if (shared_seen != '1)
      $fatal(1, "kc_channel_model: %s: output levels missing (found mask %b)", path, shared_seen);
    if (!(level_low_v < level_mid_v && level_mid_v < level_high_v))
      $fatal(1, "kc_channel_model: %s: the output levels do not rise", path);
    count = 0;
    for (int index = 0; index < SETTINGS; index++) begin
      characterised[index] = seen[index] != '0;
      if (!characterised[index])
        continue;
      if (seen[index] != '1)
        $fatal(1, "kc_channel_model: %s: gain %0d parameters missing (found mask %b)", path, gain_of(index), seen[index]);
      if (tau_ns[index] <= 0.0 || tau_reset_ns[index] <= 0.0 || tau_hold_ns[index] <= 0.0 ||
          slew_rise_v_per_us[index] <= 0.0 || slew_fall_v_per_us[index] <= 0.0 ||
          loop_gain_low[index] <= 0.0 || loop_gain_mid[index] <= 0.0 || loop_gain_high[index] <= 0.0 ||
          ideal_gain[index] <= 0.0 || !(level_dark_v[index] < level_bright_v[index]))
        $fatal(1, "kc_channel_model: %s: a gain %0d time constant, slew, gain or level order is not physical",
               path, gain_of(index));
      count++;
    end
    if (count == 0)
      $fatal(1, "kc_channel_model: %s: no setting is characterised", path);
    $display("kc_channel_model: %0d settings from %s", count, path);
  endtask

  // Report a feedback enable that breaks the row rule
  task automatic setting_error(input string message);
    setting_errors++;
    $display("kc_channel_model: ERROR at %.1f ns: %s", $realtime, message);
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
  function automatic real inverse_gain_integral(input int index, input real level);
    real low, mid, high, low_to_mid;
    low = loop_gain_low[index];
    mid = loop_gain_mid[index];
    high = loop_gain_high[index];
    if (level <= level_low_v)
      return (level - level_low_v) / low;
    if (level <= level_mid_v)
      return piece_integral(level, level_low_v, low, level_mid_v, mid);
    low_to_mid = piece_integral(level_mid_v, level_low_v, low, level_mid_v, mid);
    if (level <= level_high_v)
      return low_to_mid + piece_integral(level, level_mid_v, mid, level_high_v, high);
    return low_to_mid + piece_integral(level_high_v, level_mid_v, mid, level_high_v, high) +
           (level - level_high_v) / high;
  endfunction

  // Settled CDS output: the level V whose rise from the reset level V0, plus the integral of
  // 1/T over that rise, equals the ideal gain times the column's fall,
  //   (V - V0) + integral from V0 to V of dv / T(v) = ideal_gain * fall.
  // The op-amp's input error grows by dv / A along the swing, so a loop gain taken at the final
  // level alone would overstate the error wherever the gain falls toward the top of the range.
  // The integral term is small against the rise, so a few fixed-point passes settle it.
  function automatic real settled_output(input int index, input real fall);
    real level, start, base;
    base = reset_level_v[index];
    start = inverse_gain_integral(index, base);
    level = base + ideal_gain[index] * fall;
    for (int pass = 0; pass < 4; pass++)
      level = base + ideal_gain[index] * fall - (inverse_gain_integral(index, level) - start);
    return level;
  endfunction

  // Hold pedestal at the level being sampled
  function automatic real pedestal(input int index, input real level);
    return line_through(level, level_dark_v[index], pedestal_dark_v[index],
                        level_bright_v[index], pedestal_bright_v[index]);
  endfunction

  // Move toward a target, first order with time constant tau, within the slew limits
  function automatic real first_order_slewed(input int index, input real now, input real goal, input real tau);
    real next, rise_limit, fall_limit;
    next = goal + (now - goal) * $exp(-STEP_NS / tau);
    rise_limit = now + slew_rise_v_per_us[index] * STEP_NS * 1.0e-3;
    fall_limit = now - slew_fall_v_per_us[index] * STEP_NS * 1.0e-3;
    if (next > rise_limit) next = rise_limit;
    if (next < fall_limit) next = fall_limit;
    return next;
  endfunction

  // Follow the feedback enables
  // They may change only while RST is high, where the reset clears the charge that the gain
  // switches inject. RST high also parks the model at a setting's reset level, so a setting
  // without parameters stops the run only once it amplifies.
  task automatic follow_enables();
    logic [1:0] enables;
    int next;
    enables = {en_cf2, en_cf1};
    next = setting_of(enables);
    if (rst === 1'b0) begin
      if (!$isunknown(enables_last) && enables !== enables_last)
        setting_error($sformatf("en_cf2 en_cf1 changed from %b to %b outside RST", enables_last, enables));
      else if (rst_last === 1'b1 && next < 0)
        setting_error($sformatf("RST fell with en_cf2 en_cf1 = %b, which is no setting", enables));
      if (next >= 0 && !characterised[next])
        $fatal(1, "kc_channel_model: gain %0d amplifies at %.1f ns, and the parameter file does not characterise it",
               gain_of(next), $realtime);
    end
    if (next >= 0 && characterised[next]) begin
      setting = next;
      gain = gain_of(next);
    end
    enables_last = enables;
  endtask

  initial begin
    read_parameters();
    if (!characterised[setting]) begin
      for (int index = SETTINGS - 1; index >= 0; index--)
        if (characterised[index])
          setting = index;
      gain = gain_of(setting);
    end
    settled = reset_level_v[setting];
    col_reset = 0.0;
    out = settled;
    hold = settled;
  end

  // Advance one time step
  always #(STEP_NS) begin
    follow_enables();
    if (rst_last && !rst) begin
      col_reset = col;
      column_stored = 1'b1;
    end

    // Until RST first falls, Cs holds no sample of the column, and the output rests at the reset
    // level, rather than at the gain times a column fall from 0 V
    if (rst || !column_stored) begin
      target = reset_level_v[setting];
      settled = first_order_slewed(setting, settled, target, tau_reset_ns[setting]);
    end else begin
      target = settled_output(setting, col_reset - col);
      settled = first_order_slewed(setting, settled, target, tau_ns[setting]);
    end

    out = settled + supply_coupling[setting] * (vdda - vdda_quiet_v[setting]);

    if (smp)
      hold = out + (hold - out) * $exp(-STEP_NS / tau_hold_ns[setting]);
    else if (smp_last)
      hold = hold + pedestal(setting, hold);

    rst_last = rst;
    smp_last = smp;
  end

endmodule
